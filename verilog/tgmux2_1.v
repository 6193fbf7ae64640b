// Written by tclsh char/verilog.tcl, from build/liberty/ufpac__tt_025C_1v80.lib
`timescale 1ns/1ps

module tgmux2_1 (input A0, input A1, input S, output X);
  assign X = (A0&~S) | (A1&S);

  specify
    // cell_rise and cell_fall at 0.0531329 ns and 0.00351048 pF
    if (S==1'b0) (A0 => X) = (0.1466880000, 0.1947990000);
    if (S==1'b1) (A1 => X) = (0.1444330000, 0.2001120000);
    if (A0==1'b0 && A1==1'b1) (S => X) = (0.1292890000, 0.1999290000);
    if (A0==1'b1 && A1==1'b0) (S => X) = (0.1878850000, 0.1762090000);
  endspecify
endmodule
