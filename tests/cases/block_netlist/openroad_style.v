// In the form of OpenROAD's write_verilog: statements over several lines, escaped names and an
// assign, with a drawn-cell input tied high, one fed from a block port and one output left to
// the block port alone.
module ufpac_small (a,
    clk,
    \en.0 ,
    y);
 input [1:0] a;
 input clk;
 input \en.0 ;
 output y;

 wire \x[0] ;
 wire g;
 wire n1;
 wire n2;
 wire [1:0] q;

 gdiand2_1 a0 (.A(q[0]),
    .B(1'b1),
    .X(g));
 sky130_fd_sc_hd__clkinv_2 clkload0 (.A(clk));
 sky130_fd_sc_hd__inv_1 i0 (.A(g),
    .Y(n1));
 tgmux2_1 m0 (.A0(\x[0] ),
    .A1(n2),
    .S(\en.0 ),
    .X(y));
 sky130_fd_sc_hd__dfxtp_1 \r/0  (.D(a[0]),
    .Q(q[0]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 r1 (.D(a[1]),
    .Q(q[1]),
    .CLK(clk));
 ptxor2_1 x0 (.A(q[0]),
    .B(q[1]),
    .X(\x[0] ));
 assign n2 = n1;
endmodule
