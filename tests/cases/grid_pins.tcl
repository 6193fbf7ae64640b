# Two pins drawn as bare li squares, A on track pair (0, 3) and B 0.005 um right of pair
# (2, 3), so no other li covers either track square.
ufpac::cell_begin grid_pins 3
ufpac::pin A 0 3
set x [expr {[ufpac::track_x 2] + 0.005}]
set y [ufpac::track_y 3]
ufpac::square li $x $y 0.17
dict set ufpac::pins B [list $x $y]

# Magic writes areaid.standardc only over cells that hold a standard-cell transistor.
ufpac::strip n 0.145 0.235 0.655 {c g c}
ufpac_case::save {A B VGND VNB VPB VPWR} {A input B input}
