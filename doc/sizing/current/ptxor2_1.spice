* ptxor2_1 (current): pass-transistor XOR, X = A ^ B, as spice/ptxor2_1.spice, written by doc/sizing/schematics.tcl
.subckt ptxor2_1 A B VGND VNB VPB VPWR X
* A and B inverters
X0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.081 pd=0.87 as=0.081 ps=0.87
X1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15 ad=0.0918 pd=0.95 as=0.0918 ps=0.95
X2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X3 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
* transmission gates onto M
X4 M B A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X5 M BB A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X6 M BB AB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
X7 M B AB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
* output inverter
X8 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 pd=1.72 as=0.081 ps=0.87
X9 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15 ad=0.1768 pd=1.88 as=0.0918 ps=0.95
.ends
