# Combinational block: a virtual clock bounds input-to-output paths.
# 12 ns (ils_adder8: 10): the ripple-carry adder of fa_1 takes about 6.1 ns
# at tt from a_rca[0] to s_rca[7] (0.7 ns a bit through fa_1's CIN -> COUT,
# its tt Liberty), over the 6 ns a 10 ns period leaves between the input
# and output delays; the lookahead adder takes about 2.5 ns.
current_design ils_adders
set period 12.0
create_clock -name vclk -period $period
set_input_delay  [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
