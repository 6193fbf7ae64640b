* t3 gdiand2_1 circuit choice at ss, 1.60 V, 100 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.param vdd=1.6
.include t3_gdiand2.inc
.end
