# an inverter on the row template
ufpac::cell_begin inv_case 3
lassign [ufpac::strip n 0.145 0.235 0.655 {c g c}] source gate drain
ufpac::strip p 0.145 1.485 2.485 {c g c}

# rails
ufpac::paint li [expr {$source - 0.085}] 0 [expr {$source + 0.085}] 0.5
ufpac::paint li [expr {$source - 0.085}] 2.2 [expr {$source + 0.085}] 2.72

# input
ufpac::paint poly [expr {$gate - 0.075}] 0.5 [expr {$gate + 0.075}] 1.7
ufpac::polycon $source 1.16
ufpac::pin A 0 3

# output
ufpac::paint li [expr {$drain - 0.085}] 0.5 [expr {$drain + 0.085}] 2.2
ufpac::pin Y 1 4
