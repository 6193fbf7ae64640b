* t3 gdiand2_1 circuit choice at tt, 1.80 V, 25 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8
.include t3_gdiand2.inc
.end
