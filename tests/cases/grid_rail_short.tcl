# the inverter with its VGND rail ending 0.005 um short of the right edge
ufpac_case::inverter grid_rail_short
ufpac::place_box {1.375 -0.24 1.38 0.24}
::magic::erase metal1
ufpac_case::save
