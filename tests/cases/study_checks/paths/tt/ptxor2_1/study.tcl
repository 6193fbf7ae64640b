# the one line of the study's OpenSTA script that the page reads
set_input_transition 0.05 [get_ports {r1 r2 r3 r4}]
