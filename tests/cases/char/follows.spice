* Stand-in cell for the characteriser's tests: X follows A through 1 kohm into 5 fF, and a
* resistor from VPWR to VGND gives the supply a current.
.subckt follows A VGND VNB VPB VPWR X
E1 N VGND A VGND 1
R1 N X 1k
C1 X VGND 5f
R2 VPWR VGND 1meg
.ends follows
