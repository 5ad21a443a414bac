* inv_1 A to Y falling, slew 122.4745 ps, load 25.4232 fF, written by hand
* the test puts the title and the model library line in front of this file
.include build/netlist/sky130_fd_sc_hd__inv_1.sp
.temp 25
.option method=gear reltol=1e-5
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
* 20% to 80% in 122.4745 ps is 0 to 100% in 204.1242 ps
va a 0 pwl(0 0 100p 0 304.1242p 1.8)
cl y 0 25.4232f
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
.tran 0.1p 2n 0 1p
.meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.end
