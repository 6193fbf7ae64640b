* s3 tgmux2_1 energy per select cycle, by source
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

* one select cycle, rise at 1 ns and fall at 11 ns
VS s 0 pwl 0 0 1n 0 1.08333n 1.8 11n 1.8 11.08333n 0

* ideal a0 and a1
VPWR_IDEAL vpwr_ideal 0 1.8
VA0 a0_ideal 0 0
VA1 a1_ideal 0 1.8
XIDEAL a0_ideal a1_ideal s 0 vpwr_ideal x_ideal tgmux2_1
CIDEAL x_ideal 0 5f

* kit inv_1 on a0 and a1, on their own supply
VPWR_KIT vpwr_kit 0 1.8
VPWR_DRIVER vpwr_driver 0 1.8
XD0 vpwr_driver 0 0 vpwr_driver vpwr_driver a0_kit sky130_fd_sc_hd__inv_1
XD1 0 0 0 vpwr_driver vpwr_driver a1_kit sky130_fd_sc_hd__inv_1
XKIT a0_kit a1_kit s 0 vpwr_kit x_kit tgmux2_1
CKIT x_kit 0 5f

.control
set num_threads=1
tran 10p 21n 0 10p
* power into the circuit from each source
let power_vpwr_ideal = -v(vpwr_ideal) * i(VPWR_IDEAL)
let power_a1_ideal = -v(a1_ideal) * i(VA1)
let power_a0_ideal = -v(a0_ideal) * i(VA0)
let power_vpwr_kit = -v(vpwr_kit) * i(VPWR_KIT)
let power_vpwr_driver = -v(vpwr_driver) * i(VPWR_DRIVER)
let current_a1 = -i(VA1)
let current_a0 = -i(VA0)
* leakage from a quiet nanosecond in each half cycle
foreach source vpwr_ideal a1_ideal a0_ideal vpwr_kit vpwr_driver
  meas tran leak_high_$source avg power_$source from=9.5n to=10.5n
  meas tran leak_low_$source avg power_$source from=20n to=21n
  meas tran total_$source integ power_$source from=1n to=21n
  let energy_$source = total_$source - 10n * (leak_high_$source + leak_low_$source)
end
meas tran charge_a1_ideal integ current_a1 from=1n to=21n
meas tran charge_a0_ideal integ current_a0 from=1n to=21n
print energy_vpwr_ideal energy_a1_ideal energy_a0_ideal
print energy_vpwr_kit energy_vpwr_driver
let capacitance_from_a1 = charge_a1_ideal / 1.8
print capacitance_from_a1
.endc
.end
