`timescale 1ns/1ps

module gdiand2_1 (input A, input B, output X);
  assign X = A & B;
endmodule
