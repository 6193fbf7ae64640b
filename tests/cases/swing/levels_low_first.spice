* stand-in two-input cell for the swing deck's pickers
* M is driven through 1 kohm, so that a forcing source can hold it, to a level set by the vector
* (00 gives 0.1 V, 11 gives 0.3 V, 01 gives 1.5 V and 10 gives 1.7 V). X is an ideal inverter of
* M whose threshold is exactly half the supply.
.subckt levels A B VGND VNB VPB VPWR X
Bdrive drive VGND V = (v(A) < 0.9 && v(B) < 0.9) ? 0.1 : (v(A) > 0.9 && v(B) > 0.9) ? 0.3 : (v(A) < 0.9) ? 1.5 : 1.7
Rdrive drive M 1k
Cnode M VGND 1f
Bout X VGND V = v(VPWR) - v(M)
.ends
