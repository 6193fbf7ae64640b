# the inverter without FIXED_BBOX, so its width in a row is not known
ufpac_case::inverter wells_no_box
::magic::property FIXED_BBOX {}
ufpac_case::save
