# the inverter with its nwell's left edge at x = 0.19 um, exactly where a neighbour's 0.19 um
# overhang ends
ufpac_case::inverter wells_nwell_limit
ufpac::place_box {-0.19 1.305 0.19 2.91}
::magic::erase nwell
ufpac_case::save
