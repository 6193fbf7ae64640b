// Written by tclsh char/verilog.tcl, from build/liberty/ufpac__tt_025C_1v80.lib
`timescale 1ns/1ps

module gdiand2_1 (input A, input B, output X);
  assign X = (A&B);

  specify
    // cell_rise and cell_fall at 0.0531329 ns and 0.00340849 pF
    if (B==1'b1) (A => X) = (0.1231210000, 0.1510960000);
    if (A==1'b1) (B => X) = (0.1356740000, 0.1328600000);
  endspecify
endmodule
