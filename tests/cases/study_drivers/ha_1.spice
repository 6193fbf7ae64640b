* Stand-in netlist for the driver study's tests: the kit ha_1, which has two outputs.
.subckt sky130_fd_sc_hd__ha_1 A B COUT SUM VGND VNB VPB VPWR
R1 A COUT 1k
R2 B SUM 1k
.ends sky130_fd_sc_hd__ha_1
