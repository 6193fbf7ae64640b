* stand-in two-input cell as levels_low_first.spice with its two lows and its two highs exchanged,
* so that each picker meets its two levels in the opposite order
* (00 gives 0.3 V, 11 gives 0.1 V, 01 gives 1.7 V and 10 gives 1.5 V)
.subckt levels A B VGND VNB VPB VPWR X
Bdrive drive VGND V = (v(A) < 0.9 && v(B) < 0.9) ? 0.3 : (v(A) > 0.9 && v(B) > 0.9) ? 0.1 : (v(A) < 0.9) ? 1.7 : 1.5
Rdrive drive M 1k
Cnode M VGND 1f
Bout X VGND V = v(VPWR) - v(M)
.ends
