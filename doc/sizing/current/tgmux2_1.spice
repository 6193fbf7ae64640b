* tgmux2_1 (current): transmission-gate 2:1 mux as spice/tgmux2_1.spice, written by doc/sizing/schematics.tcl
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
X0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
X1 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1664 pd=1.8 as=0.1664 ps=1.8
* transmission gates onto M
X2 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X3 M S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X4 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
X5 M SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0567 pd=0.69 as=0.1092 ps=1.36
* output inverters
X6 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92
X7 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27
X8 X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.08775 ps=0.92
X9 X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.135 ps=1.27
.ends
