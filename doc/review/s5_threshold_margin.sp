* s5 restoring inverter threshold margin
* ss, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100

VPWR vpwr 0 1.6
VIN a 0 0

* nmos 0.42
XN1 y1 a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 y1 a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* nmos 0.84
XN2 y2 a 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP2 y2 a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* nmos 1.26
XN3 y3 a 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP3 y3 a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

.control
set num_threads=1
dc VIN 0 1.6 0.1m
meas dc threshold_n042 when v(y1)=v(a)
meas dc threshold_n084 when v(y2)=v(a)
meas dc threshold_n126 when v(y3)=v(a)
* margins against a pass low of 0.39 V and a high of 1.02 V
let low_margin_n042 = threshold_n042 - 0.39
let high_margin_n042 = 1.02 - threshold_n042
let low_margin_n084 = threshold_n084 - 0.39
let high_margin_n084 = 1.02 - threshold_n084
let low_margin_n126 = threshold_n126 - 0.39
let high_margin_n126 = 1.02 - threshold_n126
print low_margin_n042 high_margin_n042 low_margin_n084 high_margin_n084
print low_margin_n126 high_margin_n126
.endc
.end
