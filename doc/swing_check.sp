* swing check: one pass NMOS passing a high and one pass PMOS passing a low, for the hand check
* ss, 1.60 V, 100 C. Run from the project's root: ngspice -b doc/swing_check.sp
* Each device is 0.42 by 0.15 um, as the cells' pass devices are, with its body on its rail as
* in a row cell, and drives the input of a restoring inverter of gdiand2_1's sizes (nfet_01v8
* 0.65 um, pfet_01v8_hvt 1.0 um). Each input steps from the opposite level at 10 ns in 0.1 ns,
* and the node is sampled 2 ns after the step starts, as in the cells' swing benches, and again
* after 1 us, where subthreshold current has carried it further. The deck also gives the slope at
* 2 ns and the time after the step at which each node passes its hand level of doc/swing_check.md.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.param vdd=1.6

Vpwr vpwr 0 {vdd}

* nfet_01v8 with its gate high passes a rising input
Vn in_n 0 pwl(0 0 10n 0 10.1n {vdd})
Xn in_n vpwr node_n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_load_n out_n node_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_load_p out_n node_n vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* pfet_01v8_hvt with its gate low passes a falling input
Vp in_p 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Xp in_p 0 node_p vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_load_n out_p node_p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_load_p out_p node_p vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
tran 10p 1010n
meas tran nfet_high find v(node_n) at=12n
meas tran pfet_low find v(node_p) at=12n
meas tran nfet_high_1us find v(node_n) at=1010n
meas tran pfet_low_1us find v(node_p) at=1010n
meas tran nfet_before find v(node_n) at=11.9n
meas tran nfet_after find v(node_n) at=12.1n
meas tran pfet_before find v(node_p) at=11.9n
meas tran pfet_after find v(node_p) at=12.1n
meas tran nfet_passes_hand when v(node_n)=0.6913 rise=1
meas tran pfet_passes_hand when v(node_p)=0.9351 fall=1
let nfet_slope_mv_per_ns = (nfet_after - nfet_before) / 0.2e-9 * 1e-6
let pfet_slope_mv_per_ns = (pfet_after - pfet_before) / 0.2e-9 * 1e-6
let nfet_hand_after_ns = (nfet_passes_hand - 10e-9) * 1e9
let pfet_hand_after_ns = (pfet_passes_hand - 10e-9) * 1e9
echo "nfet_high = $&nfet_high"
echo "pfet_low = $&pfet_low"
echo "nfet_high_1us = $&nfet_high_1us"
echo "pfet_low_1us = $&pfet_low_1us"
echo "nfet_slope_mv_per_ns = $&nfet_slope_mv_per_ns"
echo "pfet_slope_mv_per_ns = $&pfet_slope_mv_per_ns"
echo "nfet_hand_after_ns = $&nfet_hand_after_ns"
echo "pfet_hand_after_ns = $&pfet_hand_after_ns"
.endc
.end
