* ptxnor2_1 (current): pass-transistor XNOR, Y = !(A ^ B), as spice/ptxnor2_1.spice, written by doc/sizing/schematics.tcl
.subckt ptxnor2_1 A B VGND VNB VPB VPWR Y
* A and B inverters
X0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.081 pd=0.87 as=0.081 ps=0.87
X1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15 ad=0.0918 pd=0.95 as=0.0918 ps=0.95
X2 BB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X3 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
* transmission gates onto M
X4 M BB A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X5 M B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X6 M B AB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
X7 M BB AB VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
* output inverter
X8 Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.156 pd=1.72 as=0.081 ps=0.87
X9 Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.68 l=0.15 ad=0.1768 pd=1.88 as=0.0918 ps=0.95
.ends
