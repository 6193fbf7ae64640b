# the Y label moved right until it is 0.005 um past its li, which ends at x = 0.775 um
ufpac_case::inverter ports_label_off
lassign [dict get $ufpac::pins Y] x y
dict set ufpac::pins Y [list [expr {$x + 0.175}] $y]
ufpac_case::save
