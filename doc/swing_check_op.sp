* swing check operating points: each pass device held at its 2 ns level of doc/swing_check.sp
* ss, 1.60 V, 100 C. Run from the project's root: ngspice -b doc/swing_check_op.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.param vdd=1.6

Vpwr vpwr 0 {vdd}
Vn node_n 0 0.871029
Xn vpwr vpwr node_n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vp node_p 0 0.835149
Xp 0 0 node_p vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
set num_threads=1
op
show all
showmod m.xn.msky130_fd_pr__nfet_01v8 m.xp.msky130_fd_pr__pfet_01v8_hvt
.endc
.end
