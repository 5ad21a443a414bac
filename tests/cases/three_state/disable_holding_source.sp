* ebufn_4 disable, z from 1 to z, at a slew of 0.122474 ns, timed by the holding source rather than
* by the devices on z: the time from te_b's 50% crossing until the current into z's holding source
* stays under a tenth of its value before the edge
.lib {models} tt
.include {netlist}
.temp 25
.option method=gear reltol=1e-4

vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8
va a 0 1.8
* the kit's driver waveform for a 0.122474 ns slew, rising from 20 ps
vte te_b 0 pwl(0 0 20p 0 122.061662p 0.9 224.123333p 1.8 1 1.8)
xdut a te_b vgnd vnb vpb vpwr z sky130_fd_sc_hd__ebufn_4
vz z 0 1.62

.control
set num_threads=1
tran 0.2p 2n 0 2p
meas tran before avg i(vz) from=5p to=20p
let tenth = before / 10
meas tran edge when v(te_b)=0.9 rise=1
meas tran off when i(vz)=$&tenth cross=last
let delay = off - edge
echo "second disable delay=$&delay before=$&before"
quit
.endc
.end
