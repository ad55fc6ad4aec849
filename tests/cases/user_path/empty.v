// no cell instance
module blk (a);
  input a;
endmodule
