// DELIBERATE TEST BUG (synth_none.v): a synthesised netlist checks/block_picked.tcl must refuse
// a synthesised netlist (1_2_yosys.v form) for checks/block_picked.tcl
module blk (a, b, x, y, s, c);
  input a, b;
  output x, y, s, c;
  sky130_fd_sc_hd__nand2_1 _1_ (.A(a), .B(b), .Y(n1));
endmodule
