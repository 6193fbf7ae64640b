# areaid.standardc that comes only from a subcell: the inverter placed mirrored left to right
# over the whole boundary, which covers it, and placed one site to the right, which leaves
# the first site bare. Neither top cell holds a transistor of its own.
ufpac_case::inverter grid_hierarchy_inner
ufpac_case::save

foreach {name x mirrored} {grid_hierarchy 0 1 grid_hierarchy_shifted 0.46 0} {
    ufpac::cell_begin $name 3
    ::magic::getcell grid_hierarchy_inner child 0 0 parent [ufpac::fmt $x]um 0
    if {$mirrored} {
        ::magic::sideways
    }
    ufpac_case::save {VGND VNB VPB VPWR} {}
}
