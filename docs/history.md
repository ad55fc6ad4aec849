# ilsynth: history of the work

What each release and change of the library brought, as the README recorded it at the time (moved here from the README, which is now a user's guide). Figures here are those of the runs named in each part; the current figures are in `reports/` and the list of figures not yet met, `reports/unmet.md`.

## Status (release 1)
All six release-1 cells build, pass Magic drc(full) between taps, pass the
KLayout deck in the abutment array, and are LVS-clean against their xschem
netlists. `reports/cells.md` has the figures.

The majority cells use the self-dual pairwise form: three series pairs (AB,
BC, AC) in parallel, in both the pull-down and the pull-up. Their order (for
example B A A C C B) puts each input's columns either side by side or on one
side of the output, so li1 and poly bars can route them without a crossing.
The mirror form (10 devices) has no such order: an input or internal node
always has to cross the output's pull-up to pull-down connection. The router
also knows poly jumper columns at the cell edge for such crossings, but it
does not need them today.

Area: inv_1 (3 sites), inv_2 (3), buf_1 (3), tw211_1 (6, as a21o_1) and
maj3_1 (8) match their kit cells; maji3_1 (7) is one site narrower than
maj3_1 (8). maj3_1 fits 8 sites with the order B A A C C B Xb, the shift for
an edge node, and short contact strips: the output inverter's wide pfet
strip would otherwise reach the channel row the output's loop needs beside
it. buf_1 fits 3 sites only as a fine placement: the input's contact sits at
the left edge in the npc band, the first stage's output goes round it
through the power column between flat power strips, its contact moves left
so that X passes at the right edge, and the input's gate jogs 0.025 um
left. Its two stages have equal widths (n 0.52, p 0.79, as the kit's
buf_1): with different widths the shared power slot would need the gates
0.475 um apart instead of 0.43. `tests/unit/test_core.tcl` checks each of
these cells fails without the option that makes it fit.
The lp variants are wider than their bases by design (long gates sit
licon.11 from their contacts, further than the node pitch).

## Status (release 1: views, simulation, a block, the fault campaign)
- Post-extraction simulation at tt and ss, leakage datasheets, the long-L
  lp variants: `reports/sim.md`, `reports/leakage.csv`, `reports/longl.md`,
  `reports/datasheets/`.
- Views: LEF, Liberty at three corners (five since the low-supply corners of specification S7.1), Verilog with Liberty delays
  (`lib/`), validated against the kit's own cells
  (`reports/characterisation.md`).
- A routed block, flow/ils_adder8, with every ils_hd cell, signed off from
  the merged GDS (`reports/block_ils_adder8.md`); the originality XOR
  (`reports/originality.md`).
- The fault campaign (`reports/faults.md`).

## Status (a generator that scales)
- Placement and routing were reworked as described under "How it works"
  (stages, the stage and flow orders, cheap candidates routed by width and
  score, the bisection over widths, the cheaper router, met1 straps). The
  search after the narrowest width: rip-up and widen from the candidate
  that came closest; if that fails, the widest width, then a bisection
  between the two with two candidates a probe (a few widths routed rather
  than every one in turn). The
  release-1 cells keep their widths (inv_1 3, inv_2 3, buf_1 3, maj3_1 8,
  maji3_1 7, tw211_1 6 sites; lp variants 15, 13, 10) and pass every check.
- Rip-up and widen (see "The search"): the release-2 cells
  no longer route only with every boundary widened.
  Built one at a time (CPU seconds of the whole build, on a shared
  machine at a load of 4 to 6), before and after; every layout is clean
  in Magic drc(full) between taps and the kit KLayout deck, and netgen
  LVS matches uniquely:

  | cell | devices | narrowest | before | after |
  |---|---|---|---|---|
  | th3of4_1 | 18 | 11 | 19 sites, 41 s | 15 sites, 5 s |
  | th2of4_1 | 18 | 11 | 19 sites, 43 s | 15 sites, 8 s |
  | maj5_1 | 32 | 17 | 31 sites, 90 s | 23 sites, 30 s |
  | fa_1 | 40 | 23 | 40 sites, 86 s | 32 sites, 48 s |
  | ha_1 | 14 | 10 | 11 sites, 38 s | 11 sites, 15 to 21 s |

  Part of the speed is the router: its bucket queue stepped through every
  empty cost bucket (negotiation costs run into thousands; late rounds
  were five times slower than early ones), and met1/mcon freedom and the
  poly.2 test between pads are now memoised (same routes, byte-identical
  release-1 GDS). A path could come down and go up again at one x on
  neighbouring met1 tracks (mcons 0.17 apart, under ct.2 at the corners);
  the negotiation then repeated that clash every round and never routed:
  a path's own mcons and a net's earlier branches' now keep ct.2 and
  `mcon_diag`. The met1 model itself is exact to the rules, not stricter:
  m1_clear 0.43 = a 0.29 mcon pad (ct.1 + 2 m1.5) + m1.2, m1_stagger 0.38
  and mcon_diag 0.26 are the corner distances of m1.2 and ct.2 over the
  0.11 and 0.17 gaps between neighbouring tracks' pads and cuts; the
  narrowest candidates fail for lack of room (their best rounds end 19 to
  62 conflict nodes short), which is what widening gives.
- `make bench` (`reports/bench.md`, `reports/bench.tsv`,
  `reports/bench_scaling.tsv`): every library cell takes 0.6 to 4.4 s on
  one core (maj3_1 about 2 s, was 258 s before this rework). Of the scaling
  series (2 to 62 devices) 49 of 50 cells route within 120 s (41 before
  rip-up and widen): every inverter chain up to 30 stages (inv_chain_20 in
  31 sites, was 42; the even chains from 22 stages did not route), NAND-n
  and NOR-n in 3 to 12 sites (NAND-8 12 sites in 5 s, was 16 in 16 s), the
  26-device at-least-2-of-4 and 3-of-4 networks in 17 and 18 sites in
  about 36 s, the 62-device 3-of-5 in 37 sites, the paper's full adder
  (fa_maj, 42 devices, 6 stages) in 30 sites in 66 s. P&R time grows as
  devices^1.46 over the routed cells (inverter chains 1.07). Spot checks
  of widened scaling cells (nand_8, atleast_2of4, fa_maj, inv_chain_20)
  are clean in Magic drc(full) between taps, the KLayout deck and LVS.
- What is not reached yet (each row is in `reports/unmet.md`): the
  40-device at-least-2-of-5 network does not route within the bench's
  120 s. The widened cells are still wide against the kit: fa_1 32 sites
  (the kit's is 16; specification S5.5 asks 20, but the narrowest placement of the
  current order is already 23 sites, 4 diffusion breaks), ha_1 11 (its
  10-site placements end 6 conflict nodes short with met1). Widening is by
  whole boundaries, one node at a time, where the best failed round had
  conflicts; a failing negotiation still costs several seconds on a
  30-site cell, so each widening step does too. What would narrow these
  further: an order with fewer breaks for multi-output cells, met1 also
  running vertically, or a router that moves a conflict instead of
  widening beside it.

## Status (release 2: the cells)
The library holds 26 cells: release 1's nine, and

| cell | function | devices | sites | kit reference |
|---|---|---|---|---|
| th2of4_1 / th2of4lp_1 | at least 2 of A B C D | 18 | 15 / 20 | kit network 15 sites (a211oi_1 x2, nor2_1) |
| th3of4_1 / th3of4lp_1 | at least 3 of A B C D | 18 | 14 / 20 | kit network 15 sites (o211ai_1 x2, nand2_1) |
| maj5_1 / maj5lp_1 | at least 3 of A..E | 32 | 25 / 32 | kit network 21 sites (a222oi_1, nor2_1 x2, o22a_1) |
| fa_1 | COUT, SUM of A B CIN | 40 | 32 | fa_1, 16 sites |
| ha_1 | COUT, SUM of A B | 14 | 10 | ha_1, 10 sites |
| tiehi_1, tielo_1 | constant 1, 0 | 2 | 3, 3 | conb_1, 3 sites |
| inv_4, buf_2, buf_4 | | 8, 6, 10 | 5, 5, 6 | inv_4 5, buf_2 4, buf_4 6 |
| maj3_2, maj3_4, maji3_2 | | 16, 20, 18 | 10, 12, 12 | maj3_2 9, maj3_4 11, maj3_2 9 |
| tw211_2 | | 10 | 7 | a21o_2 7 |
| fa_2 | COUT, SUM of A B CIN | 32 | 28 | fa_2, 18 sites |

- **Networks.** The threshold cells are one complex CMOS stage and an
  output inverter, from compact series-parallel networks rather than one
  series chain per subset: at least 3 of 4 pulls down through
  AB(C+D) + CD(A+B) and up through (A+B)(C+D) + AB + CD (2 of 4 is the
  dual: the two networks swap rows), 8 devices each; the 5-input majority
  is self-dual, AB(C+D+E) + (A+B)(C(D+E)+DE) + CDE in both rows, 15 devices
  each. Every stage's diffusion breaks are the proved minimum
  (`reports/euler.csv`: exhaustive up to 16 devices, else the odd-degree
  lower bound reached). fa_1 is the paper's full adder (section 6,
  Fig. 9(a)): three inverting majority stages and two inverters, five
  stages, SUM = MAJ(Cb, CIN, MAJ(A, B, Cb)) through the self-duality of
  MAJ. The drives widen the output stage (p 2.0/4.0 um, n 1.3/2.6 um,
  folded into 1.0/0.65 um fingers); maji3_2 drives through two inverters
  after its majority network.
