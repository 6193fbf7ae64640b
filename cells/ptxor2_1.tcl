# Pass-transistor XOR on 7 sites, on the body it shares with ptxnor2_1. The B inverter sits
# alone on the left, and the long strip holds the transmission-gate pair, the A inverter and
# the output inverter, which share diffusion. B crosses the pair in poly, so BB picks up the
# N gate of its second transmission gate through a poly contact under B and joins it to the
# B inverter in metal1.

source [file join [file dirname [info script]] xor_body.tcl]
ufpac::xor_body ptxor2_1 X

# B: the B inverter's gate, the pair's N gate on A and P gate on AB
ufpac::paint poly 0.395 0.73 1.485 0.88
ufpac::paint poly 0.395 0.80 0.545 1.145
ufpac::paint poly 0.125 1.84 0.545 1.99
ufpac::paint poly 0.125 1.325 0.275 1.99

# BB: P gate on A through poly, N gate on AB through a contact under B's poly
ufpac::paint poly 0.755 1.84 1.485 1.99
ufpac::paint poly 0.755 1.625 0.905 1.99
ufpac::polycon 0.83 1.46
ufpac::paint li 0.595 1.295 0.915 1.625
ufpac::licon1 0.68 1.10
ufpac::paint metal1 0.565 1.03 1.97 1.17
