* Stand-in netlist for the characteriser's tests: tgmux2_1's ports in another order, on two lines.
.subckt tgmux2_1 X VPWR VPB S
+ A1 A0 VNB VGND
R1 A0 X 1k
.ends tgmux2_1
