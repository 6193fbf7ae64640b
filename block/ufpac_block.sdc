current_design ufpac_block

# 250 MHz, which the ss corner meets with about 0.9 ns to spare
set period 4.0
create_clock -name clk -period $period [get_ports clk]

# every port goes straight into or out of a dfxtp_1
set_input_delay [expr {0.2 * $period}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
