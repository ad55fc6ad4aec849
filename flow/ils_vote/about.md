Design: `flow/ils_vote/`: detection over five sensor flags
(`ils_vote.v`): the release-2 threshold cells (th2of4_1, th3of4_1 and
their lp variants), the paper's full adder fa_1 and the x2/x4 drives (inv_4, buf_2,
buf_4, maj3_2, maj3_4, maji3_2, tw211_2) written by hand (instances.txt),
beside a parity bit synthesised from kit cells.  The testbench (`tb.v`)
applies all 32 input vectors and checks every output against its function.
maj5_1 and maj5lp_1 are not in it: a pin of each has no access point for
the router (DRT-0073), a row of reports/unmet.md (target pin_access).
The hooks (dont_touch, placement padding) are flow/common's, as for
ils_adder8.
