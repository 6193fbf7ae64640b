// Written by tclsh char/verilog.tcl, from build/liberty/ufpac__tt_025C_1v80.lib
`timescale 1ns/1ps

module ptxor2_1 (input A, input B, output X);
  assign X = (A&~B) | (~A&B);

  specify
    // cell_rise and cell_fall at 0.0531329 ns and 0.00267906 pF
    if (B==1'b0) (A => X) = (0.1375750000, 0.1833190000);
    if (B==1'b1) (A => X) = (0.09659700000, 0.08635800000);
    if (A==1'b0) (B => X) = (0.1039390000, 0.1726830000);
    if (A==1'b1) (B => X) = (0.2031820000, 0.1196240000);
  endspecify
endmodule
