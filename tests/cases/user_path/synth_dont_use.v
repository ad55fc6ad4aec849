// DELIBERATE TEST BUG (synth_dont_use.v): a synthesised netlist checks/block_picked.tcl must refuse
// a synthesised netlist (1_2_yosys.v form) for checks/block_picked.tcl
module blk (a, b, x, y, s, c);
  input a, b;
  output x, y, s, c;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(b), .Y(n1));
  ils_hd__maj3_1 _2_ (.A(a), .B(b), .C(n1), .X(x));
  ils_hd__schmittinv_1 _3_ (.A(a), .B(b), .C(n1), .Y(y));
  ils_hd__fa_1 _4_ (.A(a), .B(b), .CIN(n1), .COUT(c), .SUM(s));
endmodule
