* swing hand check inputs: the model figures of the closed form at V1 for each pass device
* ss, 1.60 V, 100 C. Run by benches/hand_check.tcl, or from the project's root:
* ngspice -b doc/swing_hand.sp
* Devices, sizes, bodies and the restoring inverter are those of doc/swing_check.sp. Each input
* is at its final level and each gate on, and each node is held by a source at V1, the analytic
* level of doc/swing_check.md, or 20 mV further in the direction the node is driven. Copies
* with the gate 20 mV further on, and at the 2 ns levels of doc/swing_check.sp, give figures that
* the hand check reports for comparison only.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.param vdd=1.6
.param nfet_v1=0.6913
.param pfet_v1=0.9351
.param dv=0.02

Vpwr vpwr 0 {vdd}
Vin_n in_n 0 {vdd}
Vin_p in_p 0 0

* nfet_01v8 node at V1, with its restoring inverter
Vn node_n 0 {nfet_v1} ac 1
Xn in_n vpwr node_n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_load_n out_n node_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_load_p out_n node_n vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* nfet_01v8 node 20 mV above V1, and at V1 with the gate 20 mV higher
Vn_further node_n_further 0 {nfet_v1 + dv}
Xn_further in_n vpwr node_n_further 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vn_gate node_n_gate 0 {nfet_v1}
Vg_n_gate gate_n 0 {vdd + dv}
Xn_gate in_n gate_n node_n_gate 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* nfet_01v8 node for the iteration on ngspice's vth
Vn_iter node_n_iter 0 0
Xn_iter in_n vpwr node_n_iter 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* pfet_01v8_hvt node at V1, with its restoring inverter
Vp node_p 0 {pfet_v1} ac 1
Xp in_p 0 node_p vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_load_n out_p node_p 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_load_p out_p node_p vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

* pfet_01v8_hvt node 20 mV below V1, and at V1 with the gate 20 mV lower
Vp_further node_p_further 0 {pfet_v1 - dv}
Xp_further in_p 0 node_p_further vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Vp_gate node_p_gate 0 {pfet_v1}
Vg_p_gate gate_p 0 {-dv}
Xp_gate in_p gate_p node_p_gate vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* pfet_01v8_hvt node for the iteration on ngspice's vth
Vp_iter node_p_iter 0 {vdd}
Xp_iter in_p 0 node_p_iter vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* both loaded nodes at the deck's 2 ns levels, and 20 mV further on
.param nfet_late=0.871
.param pfet_late=0.835
Vn_late node_n_late 0 {nfet_late} ac 1
Xn_late in_n vpwr node_n_late 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn_late_load_n out_n_late node_n_late 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xn_late_load_p out_n_late node_n_late vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Vn_late_further node_n_late_further 0 {nfet_late + dv}
Xn_late_further in_n vpwr node_n_late_further 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vp_late node_p_late 0 {pfet_late} ac 1
Xp_late in_p 0 node_p_late vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xp_late_load_n out_p_late node_p_late 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp_late_load_p out_p_late node_p_late vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Vp_late_further node_p_late_further 0 {pfet_late - dv}
Xp_late_further in_p 0 node_p_late_further vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
set num_threads=1

* currents
op
let nfet_i1 = abs(@m.xn.msky130_fd_pr__nfet_01v8[id])
let nfet_i_further = abs(@m.xn_further.msky130_fd_pr__nfet_01v8[id])
let nfet_i_gate = abs(@m.xn_gate.msky130_fd_pr__nfet_01v8[id])
let nfet_i_late = abs(@m.xn_late.msky130_fd_pr__nfet_01v8[id])
let nfet_i_late_further = abs(@m.xn_late_further.msky130_fd_pr__nfet_01v8[id])
let nfet_vth_at_v1 = abs(@m.xn.msky130_fd_pr__nfet_01v8[vth])
let pfet_i1 = abs(@m.xp.msky130_fd_pr__pfet_01v8_hvt[id])
let pfet_i_further = abs(@m.xp_further.msky130_fd_pr__pfet_01v8_hvt[id])
let pfet_i_gate = abs(@m.xp_gate.msky130_fd_pr__pfet_01v8_hvt[id])
let pfet_i_late = abs(@m.xp_late.msky130_fd_pr__pfet_01v8_hvt[id])
let pfet_i_late_further = abs(@m.xp_late_further.msky130_fd_pr__pfet_01v8_hvt[id])
let pfet_vth_at_v1 = abs(@m.xp.msky130_fd_pr__pfet_01v8_hvt[vth])
echo "nfet_i1 = $&nfet_i1"
echo "nfet_i_further = $&nfet_i_further"
echo "nfet_i_gate = $&nfet_i_gate"
echo "nfet_i_late = $&nfet_i_late"
echo "nfet_i_late_further = $&nfet_i_late_further"
echo "nfet_vth_at_v1 = $&nfet_vth_at_v1"
echo "pfet_i1 = $&pfet_i1"
echo "pfet_i_further = $&pfet_i_further"
echo "pfet_i_gate = $&pfet_i_gate"
echo "pfet_i_late = $&pfet_i_late"
echo "pfet_i_late_further = $&pfet_i_late_further"
echo "pfet_vth_at_v1 = $&pfet_vth_at_v1"

* Node capacitance from the imaginary part of each source's current at 1 MHz, where the pass
* device's conductance shows only in the real part and the inverter follows its input.
ac lin 1 1meg 1meg
let nfet_c = -imag(i(Vn)) / (2 * pi * 1e6)
let pfet_c = -imag(i(Vp)) / (2 * pi * 1e6)
let nfet_c_late = -imag(i(Vn_late)) / (2 * pi * 1e6)
let pfet_c_late = -imag(i(Vp_late)) / (2 * pi * 1e6)
echo "nfet_c = $&nfet_c"
echo "pfet_c = $&pfet_c"
echo "nfet_c_late = $&nfet_c_late"
echo "pfet_c_late = $&pfet_c_late"

* V1 iterated on ngspice's vth, from 0 V for the NMOS and from VDD for the PMOS
set nfet_level = 0
set pfet_level = 1.6
repeat 12
  alter Vn_iter dc = $nfet_level
  alter Vp_iter dc = $pfet_level
  op
  let nfet_v1_ngspice = 1.6 - abs(@m.xn_iter.msky130_fd_pr__nfet_01v8[vth])
  let pfet_v1_ngspice = abs(@m.xp_iter.msky130_fd_pr__pfet_01v8_hvt[vth])
  set nfet_level = "$&nfet_v1_ngspice"
  set pfet_level = "$&pfet_v1_ngspice"
end
echo "nfet_v1_ngspice = $nfet_level"
echo "pfet_v1_ngspice = $pfet_level"
.endc
.end
