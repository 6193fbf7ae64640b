# Pass-transistor XNOR on 7 sites, on the body it shares with ptxor2_1. B wraps round the
# left of its inverter to the pair's P gate on A in poly and reaches its N gate on AB in
# metal1, while BB leaves its li through a poly contact for the N gate on A and crosses the
# pair in poly to the P gate on AB.

source [file join [file dirname [info script]] xor_body.tcl]
ufpac::xor_body ptxnor2_1 Y

# B: the B inverter's gates, joined round its left side, the pair's P gate on A in poly
# and its N gate on AB through a poly contact and metal1
ufpac::paint poly 0.125 0.73 0.545 0.88
ufpac::paint poly 0.125 0.73 0.275 1.99
# filled up to the poly contact, whose poly would otherwise leave a 0.115 um notch
ufpac::paint poly 0.125 0.73 0.395 1.16
ufpac::paint poly 0.125 1.84 1.485 1.99
# B's poly contact stays inside the NPC band, so B's metal1 leaves from just below it
ufpac::licon1 0.26 0.96
ufpac::paint metal1 0.145 1.03 1.97 1.17

# BB: the pair's N gate on A through a poly contact beside the B inverter, then across the
# pair to the P gate on AB
ufpac::polycon 0.83 1.26
ufpac::paint li 0.595 1.095 0.915 1.425
ufpac::paint poly 0.755 0.73 0.905 1.26
ufpac::paint poly 0.755 0.73 1.485 0.88
