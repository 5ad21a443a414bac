* model load time: the sky130A tt models and the clkbuf_8 rc view, one operating point
* run as: the title line and ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt" in front of this file
.include build/netlist/sky130_fd_sc_hd__clkbuf_8.sp
vvpwr vpwr 0 1.8
vvpb vpb 0 1.8
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 0
xdut a vgnd vnb vpb vpwr x sky130_fd_sc_hd__clkbuf_8
.control
set num_threads=1
op
quit
.endc
.end