- **Pin access.** Every pin of a cell with met1 straps is given an
  access point for the block's router while it is routed (see "Pin access
  by construction" under How it works), and the build checks it with
  OpenROAD's pin_access (the check ORFS's global route runs first); a pin
  without one would be a row of `reports/unmet.md` (target `pin_access`).
  Before, a pin without access (DRT-0073) made the build place and route
  the cell again with each pin's pad on a track clear of met1, and maj5_1
  kept a pin without access either way (23 sites, B under another net's
  strap; 29 sites, A between two straps with no way out), so it was in no
  block and maj5lp_1 not in the library. Now maj5_1 reaches every pin in
  25 sites and maj5lp_1 in 32 (both in one search, 27.6 and 13.6 CPU
  seconds); th3of4_1 fits 14 sites (was 17 after the second search),
  tw211_2 7 (was 8), and no cell is wider than before. Layouts changed:
  buf_2, buf_4, ha_1, maj3_2, maj5_1, th2of4_1, th2of4lp_1, th3of4_1,
  th3of4lp_1, tw211_2 (same widths but maj5_1, th3of4_1 and tw211_2);
  every release-1 cell, fa_1, maj3_4, maji3_2, inv_4 and the ties are
  byte-identical.
- **fa_2** (a release-2 drive): at first fa_1's stages with both outputs through
  an x2 inverter (six stages on SUM's path, 34 sites); since the drive
  sizing (below, "Status (release 2: drive sizing)") a
  three-stage mirror adder: Cb = MAJI(A, B, CIN), Sb = !(Cb (A + B + CIN)
  + A B CIN), COUT = !Cb and SUM = !Sb through x2 inverters (p 2.0 um,
  n 1.3 um, folded into 1.0/0.65 um fingers, as the kit's fa_2); 28
  devices, 32 after folding, 5 breaks, 28 sites. It shares fa_1's
  footprint (`ils_fa`): OpenROAD's report_equiv_cells lists fa_1 and fa_2
  as one class.
- **Blocks.** `flow/ils_vote` holds th2of4_1, th3of4_1, both lp variants,
  fa_1, fa_2 and every drive; `flow/ils_adder8` holds ha_1 and both ties.
  **The resizer's swap** (specification S3.10): ils_vote's `u_wake` is written as
  inv_1 on an 80 fF wake line that must settle within 1.1 ns, marked
  `sized` in `instances.txt`; its hooks let global route's repair_design
  and repair_timing size it within its own footprint family only (dont_use
  lifted for inv_1/inv_2/inv_4 alone, dont_touch for it alone). The
  resizer takes it to inv_4 (routed slack 0.233 ns; without the swap
  -0.218 ns), and the instances check (`checks/block_instances.tcl`)
  fails unless a `sized` instance comes out as another ils_hd cell of its
  `cell_footprint`; every other check signs off as before.
- **Faults** (`reports/faults.md`): an inner series node cut in maj5_1
  (fault 10) and in th3of4_1 (11), SUM and COUT swapped in fa_1's layout
  (12), the unconnected fold finger on inv_4 (5): each caught by LVS and,
  where named, simulation.
- **The simulation bench at this size.** One transient of every arc of the
  library took over ten minutes and 5 GB a corner; `scripts/sim/sim.tcl`
  now runs, in one process per corner, a static deck per number of input
  states (an op solves every instance of its deck, so a 32-state cell no
  longer makes every other cell's instances be solved 32 times) and the
  arcs in decks of 40; `tests/checks/30_sim.sh` runs the two corners at
  once. tt: 429 s on one core for 195 arcs of ours and 58 of the kit's.
- **Drive strength** (targets `drive_delay`, `drive_transition`): our tt
  Liberty against the kit cell's at the middle of its tables (our tables
  use the kit cell's indices). The characteriser itself reads slower rises
  than the kit's Liberty on the kit's own cells (`reports/characterisation.md`),
  so these rows also carry that bias.
- **Not reached** (rows of `reports/unmet.md`): the threshold cells' area
  against their kit networks (0.7x asked; 1.0x to 1.13x), fa_1's 32 sites
  (20 asked; the narrowest placement of this five-stage order is already
  23 sites), maj3_2/maj3_4/maji3_2 one to three sites over their kit
  cells and buf_2 one over, maj5_1 and maj5lp_1 in no block yet, the drive
  delay and transition figures (what is left of them after the drive
  sizing: "Status (release 2: drive sizing)"), leakage, and
  fa_2's 28 sites (the kit's 18).

## Status (release 2: drive sizing)
Every x2/x4 cell had its output stage at the kit cell's widths but missed
the drive figures (`drive_delay`: within 1.1x of the kit cell's delay,
`drive_transition`: within 10 % of its transitions, both at the middle
slew and load of the kit cell's tables, from our tt Liberty). Each cell
was measured with a quick bench and the stage driving its output resized.

**The bench.** `tclsh scripts/study/drive_bench.tcl BUILD WORK CELL...`
runs the characteriser's own code (`scripts/liberty`, unchanged: same
decks, windows, thresholds) at that one point, on the extracted cell
(`BUILD/rc`, or `--net CELL=FILE` for a variant) and, beside it, on the
kit cell's own layout extracted the same way (`BUILD/kit/rc`, `make
kit-rc`). It prints each arc and edge against the kit's Liberty (what the
targets read) and against the extracted kit cell ("kitx", like for like),
in about 5 s for the nine drives. Its figures agree with the Liberty's
within 0.3 % (one slew pulse a transient instead of seven: inv_2's rise
transition +20.4 % against the Liberty's +20.7 %, maj3_2 +38.6 % in both). Leakage of each variant came from
`scripts/sim/sim.tcl BUILD tt|ss --out DIR CELL...` (the make test bench,
on those cells only).

**Why they missed.** Side by side with the kit's own layout the misses
split in two. (1) The stage before the output was too weak for an x2/x4
output: maj3_2, maj3_4, tw211_2 and fa_2's majority networks had 0.42 um
devices, two in series, driving 3.3 um (x2) or 6.6 um (x4) of output gate,
where the kit uses 0.64 to 1.0 um; their output fell slowly (maj3_4 fall
transition +66 % against the kit's own layout). tw211_2 also had its A
pfet on the rail side: A's own arc then discharged the B||C node with Xb
(the A->X rise 1.32x). maji3_2's middle inverter was 0.42/0.42 um and
its output, driven by that inverter's sharp edge, fell 32 % faster than
the kit's maj3_2, whose output stage is driven by its slow network. fa_2's
SUM went through six stages (CIN->SUM 2.2x the kit's own layout). (2) The
rest is the characteriser's error on the kit's own cells
(`reports/characterisation.md`: rises read slow): inv_2 has the kit's
devices and is +3 % from the kit's layout on this bench but +20.7 % from
the kit's Liberty; buf_2's rise, maj3_2's rises and tw211_2's A->X fall
are within 6 % of the kit's layout and 11 to 13 % from its Liberty
(tw211_2: the kit's own layout reads -16 % there).

**The measurement of a non-unate arc** (`scripts/unmet.tcl`,
`drive_vs_kit`): the kit gives fa_2's X->SUM arcs as two timing groups
(positive_unate, negative_unate), ours as one table of the worse sense;
the comparison took the kit's first group, so our worst sense was measured
against the kit's best (CIN->SUM rise 0.254 ns instead of 0.584): the
5.08x was 2.21x. It now takes the worse of the kit's groups, as
`scripts/liberty/validate.tcl` does (unit case: a kit arc with a faster
first group; the test fails without the fix). No bound changed.

**Sizes** (schematics and `cells/cells.tcl`): buf_2's first inverter p 0.79
/ n 0.42 (was 1.0/0.65); maj3_2's network p 0.75 / n 0.42 (was 0.42);
maj3_4's p 1.0 / n 0.65, the kit's (was 0.42); tw211_2 p 0.85 / n 0.65
(was 0.42) with A's pfet next to Xb; maji3_2's network p 1.0 / n 0.42,
middle inverter p 0.42 / n 0.65, output n 0.84 in two 0.42 fingers (was
1.3); fa_2 the mirror adder (stage Cb p 0.79 / n 0.65, stage Sb p 0.79 /
n 0.42, x2 output inverters). Tried and dropped: maj3_2 with p 0.64 (fall
+15.7 %) or 1.0 (rise delay 1.16x), or the Xb-side pfets narrower than the
rail-side ones (11 sites); maj3_4 with n 0.52 (delay 1.20x) or 0.58 (1.12x,
the same ss leakage as 0.65); tw211_2 at the kit's p 1.0 (8 sites) or with
n 0.42 to 0.55 (delay 1.12x to 1.32x); a compact five-device majority
network (no narrower); a balanced maji3_2 network (15 sites).

**Leakage** (the user's first criterion) moves with the kit's model bins
(`scripts/study/device_leak.tcl` at L 0.15): a pfet_01v8_hvt leaks
2.26 pA at tt at W 0.42 and 1.43 to 1.52 pA from W 0.55 to 1.0 (GIDL into
VPB), so wider network pfets cost nothing at tt and save; an nfet_01v8
leaks 0.11 pA at ss at W 0.42, 0.99 at 0.52 and 2.83 at 0.65, so every
nfet widened costs ss leakage. Both are properties of particular bins
(see "Status (standby leakage like for like)", below), not of the devices' physics.

| cell | sites before/after (kit) | worst transition vs kit Liberty | worst delay vs kit Liberty | leakage tt, pA | leakage ss, pA |
|---|---|---|---|---|---|
| inv_2 | 3 / 3 (3) | +20.7 % / unchanged | 1.136x / unchanged | 1.622 | 6.511 |
| inv_4 | 5 / 5 (5) | +2.3 % / unchanged | 1.023x / unchanged | 3.242 | 9.419 |
| buf_2 | 5 / 5 (4) | +11.7 % / +11.4 % | 0.895x / 1.023x | 2.433 / 2.370 | 8.138 / 5.917 |
| buf_4 | 6 / 6 (6) | +0.7 % / unchanged | 1.023x / unchanged | 4.057 | 11.836 |
| maj3_2 | 10 / 10 (9) | +38.6 % / +13.1 % | 1.295x / 1.092x | 4.221 / 3.324 | 8.209 / 8.475 |
| maj3_4 | 12 / 12 (11) | +60.2 % / -6.4 % | 1.576x / 1.033x | 5.831 / 5.044 | 12.491 / 15.563 |
| maji3_2 | 12 / 12 (9) | -32.6 % / -17.6 % | 1.737x / 1.161x | 5.351 / 4.462 | 9.589 / 8.415 |
| tw211_2 | 7 / 7 (7) | +62.1 % / -12.2 % | 1.551x / 1.080x | 3.033 / 2.101 | 7.858 / 8.771 |
| fa_2 | 34 / 28 (18) | +76.5 % / +9.2 % | 2.302x (5.081x as measured before) / 1.066x | 11.876 / 5.403 | 23.019 / 20.919 |

Leakage: the mean over the input states of the extracted cell, 25 C
1.80 V and 100 C 1.60 V (`reports/sim.md`). What each resize costs:
buf_2 -3 % tt, -27 % ss (its first nfet back to 0.42); maj3_2 -21 % tt,
+3 % ss; maj3_4 -13 % tt, +25 % ss (the kit's n 0.65, the price of the
rise: n 0.52 kept ss at +11 % but missed the delay at 1.20x); maji3_2
-17 % tt, -12 % ss; tw211_2 -31 % tt, +12 % ss (n 0.65 for the rise;
still 0.95x the kit's own layout at ss); fa_2 -54 % tt, -9 % ss.

**Met now:** inv_4, buf_4, maj3_4, fa_2 (both figures); buf_2, maj3_2,
tw211_2 (delay). **Still rows of `reports/unmet.md`:** inv_2 (+20.7 %,
1.14x: the kit's devices, the characteriser's error on the kit's inv_2
too; meeting it means a pfet about 20 % wider, a third p finger, +1.4 pA
at tt); buf_2 +11.4 % and maj3_2 +13.1 % (rise transitions within 6 % of
the kit's own layout; maj3_2 at n 0.5 reached +10.1 % for +9 % ss
leakage); tw211_2 -12.2 % (A->X fall; the kit's own layout reads -16 %;
with p 0.79 it is -9.5 % but C->X fall takes 1.12x); maji3_2 1.16x and
-17.6 % (three stages against the kit's two: a majority network cannot
give the majority's complement through one inverter, and its own
network at x2 would need every series device doubled; its output n
cannot go below two 0.42 fingers at 12 sites, one 0.65 finger takes 13).
Widths: no cell got wider, fa_2 six sites narrower (28 against the kit's
18); buf_2 (5 vs 4), maj3_2 (10 vs 9), maj3_4 (12 vs 11) and maji3_2 (12
vs 9) keep their widths under every sizing tried (`--max-sites 4` on
buf_2: its narrowest placement needs more), so the narrowing asked for
needs the generator, not the sizes.

**fa_2's SUM delay.** The paper's full adder (fa_1, Fig. 9(a)) takes SUM
straight from a majority stage; at x2 it needs an inverter after it, and
SUM = MAJ(Cb, CIN, MAJ(A, B, Cb)) then runs through six stages. The
mirror adder computes Sb from the inputs and Cb in one complex stage
(three series devices at most), so every path is three stages, as in the
kit's fa_2: the SUM arcs 1.01x to 1.11x of the kit's own layout, and the cell
is 6 sites narrower and leaks half as much at tt.

## Status (standby leakage like for like)
- **Like-for-like reference.** The simulation bench extracts each nearest
  kit cell's own layout exactly as ours (`checks/extract_kit_rc.sh`, into
  `build/kit`) and runs it beside ours in the same session, per input state
  and per arc: `reports/leakage.csv` has `kit_extracted_leakage_A` next to
  `kit_leakage_A`, `reports/sim.md` and every datasheet show ours beside
  it, and the `leakx_*` targets are measured. Ours / kit extracted, mean
  over states, tt / ss: inv_1 1.00 / 1.00, inv_2 1.00 / 1.53, buf_1
  1.00 / 1.01, maj3_1 1.00 / 0.98, maji3_1 0.76 / 0.48, tw211_1 1.22 / 0.68,
  maj3lp_1 0.46 / 1.88, maji3lp_1 0.43 / 1.34, tw211lp_1 0.53 / 1.18. The
  delay at 10 fF, extracted against extracted (mean over arcs, tt): 1.03 to
  1.31 for the standard cells, 2.7 to 3.2 for the lp variants. The kit's
  inv_1 extracted and from its netlist agree at tt within -1.1 % (the check
  allows 5 %); at ss the extracted one leaks 1.83x the netlist's (junctions).
- **Lowest supply** (`scripts/sim/vmin.tcl`, target `vmin_lp`, measure
  kind `vmin`): every standard cell equals its kit cell (buf_1 125 mV, the
  others 150 mV); the lp variants need 350, 375 and 350 mV (kit 150).
- **Tests**: the kit inv_1 agreement check (`sim_kit_inv1_agree`), fault 9
  (an lp pfet's L shortened in the layout: LVS property error
  `l circuit1: 0.3 circuit2: 0.35`), unit cases for the `vmin` measure,
  `checks/views_equiv.sh` for the swap families.
- **Cost in `make test`**: kit extraction 3 to 4 s; each corner's session
  gains the kit cells extracted (5 static cells and 14 arcs): the tt
  session took 24.7 s before and 39.7 s after, back to back on 8 cores at a
  load of 4; the lowest-supply session 6 to 7 s (one DC sweep per state;
  one instance per cell and state in a single sweep took twice as long,
  ngspice's set-up per instance dominating); the equivalence check under 1 s; fault 9
  1.6 s (the campaign 38 s, was 37.7 s). The whole `make test` (107 checks, the
  library already built): 548 s on 8 cores; 518 s on cores 0 and 1
  (`taskset -c 0,1`), with the tt and ss sessions 51.7 and 56.7 s, the
  lowest supply 8.0 s, the kit extraction 3 s and the fault campaign 74 s.
- **The leakage study** (`make study`, `reports/leakage_study.md` and its
  three SVG plots, not in `make test`). Rerun on 2026-12-17 at commit
  3fc5b60 (the generator with the chain order of "Status (chain order,
  widening probes)"), on 2 cores (`taskset -c 4,5`, shared with other
  jobs at nice 10). Its parts: one off device against L from 0.15 to 0.5 um (64 s); long-L
  variants of each family (all devices, nfets, pfets, or the pfets of one
  stage, at L 0.18, 0.25, 0.35, 0.5); the lp sizes (W and L per device
  type, every base of a declared lp variant: maj3, maji3, tw211, th2of4,
  th3of4, maj5; 123 variants); the standard cells at L = 0.18. **The whole
  study no longer fits a session on 2 cores**: the six long-L families
  alone are 118 cells (built and extracted in 1039 s) and 28 simulation
  sessions of up to 450 s each; the lp sizes 129 cells (about 13 minutes to
  build, 22 sessions in about 16 minutes for four families); estimated
  from these parts, 2.5 to 3 hours for everything. What this rerun measured
  (the report says it in each section): the long-L part for maj3, maji3
  and tw211 (55 cells, 626 s; th2of4, th3of4 and maj5 built but not
  simulated for lack of time); the lp sizes of all six families, where the
  th3of4_1 and maj5_1 tt and ss sessions are separate family
  sweeps of the same morning (their base cells rebuilt here are
  byte-identical after extraction; their lowest supply measured here); the
  standard cells at L = 0.18 (46 cells, 942 s: 2 of 23 would meet tt 0.5x,
  ss 1.0x at no more area, inv_1 and tw2111_1; buf_4, tw211_2, maj3_2,
  maj3_4 and fa_2 reach tt 0.26 to 0.45x but take a site more, and the last
  three also miss ss: 1.04x, 1.01x, 1.49x). `scripts/study/variants.tcl NETLISTDIR OUTDIR FAMILY ...`
  and `scripts/study/lp_sweep.sh BUILD JOBS FAMILY ...` run one family.
  **Long L, device subsets** (as in the first run): every longer
  L raises the lowest supply (maj3_1 all devices: 175 mV at 0.18, 275 at
  0.25, 350 at 0.35, 400 at 0.5) and the delay; no variant meets all four
  lp goals; tt 0.25x only with maji3's pfets (0.21x) or all devices
  (0.24x) at L = 0.5, where the ss models reject the narrow pfet and the
  lowest supply is 325 to 425 mV. The best by the rule are all devices at
  L = 0.18: maj3 tt 0.67x, ss 0.92x, 175 mV, 9 sites; maji3 0.60x, 0.43x,
  150 mV, 8 sites; tw211 0.74x, 0.66x, 175 mV, 7 sites (was stage-1 pfets,
  9 sites, before long gates sat licon.11 from their contacts).
  **Smooth trend or model bin, gain by gain** (one device, 0.01 um steps):
  the pfet gain of L 0.18 to 0.25 at W 0.79 to 1.0 is a smooth trend inside
  the wide pfet bins (W = 1.0 at tt: 1.52, 0.34, 0.073, 0.033 pA at L 0.15,
  0.18, 0.22, 0.25, falling at every step), turning up past the 0.25 bin
  edge (9x of its minimum at 0.5) and absent at W = 0.42 (1.2x); the nfet
  gain of L = 0.18 at W = 0.42 is a single model bin, the first point of the
  0.18 bin (ss 0.0138 pA, 7.7x below L 0.15 and 14x below L 0.19); the
  narrow pfet falls smoothly with L at tt (3.6x at 0.5) but at ss gives
  microamps at L 0.39 to 0.42 and is rejected by the models from 0.43. So
  every lp variant's ss figure rests on the nfet bin edge, a modelling risk;
  its tt figure on a trend of the pfet models.
- **The lp variants and the study's best points** (specification S3.9). The
  size option (`size {pfet {w W l L} nfet {w W l L}}`, see "The
  long-L and size options") gives each device type its own W and L. The
  sweep's rule per family: most goals met, then the lowest of tt/0.25 and
  ss/1.0, then the smallest area. Lowest supply: against the kit cell, or
  for the threshold cells against their kit network as target `vmin_lp`
  does (`BUILD/kitnet/vmin/vmin.result`, scripts/kitnet.tcl step 6:
  kitnet_th2of4_1 200 mV, kitnet_th3of4_1 150, kitnet_maj5_1 200); the
  report names the reference per family (before, it judged them against
  kit maj3_1's 150 mV). Leakage of the threshold cells stays against kit
  maj3_1 extracted, as the leakage bench and the `*_lp` targets have it.
  Each declared point, ours / kit extracted (tt, ss), lowest supply
  against its reference, sites (area / reference):

  | cell | declared (pfet, nfet W/L um) | tt | ss | lowest supply mV | sites | the study's best point |
  |---|---|---|---|---|---|---|
  | maj3lp_1 | 0.79/0.25, 0.42/0.18 | 0.10 | 0.62 | 175 (kit 150) | 10 (1.25x) | this point |
  | maji3lp_1 | 1.0/0.18, 0.42/0.18 | 0.11 | 0.44 | 150 (kit 150) | 8 (1.00x) | this point |
  | tw211lp_1 | 1.0/0.22, 0.42/0.18 | 0.04 | 0.46 | 150 (kit 150) | 8 (1.33x) | this point |
  | th2of4lp_1 | 1.0/0.18, 0.42/0.18 | 0.12 | 0.78 | 150 (network 200) | 17 (1.13x) | **1.0/0.22, 0.42/0.18**: tt 0.03, ss 0.63, 200 mV, 17 sites |
  | th3of4lp_1 | 1.0/0.22, 0.42/0.18 | 0.03 | 0.92 | 175 (network 150) | 18 (1.20x) | **1.0/0.18, 0.42/0.18**: tt 0.17, ss 0.89, 125 mV, 17 sites |
  | maj5lp_1 | 1.0/0.22, 0.42/0.18 | 0.04 | 1.33 | 225 (network 200) | 26 (1.24x) | this point (3 of 4 goals: ss) |

  Four of six declared points are the best by the study's own rule. For
  th2of4lp_1 the kit-network reference (200 mV) makes L = 0.22 meet the
  lowest-supply goal, and it then wins on leakage (ss 0.63x against 0.78x,
  tt 0.03x against 0.12x, same 17 sites); its lowest-supply session drew
  no convergence message this time (the first run's reason to stay at
  0.18). For th3of4lp_1 the rule prefers L = 0.18 by its ss figure alone
  (0.89x against 0.92x), where the declared L = 0.22 leaks 5x less at tt
  and needs 50 mV more; both meet all four goals. maj5lp_1 misses ss
  against kit maj3_1 at every size swept (1.13x at best, pfets W 0.79
  L 0.25; its base 1.65x). Not built: th3of4 at pfets W 1.0 L 0.18 with its
  nfets as drawn or at L 0.18 alone, rebuilt with today's generator:
  `cannot be routed on li1 in 19 sites (8 attempts)`. The declared sizes
  were not changed here.
  Before the study every device of an lp variant sat at L = 0.35 (tt 0.37
  to 0.53x, ss 1.18 to 1.88x, 350 to 375 mV, 10 to 20 sites). Area:
  th2of4lp_1 and th3of4lp_1 miss 1.5x against kit maj3_1 (target
  `area_lp`) and meet it against their kit networks (`kitnet_area_lp`).
  Delay at 10 fF: maji3lp_1, tw211lp_1 and th2of4lp_1 are no slower than
  their bases (the W = 1.0 pfets), maj3lp_1 1.4x (`reports/longl.md`).
  Every lp cell passes Magic drc(full) between taps, netgen LVS (fault 9
  shortens tw211lp_1's pfet from 0.22 to 0.18 um: caught as a property
  error), the abutment array and `make sim` at tt and ss; maji3lp_1 and
  th3of4lp_1 needed the strict-pins search for pin access, as their bases.
- **The report's choices are unit-tested** (`tests/unit/test_study_report.tcl`,
  20 checks, under 0.1 s in `make test`): the lowest-supply reference of a
  cell with and without a kit counterpart (a threshold cell's is its kit
  network, only without that result kit maj3_1, named), a kit-network
  result with failures gives no figure (as in scripts/unmet.tcl), the
  library's lp variant of a family (the report used to name the standard
  cell study's `std__maj3_1__l180`), and the generator's error line of a
  variant not built. Each fails with the old behaviour.

## Status (release-2 views: multi-output and tie support, ha_1 and the ties)
- `ils_hd__ha_1` (A B -> COUT SUM, 14 devices): a NAND2 (A, B -> Cb) and an
  inverter (Cb -> COUT); an OAI21 ((A + B)·Cb -> Sb) and an inverter
  (Sb -> SUM), i.e. SUM = [A + B - 2·COUT >= 1], a threshold gate of
  weights 1, 1, -2 on A, B and the carry. 10 sites (kit ha_1: 10), 1
  diffusion break (the exhaustive minimum), li1 and met1 straps, every pin
  reachable by the block router. Leakage at tt about 4.8 pA (kit ha_1's
  netlist 4.9 pA), at ss 10.1 pA (kit 4.0 pA: junction leakage of the
  extracted layout, which the kit's netlist has none of; 4.0 pA without
  junction areas). ngspice, 10 fF: COUT 215-239 ps, SUM 208-377 ps at tt. tt Liberty at
  0.05 ns and 5 fF: A->COUT 164/190 ps (rise/fall), A->SUM 316/290 ps
  (non-unate, the worse of both senses; the kit's 286/301 ps),
  `reports/datasheets/ils_hd__ha_1.md`.
- `ils_hd__tiehi_1`, `ils_hd__tielo_1` (2 devices, 3 sites like the kit's
  conb_1): a diode-connected device holds the gate net of the output device
  off (tiehi: an nfet holds N low, a pfet with gate N drives HI; tielo the
  mirror), so the output is never wired to a rail. DC test at tt and ss and
  at 0.60 V: the output sits on its rail (within 10 %, measured 0 mV off).
  No path between the rails: leakage below the bench's 1 fA abstol (the
  kit's conb_1 is two poly resistors, 0 A in its netlist: no ratio, a
  "not measured" row in `reports/unmet.md`).
- Every stage after layout takes them: the simulation bench (both outputs
  in every state, 6 arcs of ha_1, the ties' DC test), the Liberty at three
  corners, the Verilog with specify (Icarus truth table, Yosys), LEF, CDL,
  datasheets, the function checks, the kit map (conb_1's unused pin), the
  block (ha_1 at bit 0, both ties on two maj3_1 used as AND and OR), and
  three bad-input cases.
- Not reached (rows of `reports/unmet.md`): its ss leakage is 2.5x the kit netlist's; the ties have
  no leakage ratio; the characteriser's accuracy on the kit's cells (now
  inv_1, maj3_1 and fa_1) stays over specification S9.1's 5 % mean and 20 % worst
  (9.9 % and 119 % on the extracted layouts), with the worst points
  explained in `reports/characterisation.md`; `make bench` has not yet
  timed the three new cells (synth_cell rows "not measured").
- `make test`: 113 passed, 0 failed, 587 s on 8 shared cores (2026-12-16;
  1348 s when the machine was loaded by other sessions); the routed block
  runs in 64 to 515 s of it.

## Status (the paper's two 8-bit adders, design side)
- **Two weighted threshold cells** (cells/cells.tcl): `ils_hd__tw22111_1`,
  X = [2A + 2B + C + D + E >= 4] = MAJ(A, B, MAJ(C, D, E)), the carry out
  of two bits (2 a1 + 2 b1 + a0 + b0 + c >= 4), 20 devices, 13 sites, 2
  diffusion breaks (the odd-degree lower bound); `ils_hd__tw2111_1`,
  X = [2A + B + C + D >= 3] = A(B + C + D) + BCD, the threshold full
  adder's sum with both carries known (s = [a + b + c - 2 cout >= 1] with
  A = !cout), 16 devices, 11 sites, 0 breaks.  Both are self-dual (weights
  summing to an odd number, threshold half of it rounded up), so each
  network has one topology in both rows.  Every cell gate passes: Magic
  drc(full) 0 between taps, LVS unique, the abutment array (31 cells, both
  parts 0 in Magic and the KLayout deck), pin access on every pin,
  simulation at tt and ss (40 arcs, every level), DC lowest supply 150 mV,
  Liberty at three corners (interpolation within 2.8 %), LEF, CDL,
  Verilog, originality (33 pairs, none equal).  Their kit networks
  (reports/kitnet.md): tw22111 16 sites (a21oi_1, nand2_1, o21ai_0,
  o22ai_1), tw2111 12 sites (a31oi_1, nor2_1, nor3_1); ours are 0.81x and
  0.92x their area (0.7x asked), and leak 3.44 / 6.97 pA (tt / ss, mean
  over states) against 4.27 / 7.07, and 2.54 / 5.81 against 2.50 / 6.75
  (0.5x asked): rows of reports/unmet.md.
- **`flow/ils_adders`**: the ripple-carry adder (eight fa_1, Fig. 9(c))
  and the carry-lookahead adder side by side, every cell hand-written (39
  instances), each adder with its own ports, ties and instance prefix
  (`u_rca_*`, `u_cla_*`) for the transistor-level bench (interface,
  equations and gate levels: `flow/ils_adders/about.md`).  The lookahead:
  2-bit group generate G and carry-if-carry-in P from tw22111 with its
  fifth input tied low or high; a group then acts on the carries above it
  like one bit with a = G, b = P, so the same gate combines groups
  (c6 = [2 G_2 + 2 P_2 + G_1 + P_1 + c2 >= 4], c8 = [2 G_3 + 2 P_3 + G_2
  + P_2 + c4 >= 4]) and gives the carry into a bit above a group
  (c5 = [2 a4 + 2 b4 + G_1 + P_1 + c2 >= 4]); c3, c7 from maj3_1, c4 from
  tw211_1, bit 0 from ha_1, sums from tw2111.  **Threshold-gate levels
  from X0, Y0 to S7** (inverters not counted, as the paper counts gates):
  ripple-carry **10** (7 carries through fa_1's majority gate, then bit
  7's three: Cb, Mb, SUM; the paper's 9 implies a sum two gates after the
  carry-in), lookahead **4** (the paper's 5).  Routed and signed off:
  Magic drc(full) 0, KLayout 0, LVS unique against the schematics and the
  CDL, STA met at 12 ns (tt Liberty with the routed SPEF: a_rca[0] ->
  s_rca[7] 6.09 ns, 0.7 ns a bit through fa_1's CIN -> COUT; the
  lookahead's worst b_cla[0] -> s_cla[7] 2.47 ns), Icarus on all 65536
  operand pairs (both adders, 0 errors), 39 of 39 instances in the routed
  netlist (reports/block_ils_adders.md).
  The same block now holds the two adders again from lp cells
  (`u_rcalp_*`: eight falp_1; `u_clalp_*`: each cell of the lookahead
  its lp twin; the tie cells the standard tielo_1/tiehi_1, the library
  having no lp tie; about.md, "The lp adders"): 78 instances, the same
  die, core and 12 ns period (worst path b_rcalp[0] -> s_rcalp[7], slack
  0.97 ns), DRC and KLayout 0, LVS unique, Icarus 0 errors on all four.
- **Fault 13**: u_cla_c6's weight-2 input B (P_2) swapped with its
  weight-1 input C (G_1) in a copy of the routed netlist
  (`faults/netlist_swap.tcl`): the gate-level simulation of the named
  vectors fails on the longest carry (s_cla 01100000 for 00000000), the
  undamaged copy passes.
- **CI time added** (cores 0 and 1 idle, 2026-12-16; each gate for the
  two cells less the same gate on one small cell alone): build 8.5 s,
  DRC/LVS/R+C extraction 3.7 s, simulation of both corners 36 s, lowest
  supply 1.6 s, Liberty at three corners 42 s, kit networks 2.4 s,
  interpolation and originality 3 s, the abutment array about 28 s (its
  31-cell run took 165 s in Magic and 63 s in KLayout; 12.5 % of its pairs
  hold a new cell), the block flow 63 s, its sign-off 9.4 s, fault 13
  0.2 s: about 200 s in all.

## Status (the paper's 8-bit adders at transistor level)
- `scripts/adders/` extracts the routed ils_adders block from its merged
  GDS with Magic (devices and C; with R as well: the next section), splits it by connectivity into the
  two adders, each on its own supply (energy and leakage are each adder's
  own), and simulates them with the kit models beside the kit's reference
  RCA (eight kit fa_1 from the kit SPICE, and the same extracted from the
  kit's layout), every output loaded by a kit inv_1 on a supply of its
  own: gear, the step capped at a fraction of the window, the window
  scaled with the supply (C V / I: 10 ns at 1.8 V, 0.53 s at 0.15 V),
  leakage from an operating point per input state. `make test`
  (`tests/checks/55_adders.sh`) runs the named vectors at tt 1.8 V, the
  longest carry at ss 100 C 1.6 V, and each adder's stated lowest supply
  (static levels at every 25 mV step above it, the transient there, the
  step below failing); `make adders-sweep` runs the sweep
  (`reports/adders_sweep.tsv`), whose transients are at 1.8, 0.6 and
  0.3 V and around each adder's lowest static supply, not at every step.
- Figures (`reports/adders.md`, with the Fig. 10-style plot
  `reports/adders_waves.png`): S7 on the longest carry at tt 1.8 V 3.2 ns
  (RCA) and 1.3 ns (CLA) against the kit RCA's 1.0 ns (its netlist has no
  parasitics; extracted from its layout 1.7 ns); 599 and 466 fJ an
  addition against 156 fJ (266 extracted); leakage 64 and 63 pA against
  36 pA at 1.8 V (at 0.6 V our RCA leaks 0.38x the kit's); lowest supply
  0.150 V for both at tt (kit 0.175 V from its netlist), 0.275 V at ss
  100 C. Met: correct at 0.175 V or below, the lookahead faster at every
  supply (worst ratio 0.43). Not met: leakage at most half the kit RCA's
  (rows of `reports/unmet.md`).
- **The lp adders** (`rcalp`, `clalp`: the same block, the same bench,
  each on its own supply; `make adders-sweep` run 2026-12-17/18 on cores
  4-7, its steps side by side, then `scripts/adders/sweep.tcl` per corner,
  which found one supply left at each corner and ran it): at tt 1.8 V S7
  4.95 ns (ripple-carry) and 2.17 ns (lookahead), 786 and 489 fJ an
  addition, leakage 2.09 and 4.17 pA, 0.060x and 0.119x the kit RCA
  extracted like ours (35.1 pA): the goal of 0.25x met (`adders_lp_leak_tt`).
  At ss 100 C 1.6 V 113 and 129 pA, 1.41x and 1.60x the kit RCA extracted
  (80.4 pA): the goal of 0.5x missed (`adders_lp_leak_ss`, a row), as
  falp_1 alone misses it. Each adder's window (the time one vector is
  held) scales with the on-current of its own devices' slowest 2-stacks
  (`scripts/adders/lib.tcl`: the longest L and narrowest W of each device
  type in its netlist), so the lp adders get longer windows at low supply
  than the standard ones (tt 0.6 V: 62 and 84 us against 23 us), and the
  standard adders' windows are today's. With them the lowest supply
  (25 mV steps, `reports/adders_sweep.tsv`) is at tt 0.675 V (lp
  ripple-carry: below it the falling carry leaves S7 wrong) and 0.225 V
  (lp lookahead: S6 wrong at 0.200 V), at ss 0.700 V and 0.450 V, against
  0.150 V for our standard adders. Correct at 0.175 V or below is missed
  (`adders_lp_vmin_tt`, a row); the lp ripple-carry fails even at 0.6 V
  (its falling-carry vectors leave S7 wrong at the end of the window),
  where the lp lookahead settles in 40 us. The sweep halves the supplies between an adder's lowest passing
  and first failing transient (`scripts/adders/sweep.tcl`, step 3) to find
  that supply to 25 mV. `make test` runs the lp adders' longest carry at tt
  1.8 V and at their stated lowest supplies and the step below, their
  leakage and the kit RCA extracted's by operating points at tt 1.8 V and
  ss 1.6 V, and with R the longest carry at 1.8 V (must pass) and at each
  stated lowest supply (`BUILD/adders/sim/rc_lowest.tsv`; a failure there is
  a row, target `adders_rc_lowest`: today our ripple-carry at 0.150 V,
  0.5275 s into its 0.53 s window on the block routed with four adders,
  and the lp lookahead at 0.225 V, 0.597 s into 0.6 s). 55_adders took
  440 s on 2 slots against 257 s before the lp adders
  (`scripts/adders/report_ci.md`).

## Status (the paper's 8-bit adders with R as well as C)
- **How.** `scripts/adders/extract.sh BUILD ils_adders wire` extracts the routed block's merged
  GDS again with R (`extract.tcl`, `ILS_R=wire`; `full` keeps every R): flattened first
  (`ils_adders_flat`), then toolchain.md's recipe (`extract do resistance`, `extresist tolerance
  10`, `ext2spice extresist on`, `cthresh 0`): 702 devices, 7843 C, 16074 R in about 10 s.
  Flat because Magic's `extresist` cuts only nets between device terminals (or a port) of one
  cell: on the hierarchical block it gave R on the port and power nets alone (52 of 1036 nets,
  the port nets' pieces dangling beside the instance pins), none between cells. Its "11061
  errors (check feedback entries)" are all "Illegal overlap between pwell and nwell (types do
  not connect)": slivers at row boundaries where one cell's nwell meets a neighbour's pwell,
  reported only by the R extraction of the hierarchy; the C-only extraction has none, nor has
  the flattened one (`extract.tcl` fails on any feedback there).
- **The wiring R only.** `wire` sets the sheet R of the diffusion types and the R of their
  licon cuts to 1 milliohm in a copy of the kit's extraction rules (next to the netlist; the
  kit's file is not touched), keeping poly, li1, mcon, met1..met5 and the vias as the kit has
  them: the kit's FET models already carry a device's source and drain resistance, so Magic's
  diffusion and licon R would count it twice (the characteriser's finding). Measured: with them
  (`full`) S7 at tt 1.8 V is 2.5 % (ripple) and 3.6 % (lookahead) later than with the wiring R
  alone.
- **Split.** `scripts/adders/split.tcl` takes the flat netlist too: a net is the set of nodes
  its resistors join (union-find), the devices' bodies name the power nets (pfet: vpwr, nfet:
  vgnd), the power grid's and wells' R (13551) are shorted so each adder keeps its own ideal
  supply, R under 1 ohm are shorted (`--rmin`; the milliohm pieces stop ngspice's operating
  point from converging), and an adder left without R fails. The C-only split is
  byte-identical to before. Unit test: `tests/unit/test_split_rc.tcl` (14 checks, make test).
- **What R changes** (`reports/adders_rc.tsv`, `reports/adders.md` "With R"; the longest
  carry, R+C against the sweep's C-only figures, both at the sweep's step cap): S7 at tt 1.8 V
  3.28 ns against 3.16 (ripple, +3.9 %) and 1.53 against 1.38 ns (lookahead, +11 %); at ss
  100 C 1.6 V 5.51 against 5.42 ns (+1.7 %) and 2.55 against 2.32 ns (+9.7 %); energy per
  addition at tt 1.8 V 647 against 601 fJ and 535 against 449 fJ (+8 %, +19 %; ss alike).
  Both adders still pass with R at the stated lowest supplies (tt 0.150 V, ss 0.275 V), where
  S7 moves by -8 to +19 % (0.488 against 0.445 s and 0.196 against 0.165 s at tt 0.150 V) and
  the energy by at most 1 %: the wiring R is nothing there against the devices' resistance, the
  R+C netlist's capacitance is what moves it. At tt 1.8 V the wiring R itself is 0.5 % of S7 (the same netlist with every R shorted,
  `split.tcl --rmin Inf`); the rest is capacitance Magic's R+C netlist adds (73 to 77 % more C
  than the same flat extraction without the R pass, whose delays agree with the hierarchical
  C-only ones within about 2 %): `extresist` spreads each net's C, its coupling moved to the
  substrate, over the pieces while `ext2spice` keeps the original capacitors of nets whose
  piece keeps the name (Magic's issue tracker, number 550). The R+C figures are therefore a pessimistic bound
  and the C-only ones stay the report's; details in `scripts/adders/report_rc.md` (part of
  reports/adders.md). ngspice with R: 1.24x the C-only time for the same session (33.4 s
  against 26.9 s, the longest carry at tt 1.8 V, both adders).
- **Where it runs.** `make test` (`tests/checks/55_adders.sh`): the R extraction and split, then
  the longest carry with R at tt 1.8 V and at each adder's stated lowest supply, two sessions at
  once; each must pass (every output within 10 % of its rail; a wrong level fails the check,
  as does an extraction without R or an adder without R; an open wire, the three resistors
  at the lookahead's S7 port set to 1e12 ohm, fails it with "s7 wrong"). What it adds,
  measured on cores 4 and 5 (load average about 8, the cores shared): **81 s wall**
  (extraction 6 s, split 2 s, then the two sessions at once, ngspice 46 s at 1.8 V and 51 s at
  0.150 V); the whole of 55_adders.sh 359 s wall, 350 CPU s (14 checks). Under heavier load
  (the two sweep sessions on the same two cores) the R part took 170 s.
  `make adders-rc` (run by `make adders-sweep` before its report) adds ss 1.6 V and ss's lowest
  supply and writes `reports/adders_rc.tsv` beside the sweep's C-only figures.

## Status (pin access by construction, speed)
- **Pin access.** Every cell reaches every signal pin from the block's
  met1 on the first search (OpenROAD `pin_access` on each cell alone:
  26 of 26, and every one of the 18 scaling cells with met1); the second,
  strict search is gone. maj5_1 takes 25 sites (its old 23-site layout had
  B under another net's strap), maj5lp_1 is in the library at 32 sites.
  How the model works and how its numbers were measured: "Pin access by
  construction" under How it works. No cell got wider: th3of4_1 14 sites
  (was 17), tw211_2 7 (was 8), every other as before. Layouts changed
  (LEF and Liberty to regenerate): buf_2, buf_4, ha_1, maj3_2, maj5_1,
  th2of4_1, th2of4lp_1, th3of4_1, th3of4lp_1, tw211_2, and the new
  maj5lp_1; the release-1 cells and fa_1, inv_4, maj3_4, maji3_2, the ties
  are byte-identical to before. Checked on the whole library: Magic
  drc(full) between taps 0 errors each, netgen LVS match uniquely each,
  the abutment array (26 cells, 4 kit neighbours, 902 rows, two parts)
  0 errors in Magic and 0 items in the KLayout deck, two builds
  byte-identical.
- **Speed** (`make bench` on cores 6 and 7 of a machine shared with other
  work, load average 9 to 19; `reports/bench.md` has wall and CPU seconds
  of every cell; its library and make rows are a second run, at a load of
  about 12, `BENCH_PARTS="lib make"`): the library make on 2 cores 143 s
  wall, 208 CPU s (was about 7 minutes); every cell within 52 CPU s:
  fa_1 51.9 (44.8 in the first run; the old generator 50.0), maj5_1 35.6
  (27.6; the old one 118.8 with its strict second search), maj5lp_1 14.4.
  On a quieter moment (load 8) maj5_1 took 32.0 s wall and fa_1 52.5 s.
  The bench's wall times of fa_1 (71 s) and of four scaling cells (122 to
  247 s, at 47 to 98 CPU s) are over their targets through the machine's
  load (a cell is one single-threaded process: on an idle core wall and
  CPU agree, as tw211_2's 6.50 and 6.51 s show); they stay rows of
  `reports/unmet.md` until measured on idle cores. What made it faster:
  no second search, one greedy try on widened placements, and the budget
  in CPU seconds (the old bench's inv_chain_22 to 30, fa_maj and the
  at-least networks had failed its 120 s wall-clock budget at 20 to 30
  CPU seconds on a loaded machine).
- **Scaling series**: 49 of 50 route within 120 CPU s, as before, now with
  their pins reachable: atleast_2of4 27 sites (the old bench's 17 had a
  pin without access; the strict search gave 20), atleast_3of4 20 (18),
  atleast_3of5 38 (37), fa_maj 31 (30), inv_chain_4 9 (8), inv_chain_6 13
  (12), inv_chain_5 10 (11), every other as before. atleast_2of5 orders in
  seconds now (`euler_step_cap`), but its placement does not route within
  120 CPU s (2 of 196 candidates and 8 widenings tried).
- **Re-measured on idle cores** (2026-12-17, `make bench` on cores 2 to
  7, load under 4): every library cell within 60 s wall on one core (fa_1
  42 s, fa_2 41 s, maj5_1 33 s), the library make 149 s on 2 cores, 49 of
  50 scaling cells within 120 CPU s; so the wall-time rows are gone.
- **Not reached**: maj5_1 is two sites wider than its layout without
  access (25 against 23, the kit network 21); tw22111_1 came out at 17
  sites with this router (13 before it); atleast_2of5 (both reached in
  "Status (chain order, widening probes)", below).

## Status (chain order, widening probes)
- **atleast_2of5 routes**: 34 sites, 48.8 CPU s in `make bench` (budget
  120), every pin with an access point (OpenROAD `pin_access`), clean in
  Magic drc(full) between taps (0 errors), the kit KLayout deck (0 items)
  and netgen LVS (match uniquely); two builds byte-identical. Why it did
  not: a trace of the search (each candidate routed, its CPU time and
  where it got stuck) showed the narrowest placements (28 sites, the
  Euler order: 21 columns, 6 breaks) ending 202 to 208 conflict nodes
  short on li1 and 96 to 112 with met1, 4 to 10 s each; rip-up and widen
  then widened them 8 times to 44 sites, 4 to 8 s a step, without the
  conflicts ever falling below 100, and the budget ran out in the older
  search's 48-site jumper placements. The routes failed for want of
  channel: the Euler order broke inside six series chains (n3_1, n4_1,
  n7_1, n9_1, n10_1 and p5_2 each split to two strips up to 17 columns
  apart), so up to 12 nets crossed one column boundary. The fix is the
  chain order (How it works, 3): its 24 columns (6 breaks) keep every
  chain whole, at most 8 nets cross a boundary, and its first met1
  candidate routes greedily (2 attempts, 2.5 s). No library cell's Euler
  order splits a chain, so their orders are unchanged.
- **tw22111_1: 14 sites** (17 with the pin-access router, 13 before it;
  its kit network 16: 0.875x). Why 17: none of its 24 13-site candidates
  routes with the pin-access model (each routed with full negotiation:
  the met1 ones end 6 to 34 conflict nodes short, li1 alone 44 to 63),
  and rip-up and widen from the closest (11 conflict nodes, loads {0 2 4
  2 0 2 4 2 2}) widened all seven loaded boundaries at once. Widening one
  boundary alone routes in 14 (boundary 1 or 3; 2 and 6 alone do not):
  the probes (`pnr_widen_probe`, How it works, 5) find it. 14 is the
  narrowest the model allows for this cell. Pin access: OpenROAD
  `pin_access` 29 of 29 cells (checks/views_pin_access.sh).
- **No other library cell changed**: the library built before and after
  (`make`, cmp of build/gds/*.gds), three builds after: only
  ils_hd__tw22111_1.gds differs (17 -> 14 sites); no cell got wider.
  Every gate on it: `make test` on cores 6 and 7, 231 passed, 1 failed
  (verilog_regen: lib/ils_hd.v was regenerated for tw22111_1's delays
  after the run began; run again on the final code: 232 passed, 0
  failed, 1692 s): drc(full) between taps 0 errors, LVS match
  uniquely, the abutment array 0 errors in Magic and 0 items in the
  KLayout deck, simulation after extraction, views and pin access, the
  blocks (ils_adders holds ten tw22111_1: flow, Magic and KLayout DRC,
  LVS, STA, the gate-level simulation, 0 errors) and the adders at
  transistor level. lib/ regenerated (only tw22111_1's entries change).
- **Bench** (`make bench` on cores 6 and 7): 50 of 50 scaling cells
  within 120 CPU s (atleast_3of4 17 sites, was 20; nor_4 6, was 7: the
  probes), every library cell within 32 s on one core (fa_2 31.6, fa_1
  29.0, maj5_1 18.3, tw22111_1 11.6), the library make 108 s wall on 2
  cores.
- **CI time**: the new unit tests (the chain order of atleast_2of5 and
  its placement routed, the probes on tw22111_1) add about 17 s on one
  core (test_stages 0.3 -> 10.1 s, test_widen 3.3 -> 10.8 s); the
  library build is unchanged but for tw22111_1 (+2.5 s of probes).
- Procs changed: `src/stages.tcl` `stage_order` and
  `flow_order` (one line each: `stage_best_order` instead of
  `euler_order`), new `chain_row_chains`, `chain_order`, `chain_turned`,
  `chain_align`, `chain_row_options`, `order_split_nets`,
  `stage_best_order`; `src/ilsynth.tcl` `place_and_route` (four lines
  after the bisection), new `pnr_widen_probe` with `widen_close` and
  `widen_probes`. Nothing in `src/place.tcl` or `src/route.tcl`.

## Status (release 3: the Schmitt-trigger cells)
`ils_hd__schmittinv_1` (A -> Y) and `ils_hd__schmittbuf_1` (A -> X),
declared in `cells/cells.tcl` with `schmitt 1` (nearest kit cells inv_1
and buf_1), schematics `cells/ils_hd__schmitt{inv,buf}_1.sch`.

**Structure.** The classic six-transistor static CMOS Schmitt stage: two
pfet_01v8_hvt in series from VPWR to the stage output (middle node Z), two
nfet_01v8 in series from the output to VGND (middle node X), all four
gated by A; a feedback nfet from X to VPWR and a feedback pfet from Z to
VGND, both gated by the stage output. With the output high the feedback
nfet holds X near VDD - Vt, so the lower nfet must pull X down against it
before the output can fall (VT+ rises); with the output low the feedback
pfet holds Z near |Vtp| and the rise of the output waits likewise (VT-
falls). The feedback devices to the other row's rail are what the
generator now places and routes ("A rail in the other row" under How it
works).

**Sizes and why** (L 0.15 everywhere):
- schmittinv_1: the stage drives Y itself. Stacks p 2.0 um (each folded
  into 2 fingers of 1.0), n 1.3 um (2 of 0.65): two in series at twice
  inv_1's widths drive like inv_1. The other way, a minimum stage and two
  inverters (the last of inv_1's size), was simulated on the schematics
  at tt and ss first: it leaks 4.4 pA at tt and 3.0 pA at ss (mean of the
  two states) against 2.0 and 2.5 pA for the direct stage, and has three
  stages of delay and energy, so the stage drives Y. Feedback nfet and
  pfet 0.42 um (the minimum): 0.33 V of hysteresis at tt (schematic).
  Wider feedback (nfet 0.55, pfet 0.84) gave 0.40 V and read lower at tt
  (1.7 against 2.0 pA, mean of the states: a model bin effect) but higher
  at ss 100 C (3.4 against 2.5 pA, schematic, VPWR and VPB on one
  source), where standby current is largest; the minimum also keeps the
  area and the input's load, and 0.33 V is already 0.18 VDD.
- schmittbuf_1: a minimum stage (all six devices 0.42 um: its load is one
  inverter, and narrow stacks give the feedback more authority, 0.55 V of
  hysteresis) then an inverter of inv_1's size (p 1.0, n 0.65) driving X.

**Layouts**: both 9 sites (4.14 um; inv_1 and buf_1 are 3). Magic
drc(full) between taps 0 errors, netgen LVS match uniquely with 0
property errors, the abutment array and the kit KLayout deck with the
rest of the library (`make test`). schmittinv_1: 10 devices after folding,
0 breaks, widened at one boundary for the VGND route of the feedback pfet
(143 CPU s to build, most of it routing); schmittbuf_1: 8 devices, 2
breaks, met1 straps, 7 CPU s. No kit cell has either function's
hysteresis, so originality is against the same-width kit cells as for
every cell.

**Hysteresis** (`reports/hysteresis.md`; post-extraction R+C, 10 fF, DC
sweep up then down in 2 mV steps, VT+/VT- where the output crosses VDD/2;
each subject swept on its own input so that the Newton restart at one
cell's snap cannot flip another cell in its bistable band):

| corner | VDD | schmittinv_1 VT+ / VT- / hyst (V) | schmittbuf_1 VT+ / VT- / hyst (V) | kit inv_1, buf_1 hyst | kit fd_io xres_buf_hys hyst |
|---|---|---|---|---|---|
| tt 25 C | 1.80 | 1.029 / 0.689 / **0.340** (0.19 VDD) | 1.143 / 0.589 / **0.554** (0.31 VDD) | 0.000, 0.000 | 0.035 |
| ss 100 C | 1.60 | 0.925 / 0.643 / **0.282** (0.18 VDD) | 1.027 / 0.549 / **0.478** (0.30 VDD) | 0.000, 0.000 | 0.040 |
| ff -40 C | 1.95 | 1.099 / 0.731 / **0.368** (0.19 VDD) | 1.241 / 0.621 / **0.620** (0.32 VDD) | 0.000, 0.000 | 0.035 |
| tt 25 C | 0.60 | 0.327 / 0.209 / **0.118** (0.20 VDD) | 0.363 / 0.211 / **0.152** (0.25 VDD) | 0.000, 0.000 | 0.035 |

The bound required of our cells: VT+ - VT- >= 0.10 VDD at every corner
(target `schmitt_hysteresis`; a miss is a row of `reports/unmet.md`).
The bench itself fails when a Schmitt cell's hysteresis is not above 1 %
of VDD (its resolution: the kit inv_1 and buf_1 come out at under 2 uV),
when a kit control shows more than 1 % of VDD, and on the noisy ramp
below. Fault 14 (the feedback devices removed) makes it fail.

**Noisy input.** A ramp 0 -> VDD over 4 us with a 20 MHz sine ripple whose
peak-to-peak is 1.25 x the kit inv_1's transition band VIH - VIL (its DC
gain -1 points, measured on the same bench: 0.178 V at tt, so 0.223 V;
0.175 V at ss, 0.302 V at ff, 0.080 V at 0.6 V). Near its threshold a plain
inverter has no noise margin left; a ripple wider than its band drives it
through the whole band every period while the ramp passes (a ripple
beyond the classic noise margin VIL - VOL, 0.70 V at tt, would exceed any
useful hysteresis at 1.8 V and fail every cell). Output edges (crossings
of VDD/2): ours exactly 1 at every corner; kit inv_1 19 (tt), 15 (ss), 25
(ff), 13 (0.6 V); kit buf_1 19, 17, 25, 17; xres_buf_hys 5, 1, 11, 1. At
0.6 V the ramp and ripple are 10^4 times slower (40 ms, 2 kHz): below
threshold the kit inverter's output near its switching point moves at nA
into 10 fF, and at 20 MHz or 20 kHz the ripple was filtered away (1 and 3
edges); the controls' check (at least 3 edges) would fail such a bench.

**The kit's Schmitt cells.** The installed hd library has none: its LEF,
Liberty, SPICE and CDL (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/{lef,
lib,spice,cdl}`) hold no match for "schmitt" or "hyst" (counted by every
run of the bench, 0; the datasheets say so). The one Schmitt input
structure in the installed kit is `sky130_fd_io__xres_buf_hys` (and its
inverting twin `sky130_fd_io__xres_inv_hys`) in
`libs.ref/sky130_fd_io/spice/sky130_fd_io.spice`, the XRES pad's
hysteresis buffer: six g5v0d10v5 (5 V thick-oxide) devices, L 1 um,
whose feedback devices, gated by the buffered output, bypass the outer
device of each stack to the same rail, then an inverter. On our bench at
the corners' supplies it gives 35 to 40 mV of hysteresis (VT+ 0.868,
VT- 0.833 V at tt 1.8 V; 5 mV steps for this cell), and about 0.1 V in its own
3.3 V domain (VT+ 1.657, VT- 1.553 V, 0.105 V): not a cell for a 1.8 V row, and its ripple test shows it.

