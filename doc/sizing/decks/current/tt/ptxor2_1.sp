* ptxor2_1 at tt (1.8 V, 25 C): 4 paths driven, held and loaded by sky130_fd_sc_hd__inv_1, from block/study.tcl, copied by doc/sizing/run.sh
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option seed=1
.option noinit klu method=gear chgtol=1e-16
.include doc/sizing/current/ptxor2_1.spice
.include build/extracted/sky130_fd_sc_hd__inv_1.spice

* rails
vvpwr vpwr 0 1.8
vvgnd vgnd 0 0

* path 1: A (diffusion) when "!B", held B=0
vr1 r1 0 pwl(0 0 5e-10 0 5.83333e-10 1.8 3.58333e-09 1.8 3.66667e-09 0)
xd1 r1 vgnd vgnd vpwr vpwr n1_A sky130_fd_sc_hd__inv_1
xh1_b vpwr vgnd vgnd vpwr vpwr n1_B sky130_fd_sc_hd__inv_1
xc1 n1_A n1_B vgnd vgnd vpwr vpwr o1 ptxor2_1
xl1 o1 vgnd vgnd vpwr vpwr y1 sky130_fd_sc_hd__inv_1

* path 2: A (diffusion) when "B", held B=1
vr2 r2 0 pwl(0 0 5e-10 0 5.83333e-10 1.8 3.58333e-09 1.8 3.66667e-09 0)
xd2 r2 vgnd vgnd vpwr vpwr n2_A sky130_fd_sc_hd__inv_1
xh2_b vgnd vgnd vgnd vpwr vpwr n2_B sky130_fd_sc_hd__inv_1
xc2 n2_A n2_B vgnd vgnd vpwr vpwr o2 ptxor2_1
xl2 o2 vgnd vgnd vpwr vpwr y2 sky130_fd_sc_hd__inv_1

* path 3: B (gate) when "!A", held A=0
vr3 r3 0 pwl(0 0 5e-10 0 5.83333e-10 1.8 3.58333e-09 1.8 3.66667e-09 0)
xd3 r3 vgnd vgnd vpwr vpwr n3_B sky130_fd_sc_hd__inv_1
xh3_a vpwr vgnd vgnd vpwr vpwr n3_A sky130_fd_sc_hd__inv_1
xc3 n3_A n3_B vgnd vgnd vpwr vpwr o3 ptxor2_1
xl3 o3 vgnd vgnd vpwr vpwr y3 sky130_fd_sc_hd__inv_1

* path 4: B (gate) when "A", held A=1
vr4 r4 0 pwl(0 0 5e-10 0 5.83333e-10 1.8 3.58333e-09 1.8 3.66667e-09 0)
xd4 r4 vgnd vgnd vpwr vpwr n4_B sky130_fd_sc_hd__inv_1
xh4_a vgnd vgnd vgnd vpwr vpwr n4_A sky130_fd_sc_hd__inv_1
xc4 n4_A n4_B vgnd vgnd vpwr vpwr o4 ptxor2_1
xl4 o4 vgnd vgnd vpwr vpwr y4 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 1e-12 6.66667e-09 0 1e-12
meas tran d1_fall trig v(r1) val=0.9 rise=1 targ v(o1) val=0.9 fall=1 td=5e-10
meas tran d1_rise trig v(r1) val=0.9 fall=1 targ v(o1) val=0.9 rise=1 td=3.58333e-09
meas tran d2_fall trig v(r2) val=0.9 rise=1 targ v(o2) val=0.9 rise=1 td=5e-10
meas tran d2_rise trig v(r2) val=0.9 fall=1 targ v(o2) val=0.9 fall=1 td=3.58333e-09
meas tran d3_fall trig v(r3) val=0.9 rise=1 targ v(o3) val=0.9 fall=1 td=5e-10
meas tran d3_rise trig v(r3) val=0.9 fall=1 targ v(o3) val=0.9 rise=1 td=3.58333e-09
meas tran d4_fall trig v(r4) val=0.9 rise=1 targ v(o4) val=0.9 rise=1 td=5e-10
meas tran d4_rise trig v(r4) val=0.9 fall=1 targ v(o4) val=0.9 fall=1 td=3.58333e-09
echo "study 1 fall $&d1_fall"
echo "study 1 rise $&d1_rise"
echo "study 2 fall $&d2_fall"
echo "study 2 rise $&d2_rise"
echo "study 3 fall $&d3_fall"
echo "study 3 rise $&d3_rise"
echo "study 4 fall $&d4_fall"
echo "study 4 rise $&d4_rise"
echo "study done"
.endc
.end
