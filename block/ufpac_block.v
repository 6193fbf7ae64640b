// A registered 4-bit subtractor, a + ~b + cin (a - b when cin is 1), written cell by cell so
// that every row cell stays as instantiated here. Per bit, ptxor2_1 and gdiand2_1 give the
// propagate and generate of a and ~b, tgmux2_1 passes the carry on where the bit propagates
// and takes the generate where it does not, and ptxnor2_1 adds the carry, which nand2_1
// inverts. With sel low the nand2_1 outputs stay high, so y is ~(a ^ b) bit by bit.
module ufpac_block (clk, a, b, cin, sel, y, co);
  input clk;
  input [3:0] a;
  input [3:0] b;
  input cin;
  input sel;
  output [3:0] y;
  output co;

  wire [3:0] qa, qb, aa, nb, p, g, cn, d;
  wire [4:0] c;
  wire qs, s;

  // input registers
  sky130_fd_sc_hd__dfxtp_1 ra0 (.CLK(clk), .D(a[0]), .Q(qa[0]));
  sky130_fd_sc_hd__dfxtp_1 ra1 (.CLK(clk), .D(a[1]), .Q(qa[1]));
  sky130_fd_sc_hd__dfxtp_1 ra2 (.CLK(clk), .D(a[2]), .Q(qa[2]));
  sky130_fd_sc_hd__dfxtp_1 ra3 (.CLK(clk), .D(a[3]), .Q(qa[3]));
  sky130_fd_sc_hd__dfxtp_1 rb0 (.CLK(clk), .D(b[0]), .Q(qb[0]));
  sky130_fd_sc_hd__dfxtp_1 rb1 (.CLK(clk), .D(b[1]), .Q(qb[1]));
  sky130_fd_sc_hd__dfxtp_1 rb2 (.CLK(clk), .D(b[2]), .Q(qb[2]));
  sky130_fd_sc_hd__dfxtp_1 rb3 (.CLK(clk), .D(b[3]), .Q(qb[3]));
  sky130_fd_sc_hd__dfxtp_1 rc (.CLK(clk), .D(cin), .Q(c[0]));
  sky130_fd_sc_hd__dfxtp_1 rs (.CLK(clk), .D(sel), .Q(qs));

  // operand drivers
  sky130_fd_sc_hd__buf_1 ba0 (.A(qa[0]), .X(aa[0]));
  sky130_fd_sc_hd__buf_1 ba1 (.A(qa[1]), .X(aa[1]));
  sky130_fd_sc_hd__buf_1 ba2 (.A(qa[2]), .X(aa[2]));
  sky130_fd_sc_hd__buf_1 ba3 (.A(qa[3]), .X(aa[3]));
  sky130_fd_sc_hd__inv_1 ib0 (.A(qb[0]), .Y(nb[0]));
  sky130_fd_sc_hd__inv_1 ib1 (.A(qb[1]), .Y(nb[1]));
  sky130_fd_sc_hd__inv_1 ib2 (.A(qb[2]), .Y(nb[2]));
  sky130_fd_sc_hd__inv_1 ib3 (.A(qb[3]), .Y(nb[3]));
  sky130_fd_sc_hd__buf_1 bs (.A(qs), .X(s));

  // propagate and generate
  ptxor2_1 xp0 (.A(aa[0]), .B(nb[0]), .X(p[0]));
  ptxor2_1 xp1 (.A(aa[1]), .B(nb[1]), .X(p[1]));
  ptxor2_1 xp2 (.A(aa[2]), .B(nb[2]), .X(p[2]));
  ptxor2_1 xp3 (.A(aa[3]), .B(nb[3]), .X(p[3]));
  gdiand2_1 ag0 (.A(aa[0]), .B(nb[0]), .X(g[0]));
  gdiand2_1 ag1 (.A(aa[1]), .B(nb[1]), .X(g[1]));
  gdiand2_1 ag2 (.A(aa[2]), .B(nb[2]), .X(g[2]));
  gdiand2_1 ag3 (.A(aa[3]), .B(nb[3]), .X(g[3]));

  // carry chain
  tgmux2_1 mc0 (.A0(g[0]), .A1(c[0]), .S(p[0]), .X(c[1]));
  tgmux2_1 mc1 (.A0(g[1]), .A1(c[1]), .S(p[1]), .X(c[2]));
  tgmux2_1 mc2 (.A0(g[2]), .A1(c[2]), .S(p[2]), .X(c[3]));
  tgmux2_1 mc3 (.A0(g[3]), .A1(c[3]), .S(p[3]), .X(c[4]));

  // sum
  sky130_fd_sc_hd__nand2_1 nc0 (.A(c[0]), .B(s), .Y(cn[0]));
  sky130_fd_sc_hd__nand2_1 nc1 (.A(c[1]), .B(s), .Y(cn[1]));
  sky130_fd_sc_hd__nand2_1 nc2 (.A(c[2]), .B(s), .Y(cn[2]));
  sky130_fd_sc_hd__nand2_1 nc3 (.A(c[3]), .B(s), .Y(cn[3]));
  ptxnor2_1 xs0 (.A(p[0]), .B(cn[0]), .Y(d[0]));
  ptxnor2_1 xs1 (.A(p[1]), .B(cn[1]), .Y(d[1]));
  ptxnor2_1 xs2 (.A(p[2]), .B(cn[2]), .Y(d[2]));
  ptxnor2_1 xs3 (.A(p[3]), .B(cn[3]), .Y(d[3]));

  // output registers
  sky130_fd_sc_hd__dfxtp_1 ry0 (.CLK(clk), .D(d[0]), .Q(y[0]));
  sky130_fd_sc_hd__dfxtp_1 ry1 (.CLK(clk), .D(d[1]), .Q(y[1]));
  sky130_fd_sc_hd__dfxtp_1 ry2 (.CLK(clk), .D(d[2]), .Q(y[2]));
  sky130_fd_sc_hd__dfxtp_1 ry3 (.CLK(clk), .D(d[3]), .Q(y[3]));
  sky130_fd_sc_hd__dfxtp_1 rco (.CLK(clk), .D(c[4]), .Q(co));
endmodule