**Against inv_1 and buf_1** (extracted like ours, same benches):
- leakage per state, tt 25 C 1.8 V (pA, ours / kit extracted):
  schmittinv_1 A=0 2.43 / 0.116, A=1 3.22 / 1.51 (mean 2.83 / 0.81,
  3.5x); schmittbuf_1 A=0 3.80 / 1.53, A=1 2.55 / 1.53 (2.1x). ss 100 C
  1.6 V: schmittinv_1 10.7 / 4.10 and 8.62 / 2.39 (3.0x), schmittbuf_1
  8.89 / 4.26 and 10.6 / 4.26 (2.3x). The feedback device that holds a
  stack's middle node at its rail's side leaves the off device below it
  the whole supply across (no stack effect), and the feedback device of
  the other row leaks as well: a Schmitt trigger costs two to three
  times an inverter's standby current. The leakage targets (0.5x the kit
  cell) are missed and listed in `reports/unmet.md`, as is the width.
- delay at 10 fF, tt (ps, input rise / fall): schmittinv_1 99 / 201
  against kit inv_1 68 / 127; schmittbuf_1 236 / 395 against buf_1
  169 / 140 (the snap waits for the stage to overcome its feedback).
- DC lowest supply (tt, 25 mV steps): schmittinv_1 125 mV (kit inv_1
  150), schmittbuf_1 150 mV (kit buf_1 125).
