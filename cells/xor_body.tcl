# The 7-site body that ptxor2_1 and ptxnor2_1 share. It draws every device, the A, AB, M and
# output nets, and those parts of the select nets that do not depend on which of B and BB
# each pass gate takes. Each cell script then adds its own select crossing.

proc ufpac::xor_body {name output} {
    cell_begin $name 7

    # B inverter
    strip n 0.135 0.235 0.655 {c g c}
    strip p 0.135 2.065 2.485 {c g c}
    paint li 0.175 0 0.345 0.63
    paint li 0.175 2.09 0.345 2.72

    # pass pair, A inverter and output inverter
    # The A inverter and the output inverter are wider than the pair. Their step sits in the
    # AB column, which is 0.055 um longer than usual so that the step keeps 0.25 um from the A
    # gate and 0.075 um from the pair's poly. The A contact sits low to leave room for M's li.
    strip_at n 0.235 0.655 {{c 1.20 0.42} {g 1.41} {c 1.62} {g 1.855} {c 2.09} {g 2.33} {c 2.54} {g 2.75} {c 2.96}}
    strip_at p 2.065 2.485 {{c 1.20} {g 1.41} {c 1.62} {g 1.855} {c 2.09} {g 2.33} {c 2.54} {g 2.75} {c 2.96}}
    foreach {x1 x2} {2.005 2.255 2.405 2.675 2.825 3.085} {
        paint ndiff $x1 0.655 $x2 0.835
        paint pdiff $x1 1.805 $x2 2.065
    }
    paint li 2.455 0 2.625 0.63
    paint li 2.455 2.09 2.625 2.72

    # select nets
    # B's pin, the li column of BB, and the jog that takes the pair's N gate on A up to its P
    # gate on AB, with the poly contact under it that reaches the N gate on AB
    polycon 0.26 1.16
    pin B 0 3
    paint li 0.595 0.30 0.765 2.42
    paint poly 1.335 0.785 1.485 1.625
    paint poly 1.335 1.475 1.93 1.625
    paint poly 1.78 1.475 1.93 1.935
    paint poly 1.78 0.785 1.93 0.95
    polycon 1.855 1.10
    licon1 1.855 1.10

    # A
    paint li 1.09 0.40 1.26 2.25
    pin A 2 5
    licon1 1.175 1.48
    licon1 2.195 1.48
    paint metal1 1.06 1.41 2.31 1.55
    paint poly 2.255 0.785 2.405 1.935
    polycut 2.33 1.48
    paint li 2.11 1.395 2.495 1.565

    # AB
    licon1 2.09 0.495 h
    licon1 2.09 2.225 h
    paint metal1 1.945 0.38 2.59 0.61
    paint metal1 1.945 2.11 2.59 2.34
    paint metal1 2.45 0.38 2.59 2.34

    # M
    # M's li steps left in two stages to pass between the A contact and the select net's poly
    # contact beside the B inverter.
    paint li 1.48 0.30 1.705 0.77
    paint li 1.48 0.30 1.65 0.81
    paint li 1.43 0.68 1.60 1.905
    paint li 1.48 1.735 1.705 2.42
    paint li 1.43 1.735 2.835 1.905
    paint li 2.665 0.995 2.875 1.905
    paint poly 2.675 0.785 2.825 1.935
    polycon 2.96 1.16
    node M 1.515 1.20

    # the wider gates of the A inverter and the output inverter
    foreach x {2.255 2.675} {
        paint scnmos $x 0.655 [expr {$x + 0.15}] 0.835
        paint scpmoshvt $x 1.805 [expr {$x + 0.15}] 2.065
    }

    # output
    licon1 2.96 0.495 h
    licon1 2.96 2.225 h
    paint metal1 2.89 0.38 3.03 2.34
    pin $output 6 1
}
