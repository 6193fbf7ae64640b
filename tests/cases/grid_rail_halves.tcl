# A VGND rail 0.475 um wide over one half of the cell and 0.48 um over the other, in both
# orders, so that the narrower half sets the width whichever side it is on.
foreach {name left right} {grid_rail_narrow_left 0 0.69 grid_rail_narrow_right 0.69 1.38} {
    ufpac_case::inverter $name
    ufpac::place_box [list $left 0.235 $right 0.24]
    ::magic::erase metal1
    ufpac_case::save
}
