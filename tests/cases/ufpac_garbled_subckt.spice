* a .subckt line with no name, ahead of the cell's own
.subckt
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt ports_order Y A VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
