# Transmission-gate 2:1 mux on 8 sites, with the S inverter on the left, the pass strip in
# the middle and both output inverters, sharing their supply column, on the right. S and SB
# cross once in the band. S stays in poly, and SB reaches its N gate and its P gate through
# poly contacts on either side of the pass strip, joined in li. A0, A1, M and X make their
# N to P connections in metal1, which leaves the band's li to SB, M and MB.

ufpac::cell_begin tgmux2_1 8

# S inverter
ufpac::strip n 0.135 0.235 0.655 {c g c} {0.42}
ufpac::strip p 0.135 1.845 2.485 {c g c}
ufpac::paint li 0.175 0 0.345 0.585
ufpac::paint li 0.175 1.98 0.345 2.72
ufpac::paint li 0.595 0.255 0.765 2.31

# transmission gates
ufpac::strip n 1.075 0.235 0.655 {c g c g c} {0.42}
ufpac::strip p 1.075 2.065 2.485 {c g c g c} {2.30}

# output inverters
# Both inverters take the output's sizes. A notch at their shared supply column would need
# the two gates 0.055 um further apart, and the row has only 0.02 um to spare.
ufpac::strip n 2.435 0.235 0.885 {c g c g c}
ufpac::strip p 2.435 1.485 2.485 {c g c g c}
ufpac::paint li 2.895 0 3.065 0.745
ufpac::paint li 2.895 1.63 3.065 2.72

# S in poly
ufpac::paint poly 0.395 0.785 0.545 1.715
ufpac::polycon 0.30 1.16
ufpac::pin S 0 3
ufpac::paint poly 0.395 1.305 1.485 1.455
ufpac::paint poly 1.335 1.09 1.485 1.935
ufpac::paint poly 1.335 1.09 1.905 1.24
ufpac::paint poly 1.755 0.785 1.905 1.24

# SB to the pass gates
ufpac::paint poly 0.755 0.73 1.485 0.88
ufpac::polycon 0.89 0.93
ufpac::paint li 0.595 0.765 0.975 1.095
ufpac::paint poly 1.755 1.535 1.905 1.935
ufpac::polycon 2.0 1.67 h
ufpac::paint li 0.765 1.585 1.835 1.755

# The second SB contact sits above the band, so its NPC is carried down to the band's.
ufpac::npc_hint 1.815 1.30 2.185 1.55

# A0
ufpac::paint li 0.935 0.255 1.285 0.585
ufpac::paint li 0.935 2.135 1.285 2.465
ufpac::licon1 1.02 0.495 h
ufpac::licon1 1.02 2.225 h
ufpac::paint metal1 0.95 0.38 1.09 2.34
ufpac::pin A0 2 6

# M
ufpac::licon1 1.62 0.495 h
ufpac::licon1 1.62 2.225 h
ufpac::paint metal1 1.55 0.38 1.69 2.34
ufpac::polycon 2.25 1.16
ufpac::licon1 2.25 1.16
ufpac::paint metal1 1.55 1.09 2.365 1.23
ufpac::paint poly 2.385 1.085 2.695 1.235
ufpac::paint poly 2.695 1.015 2.845 1.355
ufpac::node M 2.25 1.16

# A1
# A1's metal1 passes right of M's gate contact, which M reaches from the left.
ufpac::paint li 1.955 0.255 2.285 0.585
ufpac::paint li 1.955 2.135 2.285 2.465
ufpac::licon1 2.20 0.495 h
ufpac::licon1 2.20 2.225 h
ufpac::paint metal1 2.055 0.38 2.645 0.61
ufpac::paint metal1 2.505 0.38 2.645 2.34
ufpac::paint metal1 2.055 2.11 2.645 2.34
ufpac::pin A1 4 6

# MB
# MB's li steps 0.03 um right across the band to keep clear of M's poly contact.
ufpac::paint li 2.475 0.415 2.675 0.83
ufpac::paint li 2.505 0.80 2.675 1.52
ufpac::paint li 2.475 1.495 2.675 1.70
ufpac::paint li 2.675 1.075 3.105 1.245
ufpac::polycon 3.19 1.16
ufpac::paint poly 3.115 1.015 3.265 1.355
ufpac::node MB 2.59 1.16

# X
ufpac::licon1 3.40 0.58
ufpac::licon1 3.40 1.80
ufpac::paint metal1 3.33 0.435 3.47 1.945
ufpac::pin X 7 6
