* Stand-in cell for the characteriser's tests: X follows A at a third of its swing, so X never
* reaches half of VDD and every delay measure must fail.
.subckt never_crosses A VGND VNB VPB VPWR X
R1 A X 20k
R2 X VGND 10k
C1 X VGND 10f
.ends never_crosses
