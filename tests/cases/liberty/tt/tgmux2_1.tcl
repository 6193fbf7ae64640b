# Stand-in for char/char.tcl: tgmux2_1 at tt on 3 by 3 tables, numbers made up for the writers' tests
cell tgmux2_1 corner tt vdd 1.8 temp 25
index_1 {0.01 0.06 0.4}
index_2 {0.001 0.0035 0.02}
capacitance {
    A0 {rise 0.0021 fall 0.0019 state {S 0 A1 0}}
    A1 {rise 0.0020 fall 0.0022 state {S 1 A0 0}}
    S {rise 0.0041 fall 0.0039 state {A0 1 A1 0}}
}
input_power {
    S {rise {-0.0006 -0.0007 -0.0009} fall {0.0101 0.0098 0.0096} states {{A0 0 A1 0} {A0 1 A1 1}}}
    A0 {rise {-0.0010 -0.0010 -0.0011} fall {0.0010 0.0010 0.0011} states {{A1 0 S 1} {A1 1 S 1}}}
}
leakage {
    {state {A0 0 A1 0 S 0} power 0.0031 supplies 0.0029}
    {state {A0 0 A1 0 S 1} power 0.0040 supplies 0.0038}
    {state {A0 0 A1 1 S 0} power 0.0049 supplies 0.0047}
    {state {A0 0 A1 1 S 1} power 0.0058 supplies 0.0056}
    {state {A0 1 A1 0 S 0} power 0.0067 supplies 0.0065}
    {state {A0 1 A1 0 S 1} power 0.0076 supplies 0.0074}
    {state {A0 1 A1 1 S 0} power 0.0085 supplies 0.0083}
    {state {A0 1 A1 1 S 1} power 0.0094 supplies 0.0092}
}
cell_leakage_power 0.00625
arcs {
    {related A0 pin X sense positive_unate when "!S" state {S 0}
     cell_rise {{0.0812 0.0935 0.1621} {0.0874 0.0998 0.1687} {0.1203 0.1331 0.2042}}
     cell_fall {{0.0731 0.0842 0.1388} {0.0790 0.0901 0.1449} {0.1105 0.1219 0.1790}}
     rise_transition {{0.0311 0.0512 0.1702} {0.0355 0.0549 0.1733} {0.0702 0.0861 0.1990}}
     fall_transition {{0.0253 0.0401 0.1204} {0.0290 0.0436 0.1239} {0.0611 0.0745 0.1502}}
     rise_power {{0.0041 0.0071 0.0101} {0.0048 0.0078 0.0108} {0.0055 0.0085 0.0115}}
     fall_power {{0.0041 -0.0004 -0.0049} {0.0048 0.0003 -0.0042} {0.0055 0.0010 -0.0035}}
     all_source_rise {{0.0133 0.0163 0.0193} {0.0140 0.0170 0.0200} {0.0147 0.0177 0.0207}}
     all_source_fall {{0.0122 0.0077 0.0032} {0.0129 0.0084 0.0039} {0.0136 0.0091 0.0046}}
     prescan {{state {S 0 A1 0} delay 0.0998} {state {S 0 A1 1} delay 0.0991}}}
    {related A1 pin X sense positive_unate when "S" state {S 1}
     cell_rise {{0.0820 0.0946 0.1633} {0.0881 0.1007 0.1698} {0.1214 0.1342 0.2055}}
     cell_fall {{0.0738 0.0851 0.1397} {0.0797 0.0909 0.1458} {0.1113 0.1228 0.1801}}
     rise_transition {{0.0314 0.0516 0.1707} {0.0358 0.0553 0.1738} {0.0706 0.0865 0.1995}}
     fall_transition {{0.0256 0.0405 0.1209} {0.0293 0.0440 0.1244} {0.0615 0.0750 0.1507}}
     rise_power {{0.0052 0.0082 0.0112} {0.0059 0.0089 0.0119} {0.0066 0.0096 0.0126}}
     fall_power {{0.0052 0.0007 -0.0038} {0.0059 0.0014 -0.0031} {0.0066 0.0021 -0.0024}}
     prescan {{state {S 1 A0 0} delay 0.1007} {state {S 1 A0 1} delay 0.1002}}}
    {related S pin X sense positive_unate when "!A0&A1" state {A0 0 A1 1}
     cell_rise {{0.1104 0.1232 0.1920} {0.1188 0.1317 0.2006} {0.1652 0.1783 0.2479}}
     cell_fall {{0.1017 0.1129 0.1677} {0.1094 0.1207 0.1756} {0.1541 0.1656 0.2230}}
     rise_transition {{0.0329 0.0530 0.1720} {0.0374 0.0569 0.1752} {0.0760 0.0918 0.2043}}
     fall_transition {{0.0270 0.0418 0.1222} {0.0309 0.0455 0.1258} {0.0664 0.0797 0.1551}}
     rise_power {{0.0063 0.0093 0.0123} {0.0070 0.0100 0.0130} {0.0077 0.0107 0.0137}}
     fall_power {{0.0063 0.0018 -0.0027} {0.0070 0.0025 -0.0020} {0.0077 0.0032 -0.0013}}
     prescan {}}
    {related S pin X sense negative_unate when "A0&!A1" state {A0 1 A1 0}
     cell_rise {{0.1086 0.1213 0.1899} {0.1169 0.1297 0.1985} {0.1630 0.1760 0.2455}}
     cell_fall {{0.0998 0.1110 0.1656} {0.1075 0.1187 0.1735} {0.1520 0.1634 0.2207}}
     rise_transition {{0.0326 0.0527 0.1716} {0.0371 0.0565 0.1748} {0.0756 0.0914 0.2038}}
     fall_transition {{0.0267 0.0415 0.1218} {0.0306 0.0451 0.1254} {0.0660 0.0793 0.1546}}
     rise_power {{0.0074 0.0104 0.0134} {0.0081 0.0111 0.0141} {0.0088 0.0118 0.0148}}
     fall_power {{0.0074 0.0029 -0.0016} {0.0081 0.0036 -0.0009} {0.0088 0.0043 -0.0002}}
     prescan {}}
}
history {}
cpu_seconds 41.5
