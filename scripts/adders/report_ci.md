**The step cap.** The kit RCA's S7 at tt 1.8 V with the time step capped at 0.05 % of the
window (5 ps): 1.011 ns; at the sweep's 0.2 % (20 ps): 1.027 ns (+1.6 %); at make test's 0.4 %
(40 ps): 1.051 ns (+4 %); ours move less (ripple-carry 3.156 -> 3.179 ns, lookahead 1.323 ->
1.328 ns from 0.2 to 0.4 %). Pass or fail, the leakage (.op) and the lookahead/ripple ratio do
not depend on it.

**make test** (`tests/checks/55_adders.sh`, measured on cores 2 and 3 with
`taskset -c 2,3`, other jobs on the machine, load average about 12): extraction of the block
15 s, then four sessions two at a time (tt 1.8 V the named vectors, rca + cla + kit; tt 0.150 V
the named vectors, rca + cla; the static levels at tt, every 25 mV; ss 1.6 V the longest carry
and the leakage) 231 s; **250 s wall, 255 s CPU** in all, 8 checks. The two cores were shared
(CPU time about equal to wall time: one core's worth), so on two free cores it should take
about 130 to 190 s: at or over the 3 minutes given to it. The full sweep (make adders-sweep):
the tt corner 31 minutes, ss 25, two at once, on cores 2-7 shared with other jobs.

**make test with R** (the same file's last part, measured on cores 4 and 5, load average about
8, the cores shared): the R extraction (6 s), split (2 s) and netlists, then the longest carry
with R at tt 1.8 V and at 0.150 V, two sessions at once (ngspice 46 and 51 s): **81 s wall**;
the whole file 359 s wall, 350 s CPU, 14 checks. With the two sweep sessions on the same two
cores the R part took 170 s. `make adders-rc`: the two corners at once, 183 s (tt) and 165 s
(ss) of ngspice, about 4 minutes wall, on the same cores.

**make test with the lp adders** (`tests/checks/55_adders.sh` at the lp adders' commit,
2026-12-18, run by hand with tests/run.sh's slot broker on 2 slots, `taskset -c 4,5`; cores 6
and 7 ran the same file as it was before the lp adders, on the same routed block, at the same
time; cores 0 to 3 busy with other work): **620 s wall** (23 passed, 2 failed), against
**257 s** for the file before them (15 passed, 1 failed): **363 s added** on 2 cores. By session
(wall s, before -> after): tt 1.8 V 92 -> 252 (rcalp, clalp, kitx added), ss 1.6 V 63 -> 164,
static levels at tt 38 -> 114 (ngspice), R at 1.8 V 41 -> 102; new: tt 1.050 V 31 and
0.725 V 41 (the lp adders' stated lowest supplies), the steps below 29 and 37 (their static
levels are right there, so a transient must fail), with R at 1.050 and 0.725 V 15 and 21. The
two failures are the with-R checks at the stated lowest supplies: our ripple-carry adder at
tt 0.150 V (its longest carry settles 0.528 s into the 0.53 s window with the re-routed
block's R; it failed in the file before the lp adders too, on the same block) and the lp
lookahead at 0.725 V.

**make test with per-adder windows** (`tests/checks/55_adders.sh` at the commit of this
report's per-adder windows, 2026-12-18, run by hand with tests/run.sh's slot broker on 2 slots,
`taskset -c 4,5`, cores 6 and 7 running other ngspice work): **440 s wall**, 27 passed, 0
failed (against 620 s with the lp adders before, 257 s without them: 183 s added). The lp
adders run their longest carry alone at tt 1.8 V and at their stated lowest supplies, and
their and the kit RCA extracted's leakage by .op alone at tt 1.8 V and ss 1.6 V (the states
of the session). By session (wall s): tt 1.8 V 136, ss 1.6 V 90, static levels at tt 106,
tt 0.150 V 63, 0.675 V 16, 0.225 V 24, the steps below 26 and 35, tt 0.6 V 36; with R
1.8 V 103, at the stated lowest supplies 38, 17 and 22. The with-R longest carry at the
stated lowest supplies is recorded (BUILD/adders/sim/rc_lowest.tsv; reports/unmet.md,
adders_rc_lowest): in that run our ripple-carry adder at 0.150 V (settles 0.5275 s into
0.53 s) and the lp lookahead at 0.225 V (0.597 s into 0.6 s) fail with R, the lp
ripple-carry at 0.675 V and our lookahead at 0.150 V pass.
