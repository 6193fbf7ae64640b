* gdiand2_1 with its ports in another order than the library's
.subckt gdiand2_1 X VPWR B VGND A VNB VPB
X0 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 M A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 M A BB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 M B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