- Liberty at the five corners, Verilog with specify, CDL, LEF like every
  cell; the datasheets (`make datasheets`) add the hysteresis table and
  the noisy-input edges per corner.

**Block.** `flow/ils_vote` now also cleans two sensor flags: `u_sbuf`
(schmittbuf_1 on v[4] -> v4_st) and `u_sinv` (schmittinv_1 on v[0] ->
v0_st_n). It signs off as before: Magic drc(full) 0 errors, KLayout 0
items, LVS match uniquely against the schematic netlists and against the
CDL (19 ils_hd cell types), OpenSTA slack 0.234 ns (tt, routed SPEF),
Icarus 32 vectors 0 errors, 21 of 21 hand-written instances (u_wake
sized to inv_2 as intended).

**CI.** `taskset -c 0,1 bash .ci/run` with the two cells (cores 0 and 1,
2026-12-17): 2366 s, 245 passed, 0 failed (the previous runs: 1889 s and
2556 s, 232 passed, on the same machine at other loads). What this adds:
the two cells' build (schmittinv_1 143 CPU s, schmittbuf_1 7), their
DRC, LVS, array, Liberty and views like every cell, the four hysteresis
corners (184 to 273 s each, run at once with the tt, ss and lowest-supply
simulations: that stage took 639 s, 513 s in the 1889 s run), fault 14
(135 s) and the block's two instances. `reports/unmet.md` gains 12 rows:
the leakage targets (8: 2.0x to 3.5x the kit cell at tt where 0.5x is
asked, 2.3x to 3.0x extracted at ss where 1.0x is), the width (2: 9 sites
against 3), and `synth_cell` for both (not measured: `make bench` has not
run on them; schmittinv_1's 143 CPU s would miss its 60 s). Target
`schmitt_hysteresis` is met by both (smallest 0.176 VDD, schmittinv_1 at
ss).

**Generator** (`src/place.tcl`, `src/route.tcl`): a rail slot in the other
row, in general (unit test `tests/unit/test_rails.tcl`: an nfet pull-up
from VPWR and a pfet pull-down to VGND, each routed greedily and by
negotiation to its rail on li1, no clash, no met1, no jumper; it fails
without the change, which refused such a cell). The whole library built
before and after the change: all 29 earlier cells' GDS byte-identical
(`cmp`), so their LEF, Liberty and reports are unchanged (the `lib/`
regeneration only adds the two cells).

## Status (runs that depend only on their inputs: limits by count)
- **The search's budget is a count** (To build one cell; How it works,
  The budget): `--budget N` is N tries (a placement laid out, a greedy
  routing try or a negotiation round), default 20000; CPU seconds
  (`cpu_ms`) are only a reported figure of `make bench` now. Every library
  cell meets the default with a margin (`make bench` on cores 2 and 3,
  2026-12-17, `reports/bench.md`): the most is schmittinv_1's 8127 tries
  (272 laying out candidates, 7855 routing passes), 2.46 times within the
  default (a margin of 11873); then csth3_1 3869, inv_4 1441, buf_4 1055,
  every other cell at most 890 (maj3_1 286, fa_1 262). Of the scaling
  series, built with `BENCH_BUDGET` 20000, all 50 route, inv_chain_7
  spending the most (5387). Tries measure work, not time: a small cell
  lays out many placements cheaply (inv_4: 1440 of its 1441 in 3 s), a
  large one routes few at great cost (fa_1: 262 in 45 s).
