// Written by tclsh char/verilog.tcl, from build/liberty/ufpac__tt_025C_1v80.lib
`timescale 1ns/1ps

module ptxnor2_1 (input A, input B, output Y);
  assign Y = (~A&~B) | (A&B);

  specify
    // cell_rise and cell_fall at 0.0531329 ns and 0.00259117 pF
    if (B==1'b1) (A => Y) = (0.1341940000, 0.1875720000);
    if (B==1'b0) (A => Y) = (0.1010380000, 0.07930000000);
    if (A==1'b1) (B => Y) = (0.1182630000, 0.1353180000);
    if (A==1'b0) (B => Y) = (0.1836320000, 0.1535910000);
  endspecify
endmodule
