* clkbuf_8 A rising, slew 10 ps, load 0.5 fF: charge drawn from the source, written by hand
* the test puts the title and the model library line in front of this file
.include build/netlist/sky130_fd_sc_hd__clkbuf_8.sp
.temp 25
.option method=gear reltol=1e-5
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
* 20% to 80% in 10 ps is 0 to 100% in 16.6667 ps
va a 0 pwl(0 0 100p 0 116.6667p 1.8)
cl x 0 0.5f
xdut a vgnd vnb vpb vpwr x sky130_fd_sc_hd__clkbuf_8
.tran 0.05p 2n 0 0.5p
.meas tran charge integ i(va) from=0 to=2n
.end
