# Buffered transmission-gate 2:1 mux on 8 sites. Each row is one strip: the S inverter, the A0
# inverter, the pass pair, the A1 inverter and the output inverter, which restores the pass
# node M. The pass pair's gates swap S and SB between the rows, so SB crosses in poly round a
# riser in the widened M column while S reaches both of its pass gates through poly contacts
# joined in li. A0B, M, A1B and X join their rows in metal1, and SB's N contact reaches its li
# in metal1, which leaves the band's li to the gate nets and to M's run to the output gate.

ufpac::cell_begin tgmux2_1 8

# strips
# The A0 and A1 inverters and the output inverter are wider than the pass pair. Their extra
# diffusion is painted ahead of the strips so that the contacts land on it, and each step keeps
# 0.075 um from the narrower gate's poly and 0.25 um from the wider one. The output PMOS is
# 0.98 um wide, not 1 um, so that its diffusion keeps 0.235 um from the A1 poly contact.
ufpac::paint ndiff 2.84 0.655 3.525 0.885
ufpac::paint pdiff 0.135 1.845 1.24 2.065
ufpac::paint pdiff 2.36 1.845 2.84 2.065
ufpac::paint pdiff 2.84 1.505 3.525 2.065

set columns {0.26 0.68 1.155 1.64 2.45 2.93 3.40}
set gates {0.47 0.89 1.425 2.21 2.69 3.19}
set items_n {}
set items_p {}
foreach x $columns rows_p {2.30 2.30 2.30 2.30 2.30 {1.97 2.31} {1.72 2.30}} gate [concat $gates {{}}] {
    lappend items_n [list c $x 0.42]
    lappend items_p [list c $x $rows_p]
    if {$gate ne ""} {
        lappend items_n [list g $gate]
        lappend items_p [list g $gate]
    }
}
ufpac::strip_at n 0.235 0.655 $items_n
ufpac::strip_at p 2.065 2.485 $items_p
ufpac::paint scnmos 3.115 0.655 3.265 0.885
foreach x {0.47 0.89 2.69} {
    ufpac::paint scpmoshvt [expr {$x - 0.075}] 1.845 [expr {$x + 0.075}] 2.065
}
ufpac::paint scpmoshvt 3.115 1.505 3.265 2.065

# supplies
foreach x {0.68 2.93} {
    ufpac::paint li [expr {$x - 0.085}] 0 [expr {$x + 0.085}] 0.585
}
ufpac::paint li 0.595 2.135 0.765 2.72
ufpac::paint li 2.845 1.795 3.015 2.72

# gates that cross the band
foreach x {0.47 0.89 2.69} {
    ufpac::paint poly [expr {$x - 0.075}] 0.655 [expr {$x + 0.075}] 1.845
}
ufpac::paint poly 3.115 0.885 3.265 1.505

# S
# S's pin contact sits above the A0 contact on the left, and its li runs along the band to the
# P gate of the A0 pass device and the N gate of the A1 pass device.
ufpac::polycut 0.47 1.52
ufpac::paint li 0.305 1.435 0.775 1.615
ufpac::pin S 1 4
ufpac::paint li 0.605 1.185 0.775 1.615
ufpac::paint li 0.605 1.185 2.355 1.355
ufpac::paint poly 1.35 1.27 1.50 2.065
ufpac::polycut 1.40 1.27 h
ufpac::paint poly 2.135 0.655 2.285 1.205
ufpac::polycut 2.27 1.205
ufpac::paint li 2.105 1.12 2.435 1.29

# SB
# The N gate of the A0 pass device turns right under S's poly contact, rises in the M column
# and turns into the P gate of the A1 pass device above S's other contact.
ufpac::paint poly 1.35 0.655 1.50 0.895
ufpac::paint poly 1.35 0.745 1.925 0.895
ufpac::paint poly 1.775 0.745 1.925 1.81
ufpac::paint poly 1.775 1.66 2.285 1.81
ufpac::paint poly 2.135 1.66 2.285 2.065
ufpac::polycut 2.0 1.745
ufpac::paint li 0.175 1.795 2.165 1.965
ufpac::paint li 1.835 1.66 2.165 1.83
ufpac::paint li 0.175 1.795 0.345 2.465
ufpac::licon1 0.26 0.495 h
ufpac::licon1 0.26 1.88
ufpac::paint metal1 0.19 0.38 0.33 2.025

# A0
ufpac::polycut 0.89 0.93
ufpac::paint li 0.605 0.775 0.975 0.945
ufpac::paint li 0.725 0.845 1.055 1.015
ufpac::pin A0 1 2

# A0B
ufpac::licon1 1.155 0.495 h
ufpac::licon1 1.155 2.225 h
ufpac::paint metal1 1.085 0.38 1.225 2.34

# M
# M leaves its column in li low in the band, across the pass gates' poly, and meets the output
# gate through a poly contact beside the A1 contact.
ufpac::licon1 1.64 0.495 h
ufpac::licon1 1.64 2.225 h
ufpac::paint metal1 1.57 0.38 1.71 2.34
ufpac::paint li 1.555 0.255 1.725 0.925
ufpac::paint li 1.555 0.755 3.375 0.925
ufpac::paint li 3.125 0.755 3.375 1.245
ufpac::paint li 3.125 1.075 3.455 1.245
ufpac::polycut 3.29 1.16
ufpac::node M 2.0 0.84

# A1B
ufpac::licon1 2.45 0.495 h
ufpac::licon1 2.45 2.225 h
ufpac::paint metal1 2.38 0.38 2.52 2.34

# A1
ufpac::polycut 2.77 1.18
ufpac::paint li 2.605 1.095 2.935 1.265
ufpac::paint li 2.685 1.095 2.855 1.615
ufpac::paint li 2.685 1.445 3.075 1.615
ufpac::pin A1 6 4

# X
ufpac::licon1 3.40 0.495 h
ufpac::licon1 3.40 1.72
ufpac::paint metal1 3.33 0.38 3.47 1.865
ufpac::pin X 7 6

# poly contacts outside the band
# Each gets NPC down or up to the band's, since Magic would otherwise leave a gap narrower
# than the NPC spacing rule.
ufpac::npc_hint 0.285 1.30 0.655 1.715
ufpac::npc_hint 0.705 0.745 1.075 1.00
ufpac::npc_hint 1.815 1.30 2.185 1.65
