* tgmux2_1 with two output inverters, the first of which restores M on the inner net MB
.subckt tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
* select inverter
X0 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* transmission gates onto M
X2 M SB A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 M S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 M S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 M SB A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverters
X6 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 X MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X9 X MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
