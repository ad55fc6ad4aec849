// DELIBERATE TEST BUG (empty.v): a synthesised netlist checks/block_picked.tcl must refuse
// no cell instance
module blk (a);
  input a;
endmodule
