* Stand-in netlist for the driver study's tests: a .subckt line whose name runs into a bracket.
.subckt sky130_fd_sc_hd__inv_1(A VGND VNB VPB VPWR Y)
R1 A Y 1k
.ends sky130_fd_sc_hd__inv_1
