* inv_1 A to Y rising on its rc view, capacitance view, device view and kit netlist, slew 10 ps, load 0.5 fF,
* written by hand
* the test puts the title and the model library line in front of this file
* and first writes the four views, renamed, into build/test/second
.include build/test/second/inv_1_rc_view.sp
.include build/test/second/inv_1_capacitance_view.sp
.include build/test/second/inv_1_device_view.sp
.include build/test/second/inv_1_plain.sp
.temp 25
.option method=gear reltol=1e-5
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
* 20% to 80% in 10 ps is 0 to 100% in 16.6667 ps
va_rc a_rc 0 pwl(0 1.8 100p 1.8 116.6667p 0)
va_capacitance a_capacitance 0 pwl(0 1.8 100p 1.8 116.6667p 0)
va_device a_device 0 pwl(0 1.8 100p 1.8 116.6667p 0)
va_plain a_plain 0 pwl(0 1.8 100p 1.8 116.6667p 0)
cl_rc y_rc 0 0.5f
cl_capacitance y_capacitance 0 0.5f
cl_device y_device 0 0.5f
cl_plain y_plain 0 0.5f
xrc a_rc vgnd vnb vpb vpwr y_rc inv_1_rc_view
xcapacitance a_capacitance vgnd vnb vpb vpwr y_capacitance inv_1_capacitance_view
xdevice a_device vgnd vnb vpb vpwr y_device inv_1_device_view
xplain a_plain vgnd vnb vpb vpwr y_plain inv_1_plain
.tran 0.05p 1n 0 0.5p
.meas tran delay_rc trig v(a_rc) val=0.9 fall=1 targ v(y_rc) val=0.9 rise=1
.meas tran delay_capacitance trig v(a_capacitance) val=0.9 fall=1 targ v(y_capacitance) val=0.9 rise=1
.meas tran delay_device trig v(a_device) val=0.9 fall=1 targ v(y_device) val=0.9 rise=1
.meas tran delay_plain trig v(a_plain) val=0.9 fall=1 targ v(y_plain) val=0.9 rise=1
.end
