`timescale 1ns/1ps

module ptxnor2_1 (input A, input B, output Y);
  assign Y = ~(A ^ B);
endmodule
