# the plain inverter, which every command must pass
ufpac_case::inverter inv_clean
ufpac_case::save
