// Test case: the model of tt/tgmux2_1.tcl with the A1 rise delay taken one transition low, at 0.01 ns and not 0.06 ns
`timescale 1ns/1ps

module tgmux2_1 (input A0, input A1, input S, output X);
  assign X = (A0&~S) | (A1&S);

  specify
    // cell_rise and cell_fall at 0.06 ns and 0.0035 pF
    if (S==1'b0) (A0 => X) = (0.09980000000, 0.09010000000);
    if (S==1'b1) (A1 => X) = (0.0946, 0.09090000000);
    if (A0==1'b0 && A1==1'b1) (S => X) = (0.1317000000, 0.1207000000);
    if (A0==1'b1 && A1==1'b0) (S => X) = (0.1297000000, 0.1187000000);
  endspecify
endmodule
