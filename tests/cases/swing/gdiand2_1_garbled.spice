* a .subckt line whose name is cut off by a stray parenthesis
.subckt gdiand2_1(A B VGND VNB VPB VPWR X
X5 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
