# The Liberty against an independent bench

Run: commit 4525b60, 2026-12-17 (UTC), `make test` (tests/checks/85_libcheck.sh; this page written by hand from that run's result files).

Written from the run of `tests/checks/85_libcheck.sh` (`make test`) on the
committed `lib/ils_hd__CORNER.lib`; the bench is `scripts/libcheck/bench.tcl`
(its header states the method and every limit), its result files
`BUILD/libcheck/CORNER.tsv`, and its misses are rows of `reports/unmet.md`
(target `liberty_vs_bench`, one row per cell, corner and entry type).

## What it is

- Written apart from the characteriser (`scripts/liberty`), sharing no code:
  its own Liberty reader (`scripts/libcheck/libread.tcl`), its own reading of
  the declared functions (`cells/cells.tcl`), its own cut of the kit's models
  (the two devices' size bins used by the netlists), its own decks and its
  own measurements (ngspice `meas` and `print`, parsed and checked).
- Netlists: `BUILD/rc/CELL.spice` with every resistor shorted, as the
  Liberty is characterised (reports/characterisation.md: the models carry
  their own source and drain resistance). With the extraction's R kept,
  every rise is 10 to 20 % slower than the Liberty; that is the
  characteriser's documented choice, not judged here.
- One ngspice session per corner; each circuit holds one instance of a cell
  and the side inputs are set with `alter` (ngspice copies the model bins
  for every device of every instance: loading is the cost).
- Points: per output one arc (the most sensitising side states), every
  sensitising side state, at the smallest, a middle and the largest table
  point, and at (largest slew, max_capacitance). The `when`-less group is
  judged against the worst state: the worst state governs.

## Limits (ratio = Liberty / bench)

| entry | limit | catches |
|---|---|---|
| cell_rise, cell_fall, rise/fall_transition | 0.80 to 1.25 | x2 (2.0 or 0.5); a swapped edge or min for max where they differ by more than 25 % |
| rise_power, fall_power | abs(lib - bench) <= 0.30 x max(abs(bench), 2 fJ x (VDD/1.8)^2) | x2; a swap (sign change) |
| leakage_power per `when` state, cell_leakage_power, reports/leakage.csv per state (tt, ss) | 0.80 to 1.25 (both under 2 fA: not judged) | x2 |
| capacitance, rise_/fall_capacitance | 0.80 to 1.25, worst over the states measured | x2 |
| timing_sense | equal to the DC sweep's over every sensitising state | a flipped sense |
| function | equal at every input state (DC operating point), Liberty and declared | a wrong function |
| max_capacitance | worst transition at (largest slew, max_capacitance) over max_transition: 0.80 to 1.10 (at most 1.10 where it is the largest load) | x2, min for max |
| max_transition | equal to the largest slew of the index (0.999 to 1.001) | min for max |

## Found on the committed Liberty (this run)

| corner | entries checked | misses | cells skipped (absent in the header) |
|---|---|---|---|
| tt_025C_1v80 | 2300 | 34 | 1 (csth3_1) |
| ss_100C_1v60 | 2300 | 23 | 1 (csth3_1) |
| ff_n40C_1v95 | 2006 | 39 | 1 (csth3_1) |
| tt_025C_0v60 | 2066 | 30 | 0 |
| ss_n40C_0v60 | 1496 | 120 | 7 (maji3_1, maj3lp_1, maji3lp_1, tw211lp_1, fa_1, th3of4lp_1, maj5lp_1) |

- The nominal corners and tt 0.6 V: every miss is a timing, transition or
  internal-power figure of a `when`-less group characterised in one side
  state, where another state is slower (the Liberty's first of N states):
  tt cell_fall tw22111_1 B->X 0.42 (0.256 vs 0.615 ns), maj5_1 C->X 0.49,
  tw2111_1 A->X 0.60, th2of4_1 B->X 0.61 (0.416 vs 0.682 ns), tw211_1,
  tw211_2, tw211lp_1 A->X (B=1 C=0) 0.65 to 0.69, maj5lp_1 0.66; their
  fall_transition 0.58 to 0.78. One leakage state of the report: maji3_1
  A=B=C=0 at tt, 0.78 (10.8 vs 13.9 fA, near the resolution).
- Pin capacitance, leakage per state, function, timing_sense and
  max_transition are within the limits at every corner; max_capacitance too
  but csth3_1 at ss_n40C_0v60 (1.21).
- ss_n40C_0v60: 120 misses, most of them fall_transition (Liberty 1.3 to
  3.3x the bench at the largest point) and internal power, also in cells of
  one state (buf_1 A->X fall_transition at the largest point: Liberty
  124 us, bench 58.9 us): the bench and the characteriser disagree there
  beyond the side states. The bench's figure holds with a ten times finer
  time step (57.4 us, buf_1 and inv_1 every entry within 3 %); the
  characteriser's at this corner is not re-examined yet (a row each until
  it is).

## Planted copies (tests/libcheck/planted.tcl, on copies of the tt Liberty)

x2 (inv_1 cell_fall), swap (inv_1 rise and fall tables, delay, transition
and power), sense (inv_1 timing_sense) and state (fa_1 B->SUM cell_fall: the
least side state's values in place of the worst): each rejected (new misses
of the planted cell and entry). A copy not rejected would be a row of the
list (`planted`).

## Figures of the reports, simulated a second time

The same bench (`bench.tcl figures-sim`, one ngspice session per model, and
`figures-judge`; `scripts/libcheck/figures.tcl`, written apart from the
benches that wrote the reports) reads each report's table, simulates the
same cell or adder at the same corner with its own decks and measurements,
and writes `BUILD/libcheck/reports.tsv` (ratio report / bench, the report's
line named); a row outside its limit is a row of `reports/unmet.md`
(target `reports_vs_bench`). Every state's analysis starts from the
circuit as parsed (ngspice `reset`), never from the last state's solution.

| figure (report) | what the bench simulates | limit | rows | report / bench |
|---|---|---|---|---|
| lowest supply (reports/sim.md, "DC lowest supply") | tt 25 C, supply and inputs at 1 on one node, 1.80 V down to 25 mV in 25 mV steps, a DC sweep per input state, every output within 10 % of its rail | equal (the same 25 mV step) | 31 cells | equal at all 31 (25 to 225 mV) |
| VT+, VT-, VT+ - VT-, (VT+ - VT-) / VDD (reports/hysteresis.md) | the input swept up, then down, in 1 mV steps; crossings of VDD/2 (ngspice `meas`) | 0.95 to 1.05 | 2 cells x 4 corners x 4 | 0.9922 to 1.0043 |
| least (VT+ - VT-) / VDD over the corners | the same rows | 0.95 to 1.05 | 2 cells | schmittinv_1 0.9949 (ss 100 C), schmittbuf_1 0.9922 (tt 0.60 V) |
| csth3_1 static current per state and mean (reports/csth_ils_hd__csth3_1.md) | an operating point per state at the section's corner, VDD and VGG; what VPWR and VPB deliver | 0.80 to 1.25 | 24 states, 3 means | 0.9988 to 1.0043 |
| the adders' longest-carry delay to S7 and to COUT (reports/adders.md, tt 1.8 V and ss 1.6 V) | our ripple-carry and lookahead adders (devices and C, every output loaded by the kit's inv_1), a transient from the state before the longest carry, 20 ps step at most | 0.90 to 1.11 | 2 adders x 2 corners x 2 | 0.9985 to 1.0016 (rca S7 3.156 ns against 3.16 at tt) |
| the adders' lowest supply with right static levels (reports/adders.md) | every distinct state of the report's sequence, a DC sweep from the corner's VDD down in 25 mV steps | equal | 2 adders x 2 corners | equal at all 4 (150 mV at tt, 275 mV at ss) |

Per cell: the lowest supply of every cell equal to the report's; the
Schmitt cells' thresholds within 1 mV of the report's at every corner
(the bench's VT+ and VT- fall midway between two 1 mV points, where the
stage snaps); csth3_1 within 0.5 % at every state of the three operating
points.

Found on the way: fa_1's SUM at 150 mV in state A=1 B=0 CIN=0 depends on
the solution the DC sweep starts from. From the circuit as parsed it is
0.1390 V (over 90 % of 150 mV: the step passes, as the report states); run
right after a sweep in state A=0 B=1 CIN=0 it is 0.1336 V (the step fails,
and the lowest supply would read 175 mV). The difference starts at the node
between two series pfets that are both off in that state (a_1382_413 of the
extraction), which the sweep's first point, at 1.80 V, leaves at 1.77 V or
0.92 V by where Newton starts. Hence the bench's `reset` before every
state; the report's figure holds from that start.

## Planted copies of the reports (tests/libcheck/planted_figures.tcl)

Each a copy of the committed report with one patch, its first line saying
it is a deliberate test bug, judged against this run's measurements; each
must be rejected (new misses of the planted cell and figure): lowest supply
x2 and one step lower (inv_1, 150 to 300 and to 125 mV); hysteresis x2
(schmittinv_1 at tt 1.8 V) and the largest corner's figures in the least's
place (schmittinv_1: tt 0.6 V's in ss 100 C's row); csth3_1's mean static
current x2 and the smallest state's current in the largest's place (tt
0.625 V); the ripple-carry adder's S7 delay x2 and its COUT delay in S7's
place (tt 1.8 V), its lowest supply with right static levels x2 and one step
lower. All 10 rejected. The reports removed or one line garbled fail the
bench with one line (`libcheck_bad_input`, 15 cases in all).

## Figures of the reports with no second simulation here

- The adders' lowest passing supply as a transient figure (the headline of
  reports/adders.md: every vector of its sequence passing a transient at
  that supply): only its static part is simulated again. A transient
  window there is 530 ms at tt; the ripple-carry adder's longest carry over
  one window took 3.4 CPU seconds in a deck like the bench's (1 ms step),
  so the sequence's 12 windows for both adders, at the supply and the step
  below, at two corners, come to about 300 CPU seconds.
- The adders' delays below the nominal supply (0.6 V, at the lowest
  supply), their energy per addition, standby leakage and worst vector.
- The reports' references: the kit cells' lowest supply, the kit
  controls' and the I/O cell's hysteresis, the kit adders.
- The Schmitt cells' noisy-input edges; csth3_1's output and summing-line
  levels and its unit current.
- The datasheets (reports/datasheets), which repeat these figures from the
  same result files as the reports.

## Cost

The Liberty part (5 corners, planted copies, bad inputs): 200 s on 2 cores
(`taskset -c 5,6`), 340 CPU seconds. The reports' figures add about 80 CPU
seconds (the tt session 47, of which the adders 28; ss 31, of which the
adders 30; ff 1; the judge, the planted copies of the reports and their
bad-input cases 2), measured one session at a time on one core while the
machine's load average was about 7. The whole check with them: 360 s on 2
cores (`taskset -c 6,7`), 627 CPU seconds, with the machine's load average
about 8 (the same Liberty part ran in 340 CPU seconds on a quieter one).
