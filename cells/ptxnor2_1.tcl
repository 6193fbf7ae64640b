# Pass-transistor XNOR on 7 sites. The B inverter sits alone on the left; the long strip
# holds the transmission-gate pair, the A inverter and the output inverter, which share
# diffusion. B wraps round the left of its inverter to the pair's P gate on A in poly and
# reaches its N gate on AB in metal1, while BB leaves its li through a poly contact for the
# N gate on A and crosses the pair in poly to the P gate on AB. A, AB and Y also make their
# crossings in metal1, and M reaches the output gate in li.

ufpac::cell_begin ptxnor2_1 7

# B inverter
ufpac::strip n 0.135 0.235 0.655 {c g c}
ufpac::strip p 0.135 2.065 2.485 {c g c}
ufpac::paint li 0.175 0 0.345 0.63
ufpac::paint li 0.175 2.09 0.345 2.72

# pass pair, A inverter and output inverter
# The A inverter and the output inverter are wider than the pair. Their step sits in the
# AB column, which is 0.055 um longer than usual so that the step keeps 0.25 um from the A
# gate and 0.075 um from the pair's poly. The A contact sits low to leave room for M's li.
ufpac::strip_at n 0.235 0.655 {{c 1.20 0.42} {g 1.41} {c 1.62} {g 1.855} {c 2.09} {g 2.33} {c 2.54} {g 2.75} {c 2.96}}
ufpac::strip_at p 2.065 2.485 {{c 1.20} {g 1.41} {c 1.62} {g 1.855} {c 2.09} {g 2.33} {c 2.54} {g 2.75} {c 2.96}}
foreach {x1 x2} {2.005 2.255 2.405 2.675 2.825 3.085} {
    ufpac::paint ndiff $x1 0.655 $x2 0.835
    ufpac::paint pdiff $x1 1.805 $x2 2.065
}
ufpac::paint li 2.455 0 2.625 0.63
ufpac::paint li 2.455 2.09 2.625 2.72

# B: the B inverter's gates, joined round its left side, the pair's P gate on A in poly
# and its N gate on AB through a poly contact and metal1
ufpac::paint poly 0.125 0.73 0.545 0.88
ufpac::paint poly 0.125 0.73 0.275 1.99
# filled up to the poly contact, whose poly would otherwise leave a 0.115 um notch
ufpac::paint poly 0.125 0.73 0.395 1.16
ufpac::paint poly 0.125 1.84 1.485 1.99
# B's poly contact stays inside the NPC band, so B's metal1 leaves from just below it
ufpac::polycon 0.26 1.16
ufpac::pin B 0 3
ufpac::licon1 0.26 0.96
ufpac::paint poly 1.78 0.785 1.93 0.95
ufpac::polycon 1.855 1.10
ufpac::licon1 1.855 1.10
ufpac::paint metal1 0.145 1.03 1.97 1.17

# BB: the pair's N gate on A through a poly contact beside the B inverter, then across the
# pair to the P gate on AB
ufpac::paint li 0.595 0.30 0.765 2.42
ufpac::polycon 0.83 1.26
ufpac::paint li 0.595 1.095 0.915 1.425
ufpac::paint poly 0.755 0.73 0.905 1.26
ufpac::paint poly 0.755 0.73 1.485 0.88
ufpac::paint poly 1.335 0.785 1.485 1.625
ufpac::paint poly 1.335 1.475 1.93 1.625
ufpac::paint poly 1.78 1.475 1.93 1.935

# A
ufpac::paint li 1.09 0.40 1.26 2.25
ufpac::pin A 2 5
ufpac::licon1 1.175 1.48
ufpac::licon1 2.195 1.48
ufpac::paint metal1 1.06 1.41 2.31 1.55
ufpac::paint poly 2.255 0.785 2.405 1.935
ufpac::paint poly 2.195 1.315 2.465 1.645
ufpac::square pc 2.33 1.48 0.17
ufpac::paint li 2.11 1.395 2.495 1.565

# AB
ufpac::licon1 2.09 0.495 h
ufpac::licon1 2.09 2.225 h
ufpac::paint metal1 1.945 0.38 2.59 0.61
ufpac::paint metal1 1.945 2.11 2.59 2.34
ufpac::paint metal1 2.45 0.38 2.59 2.34

# M
# M's li steps left in two stages to pass between the A contact and B's poly contact.
ufpac::paint li 1.48 0.30 1.705 0.77
ufpac::paint li 1.48 0.30 1.65 0.81
ufpac::paint li 1.43 0.68 1.60 1.905
ufpac::paint li 1.48 1.735 1.705 2.42
ufpac::paint li 1.43 1.735 2.835 1.905
ufpac::paint li 2.665 0.995 2.875 1.905
ufpac::paint poly 2.675 0.785 2.825 1.935
ufpac::polycon 2.96 1.16
ufpac::node M 1.515 1.20

# the wider gates of the A inverter and the output inverter
foreach x {2.255 2.675} {
    ufpac::paint scnmos $x 0.655 [expr {$x + 0.15}] 0.835
    ufpac::paint scpmoshvt $x 1.805 [expr {$x + 0.15}] 2.065
}

# Y
ufpac::licon1 2.96 0.495 h
ufpac::licon1 2.96 2.225 h
ufpac::paint metal1 2.89 0.38 3.03 2.34
ufpac::pin Y 6 1
