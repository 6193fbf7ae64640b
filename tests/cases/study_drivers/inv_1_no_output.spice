* Stand-in netlist for the driver study's tests: the kit inv_1 without its output port.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR
R1 A VGND 1k
.ends sky130_fd_sc_hd__inv_1
