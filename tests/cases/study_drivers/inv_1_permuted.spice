* Stand-in netlist for the driver study's tests: the kit inv_1's ports in another order, on two lines.
.subckt sky130_fd_sc_hd__inv_1 Y VPWR VPB
+ A VNB VGND
R1 A Y 1k
.ends sky130_fd_sc_hd__inv_1
