# the inverter with its nwell's left edge at x = 0.195 um, 0.005 um short of a neighbour's
# 0.19 um overhang
ufpac_case::inverter wells_nwell_gap
ufpac::place_box {-0.19 1.305 0.195 2.91}
::magic::erase nwell
ufpac_case::save
