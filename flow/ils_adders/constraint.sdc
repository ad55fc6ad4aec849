# Combinational block: a virtual clock bounds input-to-output paths.
# 12 ns (ils_adder8: 10): the ripple-carry adder of fa_1 takes about 6.1 ns
# at tt from a_rca[0] to s_rca[7] (0.7 ns a bit through fa_1's CIN -> COUT,
# its tt Liberty), over the 6 ns a 10 ns period leaves between the input
# and output delays; the lookahead adder takes about 2.5 ns.  The lp twins
# need no longer period: the ripple-carry adder of falp_1 is the block's
# worst path, b_rcalp[0] -> s_rcalp[7] 6.2 ns routed (slack 0.97 ns at
# 12 ns; make block-ils_adders at the lp adders' commit, 2026-12-17).
current_design ils_adders
set period 12.0
create_clock -name vclk -period $period
set_input_delay  [expr {0.2 * $period}] -clock vclk [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
