* tgmux2_1 (buffered): transmission-gate 2:1 mux with A0 and A1 inverted inside, X = S ? A1 : A0, written by doc/sizing/schematics.tcl
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
X0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0567 ps=0.69
X1 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.0864 ps=0.91
* input inverters
X2 A0B A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
X3 A0B A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.0864 ps=0.91
X4 A1B A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
X5 A1B A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.0864 pd=0.91 as=0.0864 ps=0.91
* transmission gates onto M
X6 M SB A0B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
X7 M S A0B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
X8 M S A1B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
X9 M SB A1B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.0567 ps=0.69
* output inverter
X10 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92
X11 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27
.ends
