# Stand-in for char/char.tcl: the kit inv_1 at tt on 3 by 3 tables, numbers made up for the writer's tests
cell sky130_fd_sc_hd__inv_1 corner tt vdd 1.8 temp 25
index_1 {0.02 0.05 0.15}
index_2 {0.0015 0.004 0.01}
capacitance {
    A {rise 0.0024 fall 0.0023 state {}}
}
input_power {
}
leakage {
    {state {A 0} power 0.0002 supplies 0.0002}
    {state {A 1} power 0.0027 supplies 0.0027}
}
cell_leakage_power 0.00145
arcs {
    {related A pin Y sense negative_unate when "" state {}
     cell_rise {{0.0310 0.0520 0.1010} {0.0390 0.0610 0.1110} {0.0600 0.0850 0.1400}}
     cell_fall {{0.0180 0.0290 0.0560} {0.0250 0.0370 0.0650} {0.0390 0.0560 0.0880}}
     rise_transition {{0.0250 0.0480 0.1080} {0.0300 0.0520 0.1110} {0.0520 0.0700 0.1230}}
     fall_transition {{0.0110 0.0210 0.0480} {0.0170 0.0260 0.0520} {0.0330 0.0420 0.0640}}
     rise_power {{0.0062 0.0071 0.0095} {0.0066 0.0075 0.0099} {0.0079 0.0088 0.0112}}
     fall_power {{-0.0012 -0.0021 -0.0045} {-0.0008 -0.0017 -0.0041} {0.0004 -0.0005 -0.0029}}
     prescan {{state {} delay 0.14}}}
}
history {
}
cpu_seconds 12.5
