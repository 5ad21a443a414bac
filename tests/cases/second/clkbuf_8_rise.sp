* clkbuf_8 A to X rising, slew 53.1329 ps, load 21.3205 fF, written by hand
* the test puts the title and the model library line in front of this file
.include build/netlist/sky130_fd_sc_hd__clkbuf_8.sp
.temp 25
.option method=gear reltol=1e-5
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
* 20% to 80% in 53.1329 ps is 0 to 100% in 88.5548 ps
va a 0 pwl(0 0 100p 0 188.5548p 1.8)
cl x 0 21.3205f
xdut a vgnd vnb vpb vpwr x sky130_fd_sc_hd__clkbuf_8
.tran 0.1p 1.5n 0 0.5p
.meas tran delay trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
.meas tran transition trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1
.end