- **Only the stopping rule changed**: the whole library built from clean
  before and after, every cell's GDS byte-identical (`cmp`, 32 of 32),
  and again in `make bench`'s library make. The library GDS
  (`checks/library_gds.sh`) now has fixed dates like each cell's, so two
  builds of it are byte-identical too (before, Magic stamped the time of
  writing into each of its structures).
- **Synthesis time is judged as ratios** to inv_1's time in the same run
  on the same core (Figures not yet met and releases): maj3_1 3.34x
  (at most 42x), the library make on 2 cores 548x (at most 857x; 368 s
  wall on a machine at load 10, which the seconds bound of 300 s would
  have counted as a miss), every scaling cell within 342x (atleast_2of4
  155x). schmittinv_1 at 343x (235 s wall) stays a row of `synth_cell`
  (at most 171x), as its 127 s stood against 60 s before.
- **Checked**: every unit test (`tests/unit/test_budget.tcl` new: maj3_1
  needs 286 tries, 273 of them placements; given 286 it routes exactly as
  with no limit, given 285, 274, 273, 272, 7 or 1 it spends exactly that
  many and fails in the route or place stage), the bad-input cases
  over_budget (place stage), over_budget_route, bad_budget (`soon`, `2.5`,
  `0`) by hand, and `tests/checks/20_determinism.sh` (ha_1 162 tries,
  maj3_1 286, th3of4_1 128, each built twice, byte-identical). No other
  limit in a check or flow is in seconds: ABC's `&deepsyn` runs with a
  fixed seed and no timeout, the order search has a step cap
  (`euler_step_cap`), the router's retries use a fixed-seed shuffle; the
  times the checks print are figures. The CI's own 60 minutes (target
  `ci_time`) remains a wall-clock figure of `.ci/run`.

