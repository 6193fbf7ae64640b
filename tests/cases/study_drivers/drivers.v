// Stand-in netlist for the driver study's tests: kit inv_1 and buf_1 drive a tgmux2_1.
module drivers (a0, a1, s, x);
  input a0, a1, s;
  output x;
  wire a0_bar, s_buffered;

  sky130_fd_sc_hd__inv_1 driver (.A(a0), .Y(a0_bar));
  sky130_fd_sc_hd__buf_1 select (.A(s), .X(s_buffered));
  tgmux2_1 mux (.A0(a0_bar), .A1(a1), .S(s_buffered), .X(x));
endmodule
