* ebufn_4 disable, z from 1 to z, at a slew of 0.122474 ns: the time from te_b's 50% crossing
* until the channel current of the eight devices on z stays under a tenth of its value before the edge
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
save all @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.x14.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.x15.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.x17.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.x8.msky130_fd_pr__nfet_01v8[id] @m.xdut.x11.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.x12.msky130_fd_pr__nfet_01v8[id] @m.xdut.x16.msky130_fd_pr__nfet_01v8[id]
tran 0.2p 2n 0 2p
* with a high the pull-ups drive current into z, and the pull-downs take it out
let up = @m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.x14.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.x15.msky130_fd_pr__pfet_01v8_hvt[id] + @m.xdut.x17.msky130_fd_pr__pfet_01v8_hvt[id]
let down = @m.xdut.x8.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x11.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x12.msky130_fd_pr__nfet_01v8[id] + @m.xdut.x16.msky130_fd_pr__nfet_01v8[id]
let into = up - down
meas tran before avg into from=5p to=20p
let tenth = before / 10
meas tran edge when v(te_b)=0.9 rise=1
meas tran off when into=$&tenth cross=last
let delay = off - edge
echo "second disable delay=$&delay before=$&before"
quit
.endc
.end
