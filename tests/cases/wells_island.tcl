# the inverter with an nwell island in its lower half, clear of the row's nwell and of every
# diffusion, so no tap reaches it
ufpac_case::inverter wells_island
ufpac::paint nwell 0.95 0.30 1.30 0.80
ufpac_case::save
