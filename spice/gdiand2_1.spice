* gdiand2_1: GDI AND, X = A & B
.subckt gdiand2_1 A B VGND VNB VPB VPWR X
* B inverter
X0 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* GDI cell on gate A, P side on VPWR and N side on BB, so M = !(A & B)
X2 M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 M A BB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up on B, which restores M where the NMOS alone would pass BB's high
X4 M B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
X5 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
