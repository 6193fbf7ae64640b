# the inverter with nsdm ending at y = 1.010 um, so a 0.005 um strip of each edge under a
# neighbour's nsdm is bare on the cell's side
ufpac_case::inverter wells_nsdm_short
::magic::property MASKHINTS_NSDM 0 [ufpac::internal -0.19] [ufpac::internal 1.38] [ufpac::internal 1.010]
ufpac_case::save
