* gdiand2_1 whose pass node is called N, so M is in no element line
.subckt gdiand2_1 A B VGND VNB VPB VPWR X
X0 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 N A BB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 N B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6 X N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
