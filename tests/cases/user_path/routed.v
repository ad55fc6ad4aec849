// the routed netlist (6_final.v form): _2_ swapped, _3_ removed, a buffer added
module blk (a, b, x, y, s, c);
  input a, b;
  output x, y, s, c;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(b), .Y(n1));
  ils_hd__maj3_2 _2_ (.A(a), .B(b), .C(n1), .X(x));
  sky130_fd_sc_hd__a21oi_1 _9_ (.A1(a), .A2(b), .B1(n1), .Y(y));
  ils_hd__fa_1 _4_ (.A(a), .B(b), .CIN(n1), .COUT(n2), .SUM(s));
  ils_hd__buf_2 rebuffer1 (.A(n2), .X(c));
endmodule
