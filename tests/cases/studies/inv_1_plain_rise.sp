* inv_1 A to Y rising on the PDK's plain netlist, slew 10 ps, load 181.2843 fF
* run as: the title line and ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
* and ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in front of this file
.option method=gear reltol=1e-4
.temp 25
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 1.8 100p 1.8 116.667p 0)
cl y 0 181.2843f
xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
.tran 0.05p 3n 0 0.5p
.meas tran delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
