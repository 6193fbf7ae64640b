# Stand-in for char/char.tcl: gdiand2_1 at tt with no index_2, which the Liberty writer must refuse
cell gdiand2_1 corner tt vdd 1.8 temp 25
index_1 {0.02 0.042 0.3}
capacitance {
    A {rise 0.0017 fall 0.0018 state {B 1}}
    B {rise 0.0025 fall 0.0024 state {A 1}}
}
input_power {
    A {rise {0.0012 0.0012 0.0013} fall {0.0021 0.0020 0.0020} states {{B 0}}}
}
leakage {
    {state {A 0 B 0} power 0.0027 supplies 0.0025}
    {state {A 0 B 1} power 0.0039 supplies 0.0037}
    {state {A 1 B 0} power 0.0051 supplies 0.0049}
    {state {A 1 B 1} power 0.0063 supplies 0.0061}
}
cell_leakage_power 0.0045
arcs {
    {related A pin X sense positive_unate when "" state {B 1}
     cell_rise {{0.0951 0.1064 0.1912} {0.0988 0.1102 0.1950} {0.1397 0.1515 0.2381}}
     cell_fall {{0.0862 0.0957 0.1603} {0.0897 0.0992 0.1640} {0.1280 0.1379 0.2041}}
     rise_transition {{0.0402 0.0588 0.2012} {0.0421 0.0604 0.2025} {0.0770 0.0933 0.2270}}
     fall_transition {{0.0335 0.0478 0.1504} {0.0352 0.0494 0.1517} {0.0668 0.0801 0.1749}}
     rise_power {{0.0041 0.0071 0.0101} {0.0048 0.0078 0.0108} {0.0055 0.0085 0.0115}}
     fall_power {{0.0041 -0.0004 -0.0049} {0.0048 0.0003 -0.0042} {0.0055 0.0010 -0.0035}}
     prescan {}}
    {related B pin X sense positive_unate when "" state {A 1}
     cell_rise {{0.1032 0.1147 0.1998} {0.1070 0.1186 0.2037} {0.1489 0.1608 0.2476}}
     cell_fall {{0.0940 0.1036 0.1685} {0.0976 0.1072 0.1723} {0.1366 0.1466 0.2130}}
     rise_transition {{0.0410 0.0597 0.2023} {0.0430 0.0613 0.2036} {0.0781 0.0944 0.2283}}
     fall_transition {{0.0343 0.0487 0.1515} {0.0361 0.0503 0.1528} {0.0678 0.0812 0.1761}}
     rise_power {{0.0052 0.0082 0.0112} {0.0059 0.0089 0.0119} {0.0066 0.0096 0.0126}}
     fall_power {{0.0052 0.0007 -0.0038} {0.0059 0.0014 -0.0031} {0.0066 0.0021 -0.0024}}
     prescan {}}
}
history {
    {related A when "" full 0.1102 degraded 0.1131 agree 1}
    {related B when "" full 0.1186 degraded 0.1209 agree 1}
}
cpu_seconds 18.0
