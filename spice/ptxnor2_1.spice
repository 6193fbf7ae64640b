* ptxnor2_1: pass-transistor XNOR, Y = !(A ^ B)
.subckt ptxnor2_1 A B VGND VNB VPB VPWR Y
* A and B inverters
X0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15
X2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* transmission gates onto M, A while B is low and AB while B is high
X4 M BB A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 M B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 M B AB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 M BB AB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
X8 Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
X9 Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15
.ends
