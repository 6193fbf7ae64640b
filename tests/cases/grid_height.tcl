# the inverter with its boundary 2.725 um high
ufpac_case::inverter grid_height
::magic::property FIXED_BBOX 0 0 [ufpac::internal 1.38] [ufpac::internal 2.725]
ufpac_case::save
