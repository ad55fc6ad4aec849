// DELIBERATE TEST BUG (routed_added.v): a routed netlist the instances check must refuse
module blk (y);
 output y;
 ils_hd__inv_4 u_drv (.A(n), .Y(y));
 ils_hd__buf_2 u_keep (.A(x), .X(n));
 sky130_fd_sc_hd__xor2_1 _07_ (.A(p), .B(q), .X(x));
 ils_hd__inv_1 rebuffer3 (.A(y), .Y(z));
endmodule
