* tgmux2_1 whose first output inverter drives a net called MN, so MB is in no element line
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
X0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 M S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 M SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X6 MN M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 MN M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 X MN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 X MN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
