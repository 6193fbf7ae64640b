// Drives every a, b, cin and sel through ufpac_block, one vector a clock, and compares each
// result two clocks later, when it has passed the input and the output registers.
`timescale 1ns/1ps

module block_testbench;
  reg clk;
  reg [3:0] a;
  reg [3:0] b;
  reg cin;
  reg sel;
  wire [3:0] y;
  wire co;

  ufpac_block dut (.clk(clk), .a(a), .b(b), .cin(cin), .sel(sel), .y(y), .co(co));

  reg [4:0] difference;
  reg [3:0] want_y;
  reg want_co;
  reg [9:0] vector;
  integer cycle;
  integer vectors;
  integer mismatches;

  initial begin
    clk = 1'b0;
    {sel, cin, b, a} = 10'd0;
    vectors = 0;
    mismatches = 0;

    // Inputs change and results are read at each falling edge, 10 ns clear of both rising edges.
    for (cycle = 0; cycle < 1026; cycle = cycle + 1) begin
      if (cycle >= 2) begin
        vector = cycle - 2;
        difference = vector[3:0] + {1'b0, ~vector[7:4]} + vector[8];
        want_y = vector[9] ? difference[3:0] : ~(vector[3:0] ^ vector[7:4]);
        want_co = difference[4];
        vectors = vectors + 1;
        if (y !== want_y || co !== want_co) begin
          mismatches = mismatches + 1;
          if (mismatches <= 8)
            $display("mismatch a %b b %b cin %b sel %b: y %b co %b, want y %b co %b",
                     vector[3:0], vector[7:4], vector[8], vector[9], y, co, want_y, want_co);
        end
      end

      if (cycle < 1024)
        {sel, cin, b, a} = cycle;

      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end

    $display("vectors %0d mismatches %0d", vectors, mismatches);
    $finish(0);
  end
endmodule
