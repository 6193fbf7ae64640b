* s2 tgmux2_1 select delay, ideal sources against kit drivers on A0 and A1
* tt, 1.80 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25

.subckt tgmux2_1 a0 a1 s vgnd vpwr x
* select inverter
XNS sb s vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS sb s vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* a0 gate
XN0 m sb a0 vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 m s a0 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* a1 gate
XN1 m s a1 vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 m sb a1 vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
XNM mb m vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM mb m vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNX x mb vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX x mb vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

VPWR vpwr 0 1.8
* 20 to 80 % in 50 ps
VS s 0 pwl 0 0 1n 0 1.08333n 1.8

* ideal a0 and a1
VA0 a0_ideal 0 0
VA1 a1_ideal 0 1.8
XIDEAL a0_ideal a1_ideal s 0 vpwr x_ideal tgmux2_1
CIDEAL x_ideal 0 5f

* kit inv_1 on a0 and a1
XD0 vpwr 0 0 vpwr vpwr a0_kit sky130_fd_sc_hd__inv_1
XD1 0 0 0 vpwr vpwr a1_kit sky130_fd_sc_hd__inv_1
XKIT a0_kit a1_kit s 0 vpwr x_kit tgmux2_1
CKIT x_kit 0 5f

.control
set num_threads=1
tran 1p 3n 0 1p
meas tran delay_ideal trig v(s) val=0.9 rise=1 targ v(x_ideal) val=0.9 rise=1
meas tran delay_kit_driver trig v(s) val=0.9 rise=1 targ v(x_kit) val=0.9 rise=1
let difference = delay_kit_driver - delay_ideal
print difference
meas tran a1_kit_lowest min v(a1_kit) from=1n to=3n
.endc
.end
