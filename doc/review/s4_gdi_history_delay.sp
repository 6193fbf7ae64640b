* s4 gdi mux, a1 fall delay after two histories
* ss, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100

.subckt gdimux2_1 a0 a1 s vgnd vpwr m mb
* pass pair
XP m s a0 vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN m s a1 vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* restoring inverter
XNM mb m vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM mb m vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XNX x mb vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPX x mb vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends

VPWR vpwr 0 1.6
VA0 a0 0 1.6

* a: s high throughout, a1 rises then falls
VSA s_a 0 1.6
VA1A a1_a 0 pwl 0 0 1n 0 1.08333n 1.6 11n 1.6 11.08333n 0
XA a0 a1_a s_a 0 vpwr m_a mb_a gdimux2_1

* b: s low with a1 high, then s rises, then a1 falls
VSB s_b 0 pwl 0 0 1n 0 1.08333n 1.6
VA1B a1_b 0 pwl 0 1.6 11n 1.6 11.08333n 0
XB a0 a1_b s_b 0 vpwr m_b mb_b gdimux2_1

.control
set num_threads=1
tran 1p 13n 0 1p
meas tran start_m_a find v(m_a) at=11n
meas tran start_m_b find v(m_b) at=11n
meas tran delay_a trig v(a1_a) val=0.8 fall=1 targ v(mb_a) val=0.8 rise=1
meas tran delay_b trig v(a1_b) val=0.8 fall=1 targ v(mb_b) val=0.8 rise=1
let ratio = delay_b / delay_a
print ratio
.endc
.end
