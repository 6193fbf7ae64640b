# the inverter with its VPWR rail 0.475 um wide, its top edge 0.005 um low
ufpac_case::inverter grid_rail_narrow
ufpac::place_box {0 2.955 1.38 2.96}
::magic::erase metal1
ufpac_case::save
