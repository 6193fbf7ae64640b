# GDI AND on 5 sites. One P strip holds the B inverter's PMOS, the GDI PMOS, the pull-up on B
# and the output PMOS, and the N strip under its last three gates holds the GDI NMOS, the B
# inverter's NMOS and the output NMOS. B's two gate columns meet in li across A's poly, through
# poly contacts in the band. M and BB cross that li and each other in metal1, and X joins its
# rows in metal1.

ufpac::cell_begin gdiand2_1 5

# output inverter's taller diffusion
# Painted ahead of the strips so that their contacts land on it. The step sits 0.27 um left
# of the output gate and 0.10 um right of the B column's poly.
ufpac::paint ndiff 1.485 0.655 2.165 0.885
ufpac::paint pdiff 1.485 1.485 2.165 2.065

# strips
ufpac::strip_at n 0.235 0.655 {{c 0.68} {g 0.89} {c 1.10} {g 1.31} {c 1.61 {0.40 0.74}} {g 1.83} {c 2.04 0.58}}
ufpac::strip_at p 2.065 2.485 {{c 0.26} {g 0.47} {c 0.68} {g 0.89} {c 1.10} {g 1.31} {c 1.61 {1.64 1.98 2.32}} {g 1.83} {c 2.04 {1.795 2.135}}}
ufpac::paint scnmos 1.755 0.655 1.905 0.885
ufpac::paint scpmoshvt 1.755 1.485 1.905 2.065

# supplies
ufpac::paint li 1.525 0 1.695 0.40
ufpac::paint li 0.595 2.09 0.765 2.72
ufpac::paint li 1.525 2.40 1.695 2.72

# B
# The contact on the shared column sits at 1.16, the one height that keeps it 0.19 um from the
# output's N diffusion and 0.235 um from its P diffusion, and M's gate contact shares it. Both
# B contacts take their li sideways only, which leaves room below for M's li to rise to metal1.
ufpac::paint poly 0.395 0.995 0.545 1.935
ufpac::polycut 0.47 1.16
ufpac::paint poly 1.235 0.785 1.385 1.935
ufpac::polycut 1.31 1.16
ufpac::paint li 0.305 1.075 1.475 1.245
ufpac::pin B 2 3

# A
ufpac::paint poly 0.815 0.785 0.965 1.935
ufpac::polycon 0.89 1.70
ufpac::paint li 0.805 1.535 1.235 1.705
ufpac::pin A 2 4

# BB
ufpac::licon1 0.26 2.225 h
ufpac::licon1 1.10 0.495 h
ufpac::paint metal1 0.19 0.38 0.33 2.34
ufpac::paint metal1 0.19 0.38 1.245 0.52

# M
# M's metal1 leaves its N contact above BB's metal1 and runs over the top of the cell to the
# P contact and round to the output gate, which keeps the A and B pins clear of it.
ufpac::paint li 0.595 0.30 0.765 0.89
ufpac::licon1 0.68 0.805
ufpac::licon1 1.10 2.225 h
ufpac::paint poly 1.755 0.885 1.905 1.485
ufpac::polycut 1.83 1.16
ufpac::paint li 1.645 1.075 1.995 1.245
ufpac::licon1 1.73 1.16
ufpac::paint metal1 0.61 0.66 0.75 2.34
ufpac::paint metal1 0.61 2.11 1.755 2.34
ufpac::paint metal1 1.615 1.015 1.755 2.34
ufpac::node M 0.68 0.635

# X
ufpac::licon1 2.04 0.58
ufpac::licon1 2.04 1.965
ufpac::paint metal1 1.985 0.58 2.125 1.965
ufpac::pin X 4 1
