* pg3_1: stand-in with D on a drain, E on a source through a continuation line, G on gates only,
* and K only on a bulk and on a subcircuit that is no transistor
.subckt pg3_1 D E G K VGND VNB VPB VPWR Z
X0 GB G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 GB G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 D G M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 D GB M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
M4 M G
+ E K sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 K M VGND VPWR keeper
X6 Z M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Z M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
* a cell of the same file, whose source input must not count for pg3_1
.subckt other_1 G VGND VNB VPB VPWR Z
X0 Z G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 G Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
