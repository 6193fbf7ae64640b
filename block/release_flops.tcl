# Run before clock tree synthesis, which must reconnect every flop's CLK to its tree. The
# flops are marked dont_touch again after it by keep.tcl.
unset_dont_touch [get_cells -filter "ref_name == sky130_fd_sc_hd__dfxtp_1" *]
