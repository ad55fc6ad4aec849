Design: `flow/ils_vote/`: detection over five sensor flags
(`ils_vote.v`): the release-2 threshold cells (th2of4_1, th3of4_1,
maj5_1 and their lp variants; an lp output drives one invlp_1, and maj5lp_1 also a buflp_1: the always-on path lp end to end), the paper's full adder in both drives (fa_1, fa_2) and the
x2/x4 drives (inv_4, buf_2, buf_4, maj3_2, maj3_4, maji3_2, tw211_2) written by
hand (instances.txt),
beside a parity bit synthesised from kit cells, and the Schmitt-trigger
cells of release 3 cleaning two sensor flags (u_sbuf: schmittbuf_1 on v[4]
-> v4_st; u_sinv: schmittinv_1 on v[0] -> v0_st_n).  The testbench (`tb.v`)
applies all 32 input vectors and checks every output against its function.
The hooks (dont_touch, placement padding) are flow/common's, as for
ils_adder8.

**The resizer's swap (specification S3.10).** `u_wake` drives `wake_n`, the tile's
wake line: 80 fF off the block (under inv_1's max_capacitance, 110 fF) that
must settle within 1.1 ns of `v` (`constraint.sdc`).  It is written as
`ils_hd__inv_1`, which cannot meet that (tt, before wires: th3of4_1 and
inv_1 1.25 ns; with inv_2 0.96, with inv_4 0.82), and marked `sized` in
`instances.txt`.  For repair_design and repair_timing after global route
(ORFS `global_route.tcl`), `hook_size_pre.tcl` releases dont_touch on it
alone and dont_use on its family alone (the ils_hd cells of its `cell_footprint`, `ils_inv`: inv_1,
inv_2, inv_4; every other ils_hd cell stays dont_use); `hook_size_post.tcl`
sets dont_touch again.  repair_timing sizes to 0.1 ns of slack
(`SETUP_SLACK_MARGIN`; at 0 it stopped at inv_2 and the routed path met by
0.08 ns); it takes `u_wake` to inv_2, then inv_4.  The instances check then requires `u_wake` in the
routed netlist as another drive of `ils_inv` (not inv_1 itself, not a kit
cell, not another family) and every other instance as written.
