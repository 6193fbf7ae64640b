# an inverter of two and a half sites, which the template must refuse
ufpac::cell_begin inv_case_off_grid 2.5
