* Stand-in netlist for the driver study's tests: the kit buf_1's ports in another order.
.subckt sky130_fd_sc_hd__buf_1 VGND X A VPWR VNB VPB
R1 A X 1k
.ends sky130_fd_sc_hd__buf_1
