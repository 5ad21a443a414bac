* ebufn_4 enable at 10 ps and the first load of z's index, 0.5 ff on z beside its own capacitance, with no pull
* element: z starts at 0 by an initial condition
.lib {models} tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
va a 0 1.8
* the kit's driver waveform for a 10 ps slew, falling from 20 ps
vte te_b 0 pwl(0 1.8 20p 1.8 28.3333331p 0.9 36.6666667p 0 1 0)
cload z 0 0.5f
xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_4
.ic v(z)=0

.control
set num_threads=1
tran 0.05p 1n 0 0.5p
meas tran edge when v(te_b)=0.9 fall=1
meas tran middle when v(z)=0.9 rise=1
meas tran low when v(z)=0.36 rise=1
meas tran high when v(z)=1.44 rise=1
let delay = middle - edge
let transition = high - low
echo "second enable delay=$&delay transition=$&transition"
quit
.endc
.end
