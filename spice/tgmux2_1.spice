* tgmux2_1: buffered transmission-gate 2:1 mux, X = S ? A1 : A0
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
X0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* input inverters
X2 A0B A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 A0B A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X4 A1B A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 A1B A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* transmission gates onto M, A0B while S is low and A1B while S is high
X6 M SB A0B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 M S A0B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 M S A1B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 M SB A1B VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
X10 X M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X11 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.98 l=0.15
.ends
