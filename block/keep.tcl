# Run before the floorplan and again after clock tree synthesis. The flow's resizer would
# otherwise remove our buf_1 instances, swap cells for others of the same footprint and buffer
# nets, so every instance and every signal net but the clock root is marked dont_touch, and the
# block stays as ufpac_block.v writes it. The flow's global connection skips a dont_touch
# instance or net, so the supplies are connected first, with the platform's own pin patterns,
# and stay free to take the cells that the flow adds later.

# supplies
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# signal nets
set_dont_touch [get_nets *]
unset_dont_touch [get_nets {clk VDD VSS}]

# instances
set_dont_touch [get_cells *]
