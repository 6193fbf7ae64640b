* t2 second simulation: tgmux2_1 energy of S rising and falling with A0 = 0 and A1 = 1 held, and leakage
* tt, 1.80 V, 25 C, on the extracted netlist, at transition 0.0531329 ns and load 3.51048 fF
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/tgmux2_1.spice
.temp 25
.option seed=1 noinit klu method=gear chgtol=1e-16

* rails and wells
vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 1.8
vvpwr vpwr 0 1.8

* held inputs, select and load
xdut a0 a1 s vgnd vnb vpb vpwr x tgmux2_1
va0 a0 0 0
va1 a1 0 1.8
vs s 0 pwl(0 0 1e-9 0 1.0885548e-9 1.8 8.4775728e-9 1.8 8.5661276e-9 0)
cload x 0 3.51048e-15

.control
set num_threads=1

* The characteriser's window for this point is the full ramp of 0.0885548 ns and a settling
* time of 1.7808384 ns. Each window here is four times that, from the start of each ramp.
let transition = 0.0531329e-9
let load = 3.51048e-15
let window = 4 * (0.0885548e-9 + 1.7808384e-9)
let rise_start = 1e-9
let fall_start = rise_start + window
let fall_end = fall_start + window

* standing currents after each edge, from operating points at the transient's own gmin
op
let low_vpwr = i(vvpwr)
let low_vpb = i(vvpb)
let low_a1 = i(va1)
let low_s = i(vs)
setplot const
let low_vpwr = op1.low_vpwr
let low_vpb = op1.low_vpb
let low_a1 = op1.low_a1
let low_s = op1.low_s
alter @vs[pwl] = [ 0 1.8 1 1.8 ]
op
let high_vpwr = i(vvpwr)
let high_vpb = i(vvpb)
let high_a1 = i(va1)
let high_s = i(vs)
setplot const
let high_vpwr = op2.high_vpwr
let high_vpb = op2.high_vpb
let high_a1 = op2.high_a1
let high_s = op2.high_s

* both edges
alter @vs[pwl] = [ 0 0 1e-9 0 1.0885548e-9 1.8 8.4775728e-9 1.8 8.5661276e-9 0 ]
tran 1e-12 $&fall_end 0 1e-12
let power_s = v(s) * i(vs)
meas tran rise_vpwr integ i(vvpwr) from=$&rise_start to=$&fall_start
meas tran rise_vpb integ i(vvpb) from=$&rise_start to=$&fall_start
meas tran rise_a1 integ i(va1) from=$&rise_start to=$&fall_start
meas tran rise_s integ power_s from=$&rise_start to=$&fall_start
meas tran fall_vpwr integ i(vvpwr) from=$&fall_start to=$&fall_end
meas tran fall_vpb integ i(vvpb) from=$&fall_start to=$&fall_end
meas tran fall_a1 integ i(va1) from=$&fall_start to=$&fall_end
meas tran fall_s integ power_s from=$&fall_start to=$&fall_end

* energy delivered less leakage, in J; A0 is held at 0 V and gives none
let stored = 0.5 * load * 1.8 * 1.8
let supply_rise = 1.8 * (high_vpwr + high_vpb) * window - 1.8 * (rise_vpwr + rise_vpb) - stored
let supply_fall = 1.8 * (low_vpwr + low_vpb) * window - 1.8 * (fall_vpwr + fall_vpb) - stored
let held_rise = 1.8 * (high_a1 * window - rise_a1)
let held_fall = 1.8 * (low_a1 * window - fall_a1)
let all_rise = supply_rise + held_rise + 1.8 * high_s * window - rise_s
let all_fall = supply_fall + held_fall - fall_s
print transition load window
print supply_rise supply_fall held_rise held_fall all_rise all_fall

* leakage of A0 = 0, A1 = 1, S = 1 from every source, at the characteriser's gmin
destroy all
option gmin=1e-15
alter @vs[pwl] = [ 0 1.8 1 1.8 ]
op
let leakage = -1.8 * (i(vvpwr) + i(vvpb) + i(va1) + i(vs))
let leakage_supplies = -1.8 * (i(vvpwr) + i(vvpb))
print leakage leakage_supplies
.endc
.end
