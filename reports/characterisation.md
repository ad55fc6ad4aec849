# Characterisation

Written by `scripts/liberty/validate.tcl` (run by `tests/checks/40_views.sh`).

## Validation against the kit

The kit's `inv_1`, `maj3_1`, `fa_1` characterised at tt_025C_1v80 by `scripts/liberty/characterise.tcl` exactly as our cells (same decks, models `libs.tech/combined` cut to the FETs used, thresholds 20/50/80 %, the kit's 7x7 index), from two netlists: **extracted** = our extraction flow (R+C, checks/extract_rc.sh) on the kit's layout (`libs.ref/sky130_fd_sc_hd/mag`), as our cells are; **schematic** = the kit's SPICE (`libs.ref/sky130_fd_sc_hd/spice`, no parasitics).  Each table entry is compared with `sky130_fd_sc_hd__tt_025C_1v80.lib`: error = (ours - kit) / max(|kit|, 5 ps); mean |error|, max |error| and mean signed error (bias) over the 49 entries.

### Extracted kit layout (54.8 s)

| cell | arc | table | mean abs % | max abs % | bias % | worst entry |
|---|---|---|---|---|---|---|
| inv_1 | A->Y | cell_rise | 36.1 | 70.8 | +36.1 | slew 1.5, load 0.0005: 0.3132 vs 0.1833 ns |
| inv_1 | A->Y | cell_fall | 8.5 | 118.8 | -2.4 | slew 1.5, load 0.0005: -0.0060 vs 0.0317 ns |
| inv_1 | A->Y | rise_transition | 34.0 | 73.2 | +34.0 | slew 0.01, load 0.0005: 0.0252 vs 0.0145 ns |
| inv_1 | A->Y | fall_transition | 8.7 | 32.3 | +8.7 | slew 0.01, load 0.0005: 0.0103 vs 0.0078 ns |
| maj3_1 | A->X | cell_rise | 8.6 | 18.4 | +8.6 | slew 0.01, load 0.15565: 1.3778 vs 1.1641 ns |
| maj3_1 | A->X | cell_fall | 3.1 | 7.0 | +0.2 | slew 0.0230506, load 0.15565: 0.9681 vs 0.9051 ns |
| maj3_1 | A->X | rise_transition | 20.1 | 22.3 | +20.1 | slew 0.122474, load 0.0005: 0.0370 vs 0.0302 ns |
| maj3_1 | A->X | fall_transition | 13.5 | 18.1 | +13.5 | slew 0.0230506, load 0.00882184: 0.1093 vs 0.0925 ns |
| maj3_1 | B->X | cell_rise | 9.8 | 18.3 | +9.8 | slew 0.0230506, load 0.15565: 1.3756 vs 1.1628 ns |
| maj3_1 | B->X | cell_fall | 1.8 | 5.5 | +1.7 | slew 0.122474, load 0.15565: 0.9922 vs 0.9406 ns |
| maj3_1 | B->X | rise_transition | 24.5 | 32.3 | +24.5 | slew 0.01, load 0.0005: 0.0415 vs 0.0314 ns |
| maj3_1 | B->X | fall_transition | 7.9 | 10.4 | +7.9 | slew 0.122474, load 0.0005: 0.0533 vs 0.0483 ns |
| maj3_1 | C->X | cell_rise | 8.8 | 17.9 | +1.0 | slew 1.5, load 0.0005: 0.2778 vs 0.3383 ns |
| maj3_1 | C->X | cell_fall | 7.4 | 8.4 | +7.4 | slew 0.122474, load 0.15565: 1.0221 vs 0.9428 ns |
| maj3_1 | C->X | rise_transition | 25.7 | 37.5 | +25.7 | slew 0.01, load 0.0005: 0.0415 vs 0.0302 ns |
| maj3_1 | C->X | fall_transition | 10.7 | 15.9 | +10.7 | slew 0.01, load 0.0005: 0.0552 vs 0.0476 ns |
| fa_1 | A->COUT | cell_rise | 13.3 | 25.4 | +13.3 | slew 0.01, load 0.156565: 1.4735 vs 1.1746 ns |
| fa_1 | A->COUT | cell_fall | 2.3 | 5.6 | +2.0 | slew 0.122474, load 0.156565: 1.0978 vs 1.0397 ns |
| fa_1 | A->COUT | rise_transition | 28.3 | 33.3 | +28.3 | slew 0.01, load 0.0005: 0.0385 vs 0.0289 ns |
| fa_1 | A->COUT | fall_transition | 11.4 | 18.3 | +11.4 | slew 0.01, load 0.0005: 0.0605 vs 0.0512 ns |
| fa_1 | B->COUT | cell_rise | 14.1 | 26.1 | +14.1 | slew 0.01, load 0.156565: 1.4810 vs 1.1748 ns |
| fa_1 | B->COUT | cell_fall | 7.6 | 9.1 | +7.6 | slew 0.0230506, load 0.0005: 0.3746 vs 0.3433 ns |
| fa_1 | B->COUT | rise_transition | 27.3 | 31.4 | +27.3 | slew 0.0531329, load 0.0005: 0.0419 vs 0.0319 ns |
| fa_1 | B->COUT | fall_transition | 11.3 | 18.2 | +11.3 | slew 0.282311, load 0.0005: 0.0603 vs 0.0510 ns |
| fa_1 | CIN->COUT | cell_rise | 16.9 | 25.9 | +16.9 | slew 0.01, load 0.156565: 1.4740 vs 1.1706 ns |
| fa_1 | CIN->COUT | cell_fall | 5.5 | 7.2 | +5.5 | slew 0.0531329, load 0.156565: 1.0366 vs 0.9668 ns |
| fa_1 | CIN->COUT | rise_transition | 26.1 | 29.6 | +26.1 | slew 0.122474, load 0.0230561: 0.3049 vs 0.2352 ns |
| fa_1 | CIN->COUT | fall_transition | 10.9 | 17.4 | +10.9 | slew 0.0230506, load 0.0005: 0.0577 vs 0.0492 ns |
| fa_1 | A->SUM | cell_rise | 10.6 | 20.9 | +10.6 | slew 0.122474, load 0.156565: 1.9064 vs 1.5774 ns |
| fa_1 | A->SUM | cell_fall | 3.9 | 6.5 | +3.9 | slew 0.122474, load 0.156565: 1.1714 vs 1.0996 ns |
| fa_1 | A->SUM | rise_transition | 26.0 | 29.8 | +26.0 | slew 0.01, load 0.0230561: 0.3059 vs 0.2357 ns |
| fa_1 | A->SUM | fall_transition | 13.0 | 21.7 | +13.0 | slew 0.0531329, load 0.0005: 0.0697 vs 0.0573 ns |
| fa_1 | B->SUM | cell_rise | 15.3 | 23.5 | +15.3 | slew 0.01, load 0.156565: 1.8706 vs 1.5149 ns |
| fa_1 | B->SUM | cell_fall | 4.6 | 6.7 | +4.6 | slew 0.01, load 0.156565: 1.1180 vs 1.0476 ns |
| fa_1 | B->SUM | rise_transition | 25.8 | 29.7 | +25.8 | slew 0.01, load 0.0230561: 0.3060 vs 0.2359 ns |
| fa_1 | B->SUM | fall_transition | 12.4 | 20.4 | +12.4 | slew 0.01, load 0.0005: 0.0696 vs 0.0578 ns |
| fa_1 | CIN->SUM | cell_rise | 13.4 | 22.7 | +13.4 | slew 0.0531329, load 0.156565: 1.8420 vs 1.5013 ns |
| fa_1 | CIN->SUM | cell_fall | 7.2 | 8.8 | +7.2 | slew 0.0531329, load 0.0600815: 0.7675 vs 0.7055 ns |
| fa_1 | CIN->SUM | rise_transition | 26.7 | 29.6 | +26.7 | slew 0.650743, load 0.0230561: 0.3089 vs 0.2383 ns |
| fa_1 | CIN->SUM | fall_transition | 12.8 | 22.0 | +12.8 | slew 0.282311, load 0.0005: 0.0699 vs 0.0573 ns |

Delay (cell_rise, cell_fall): mean |error| 9.9 %, max 118.8 %. Input capacitance, ours vs kit: inv_1 A 0.00261 vs 0.00230 pF (+13 %); maj3_1 A 0.00328 vs 0.00275 pF (+20 %); maj3_1 B 0.00318 vs 0.00254 pF (+25 %); maj3_1 C 0.00398 vs 0.00305 pF (+30 %); fa_1 A 0.00863 vs 0.00673 pF (+28 %); fa_1 B 0.00833 vs 0.00603 pF (+38 %); fa_1 CIN 0.00615 vs 0.00452 pF (+36 %). Internal energy (rise_power + fall_power over the grid), ours vs kit: inv_1 A->Y +25 %; maj3_1 A->X +1 %; maj3_1 B->X +7 %; maj3_1 C->X -3 %; fa_1 A->COUT +107 %; fa_1 B->COUT +113 %; fa_1 CIN->COUT +108 %; fa_1 A->SUM +121 %; fa_1 B->SUM +122 %; fa_1 CIN->SUM +110 %. Cell leakage (mean over the input states), ours vs kit: inv_1 0.00146 vs 0.00533 nW; maj3_1 0.00612 vs 0.00209 nW; fa_1 0.00870 vs 0.00730 nW (ours agrees with the shared notes' bench, 0.82 pA for inv_1 = 0.0015 nW).

Delay entries over 20 %: 108 of 980 (by cell and table: inv_1 cell_rise 49, inv_1 cell_fall 3, fa_1 cell_rise 56; 5 where the kit's delay is under a tenth of the input's full ramp, slew/0.6); the five worst: inv_1 A->Y cell_fall at slew 1.5 ns, load 0.0005 pF: -0.0060 vs 0.0317 ns (|error| 119 %); inv_1 A->Y cell_rise at slew 1.5 ns, load 0.0005 pF: 0.3132 vs 0.1833 ns (|error| 71 %); inv_1 A->Y cell_rise at slew 1.5 ns, load 0.00133517 pF: 0.3503 vs 0.2166 ns (|error| 62 %); inv_1 A->Y cell_fall at slew 1.5 ns, load 0.00133517 pF: 0.0232 vs 0.0591 ns (|error| 61 %); inv_1 A->Y cell_rise at slew 0.650743 ns, load 0.0005 pF: 0.1875 vs 0.1184 ns (|error| 58 %).

### Kit schematic netlist (38.4 s)

| cell | arc | table | mean abs % | max abs % | bias % | worst entry |
|---|---|---|---|---|---|---|
| inv_1 | A->Y | cell_rise | 18.5 | 35.2 | +16.8 | slew 1.5, load 0.00133517: 0.2929 vs 0.2166 ns |
| inv_1 | A->Y | cell_fall | 25.8 | 297.1 | -25.8 | slew 1.5, load 0.0005: -0.0626 vs 0.0317 ns |
| inv_1 | A->Y | rise_transition | 16.6 | 30.1 | +9.9 | slew 0.01, load 0.181284: 1.9103 vs 1.4688 ns |
| inv_1 | A->Y | fall_transition | 9.3 | 42.3 | -9.3 | slew 0.01, load 0.0005: 0.0045 vs 0.0078 ns |
| maj3_1 | A->X | cell_rise | 17.2 | 35.0 | -16.1 | slew 0.01, load 0.0005: 0.0741 vs 0.1140 ns |
| maj3_1 | A->X | cell_fall | 24.2 | 37.1 | -24.2 | slew 0.01, load 0.0005: 0.1897 vs 0.3016 ns |
| maj3_1 | A->X | rise_transition | 15.7 | 41.5 | -8.9 | slew 0.01, load 0.0005: 0.0178 vs 0.0304 ns |
| maj3_1 | A->X | fall_transition | 17.2 | 38.7 | -17.2 | slew 0.0230506, load 0.0005: 0.0295 vs 0.0481 ns |
| maj3_1 | B->X | cell_rise | 16.4 | 36.6 | -15.0 | slew 1.5, load 0.0005: 0.1772 vs 0.2793 ns |
| maj3_1 | B->X | cell_fall | 21.6 | 31.8 | -21.6 | slew 0.0230506, load 0.0005: 0.1996 vs 0.2928 ns |
| maj3_1 | B->X | rise_transition | 11.4 | 33.0 | -4.6 | slew 0.0531329, load 0.0005: 0.0210 vs 0.0314 ns |
| maj3_1 | B->X | fall_transition | 21.0 | 40.1 | -21.0 | slew 0.282311, load 0.0005: 0.0291 vs 0.0486 ns |
| maj3_1 | C->X | cell_rise | 22.7 | 49.6 | -21.8 | slew 1.5, load 0.0005: 0.1704 vs 0.3383 ns |
| maj3_1 | C->X | cell_fall | 17.6 | 26.5 | -17.6 | slew 0.01, load 0.0005: 0.2307 vs 0.3138 ns |
| maj3_1 | C->X | rise_transition | 11.0 | 30.4 | -4.1 | slew 0.0531329, load 0.0005: 0.0210 vs 0.0302 ns |
| maj3_1 | C->X | fall_transition | 19.5 | 35.2 | -19.5 | slew 0.0531329, load 0.0005: 0.0312 vs 0.0481 ns |
| fa_1 | A->COUT | cell_rise | 19.1 | 37.4 | -17.9 | slew 0.01, load 0.0005: 0.0772 vs 0.1234 ns |
| fa_1 | A->COUT | cell_fall | 27.3 | 40.3 | -27.3 | slew 0.01, load 0.0005: 0.2206 vs 0.3697 ns |
| fa_1 | A->COUT | rise_transition | 14.1 | 35.9 | -6.3 | slew 0.0531329, load 0.0005: 0.0186 vs 0.0290 ns |
| fa_1 | A->COUT | fall_transition | 20.3 | 35.5 | -20.3 | slew 0.282311, load 0.0005: 0.0336 vs 0.0521 ns |
| fa_1 | B->COUT | cell_rise | 20.0 | 39.9 | -18.9 | slew 1.5, load 0.0005: 0.1912 vs 0.3182 ns |
| fa_1 | B->COUT | cell_fall | 22.5 | 31.7 | -22.5 | slew 0.0230506, load 0.0005: 0.2344 vs 0.3433 ns |
| fa_1 | B->COUT | rise_transition | 14.8 | 37.4 | -7.2 | slew 0.0230506, load 0.0005: 0.0201 vs 0.0322 ns |
| fa_1 | B->COUT | fall_transition | 19.9 | 35.6 | -19.9 | slew 0.01, load 0.0005: 0.0337 vs 0.0523 ns |
| fa_1 | CIN->COUT | cell_rise | 18.1 | 35.9 | -16.9 | slew 0.01, load 0.0005: 0.0723 vs 0.1127 ns |
| fa_1 | CIN->COUT | cell_fall | 22.9 | 33.5 | -22.9 | slew 0.01, load 0.0005: 0.2090 vs 0.3143 ns |
| fa_1 | CIN->COUT | rise_transition | 15.0 | 37.8 | -7.4 | slew 0.0230506, load 0.0005: 0.0204 vs 0.0327 ns |
| fa_1 | CIN->COUT | fall_transition | 19.1 | 34.6 | -19.1 | slew 0.282311, load 0.0005: 0.0327 vs 0.0500 ns |
| fa_1 | A->SUM | cell_rise | 21.0 | 34.8 | -21.0 | slew 0.01, load 0.0005: 0.3227 vs 0.4949 ns |
| fa_1 | A->SUM | cell_fall | 22.8 | 31.4 | -22.8 | slew 0.01, load 0.0005: 0.2921 vs 0.4261 ns |
| fa_1 | A->SUM | rise_transition | 15.3 | 37.1 | -7.9 | slew 0.0531329, load 0.0005: 0.0233 vs 0.0370 ns |
| fa_1 | A->SUM | fall_transition | 18.6 | 30.9 | -18.6 | slew 0.01, load 0.0005: 0.0401 vs 0.0580 ns |
| fa_1 | B->SUM | cell_rise | 16.9 | 28.0 | -16.9 | slew 0.0230506, load 0.0005: 0.3356 vs 0.4661 ns |
| fa_1 | B->SUM | cell_fall | 21.7 | 30.0 | -21.7 | slew 0.01, load 0.0005: 0.2827 vs 0.4037 ns |
| fa_1 | B->SUM | rise_transition | 15.3 | 36.1 | -8.0 | slew 0.122474, load 0.0005: 0.0232 vs 0.0364 ns |
| fa_1 | B->SUM | fall_transition | 18.8 | 31.3 | -18.8 | slew 0.0531329, load 0.0005: 0.0399 vs 0.0580 ns |
| fa_1 | CIN->SUM | cell_rise | 17.2 | 29.4 | -17.2 | slew 0.01, load 0.0005: 0.3124 vs 0.4424 ns |
| fa_1 | CIN->SUM | cell_fall | 19.4 | 26.9 | -19.4 | slew 0.0230506, load 0.0005: 0.2876 vs 0.3935 ns |
| fa_1 | CIN->SUM | rise_transition | 14.8 | 38.9 | -7.4 | slew 0.01, load 0.0005: 0.0197 vs 0.0323 ns |
| fa_1 | CIN->SUM | fall_transition | 18.3 | 30.9 | -18.3 | slew 0.01, load 0.0005: 0.0400 vs 0.0578 ns |

Delay (cell_rise, cell_fall): mean |error| 20.6 %, max 297.1 %. Input capacitance, ours vs kit: inv_1 A 0.00205 vs 0.00230 pF (-11 %); maj3_1 A 0.00197 vs 0.00275 pF (-28 %); maj3_1 B 0.00215 vs 0.00254 pF (-15 %); maj3_1 C 0.00208 vs 0.00305 pF (-32 %); fa_1 A 0.00385 vs 0.00673 pF (-43 %); fa_1 B 0.00360 vs 0.00603 pF (-40 %); fa_1 CIN 0.00254 vs 0.00452 pF (-44 %). Internal energy (rise_power + fall_power over the grid), ours vs kit: inv_1 A->Y -38 %; maj3_1 A->X -35 %; maj3_1 B->X -31 %; maj3_1 C->X -37 %; fa_1 A->COUT +28 %; fa_1 B->COUT +32 %; fa_1 CIN->COUT +30 %; fa_1 A->SUM +47 %; fa_1 B->SUM +44 %; fa_1 CIN->SUM +31 %. Cell leakage (mean over the input states), ours vs kit: inv_1 0.00148 vs 0.00533 nW; maj3_1 0.00623 vs 0.00209 nW; fa_1 0.00891 vs 0.00730 nW (ours agrees with the shared notes' bench, 0.82 pA for inv_1 = 0.0015 nW).

Delay entries over 20 %: 525 of 980 (by cell and table: inv_1 cell_rise 23, inv_1 cell_fall 16, maj3_1 cell_rise 74, maj3_1 cell_fall 81, fa_1 cell_rise 149, fa_1 cell_fall 182; 10 where the kit's delay is under a tenth of the input's full ramp, slew/0.6); the five worst: inv_1 A->Y cell_fall at slew 1.5 ns, load 0.0005 pF: -0.0626 vs 0.0317 ns (|error| 297 %); inv_1 A->Y cell_fall at slew 1.5 ns, load 0.00133517 pF: -0.0230 vs 0.0591 ns (|error| 139 %); inv_1 A->Y cell_fall at slew 0.650743 ns, load 0.0005 pF: 0.0011 vs 0.0467 ns (|error| 98 %); inv_1 A->Y cell_fall at slew 0.650743 ns, load 0.00133517 pF: 0.0266 vs 0.0653 ns (|error| 59 %); inv_1 A->Y cell_fall at slew 1.5 ns, load 0.00356533 pF: 0.0493 vs 0.1189 ns (|error| 59 %).

**Where the worst points come from.** (1) The table corner of the slowest input and the smallest load: there the delay is mostly where the inverter's switching threshold sits on a 2.5 ns input ramp (1.5 ns 20-80 %), so inv_1's cell_fall of -6 ps (ours) against 32 ps (kit) is a 38 ps shift, 1.5 % of the ramp, or a switching threshold 27 mV lower than the kit's; against the 5 ps floor it counts as 119 %. cell_rise at the same point moves the other way (+130 ps), as a weaker pull-up does. (2) A weaker pull-up everywhere: the rise tables of every kit cell come out slower than the kit's (inv_1 cell_rise +36 % and rise_transition +34 % on the extracted layout, +17 % on the schematic; fa_1 rise_transition +26 to +28 %), the fall tables within a few %. The thresholds are the kit's (20/50/80 %, slew_derate 1) and the characteriser's own error against a 1 ps reference is 0.2 % (README). Our input is a linear ramp with the kit's 20-80 % slew; a characteriser that shapes its input (a driver's output) would move the slowest-slew points, but not the rise bias at the fastest slew (inv_1 cell_rise +45 % at 10 ps), which no input shape explains. What differs is the pfet_01v8_hvt drive of the models (see below) and, on the extracted netlists, the R of the extraction (inv_1's rise bias doubles from the schematic to the extracted netlist). Neither is ours to change without making our Liberty disagree with our own simulation of the same layout; these outliers are why the accuracy targets (mean 5 %, worst 20 %) stay rows of reports/unmet.md.

Where the two disagree with the kit, neither the netlist nor the parasitics explain it alone: the kit's Liberty was made with other tools and, very likely, other model files than `libs.tech/combined` (its provenance is not documented; measured once, the kit's inv_1 schematic with `libs.tech/ngspice` models instead is off as much: cell_rise bias +10 %, cell_fall -37 %, against +17 % and -26 % with `libs.tech/combined`); our own accuracy (time step, interpolation) is within 1-2 % of a 1 ps reference, and re-simulation between grid points agrees with the tables (views_interp).

## Characterisation time per cell and corner

ngspice seconds per cell (its transients and leakage states), one ngspice session per corner, the corners in parallel.  Time grows with the arcs (input pins, each with a rise and a fall sweep over the 7x7 grid) and, per arc, with the size of the extracted netlist (devices, R and C): the last column is the first corner's seconds per arc.

| cell | arcs | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | s per arc |
|---|---|---|---|---|---|
| ils_hd__buf_1 | 1 | 0.7 | 0.8 | 0.8 | 0.7 |
| ils_hd__ha_1 | 4 | 16.0 | 16.0 | 14.8 | 4.0 |
| ils_hd__inv_1 | 1 | 0.6 | 0.5 | 0.5 | 0.6 |
| ils_hd__inv_2 | 1 | 0.6 | 0.8 | 0.7 | 0.6 |
| ils_hd__maj3_1 | 3 | 6.0 | 6.2 | 6.1 | 2.0 |
| ils_hd__maj3lp_1 | 3 | 5.7 | 6.5 | 5.7 | 1.9 |
| ils_hd__maji3_1 | 3 | 6.2 | 5.5 | 6.1 | 2.07 |
| ils_hd__maji3lp_1 | 3 | 6.2 | 7.4 | 5.7 | 2.07 |
| ils_hd__tiehi_1 | 0 | 0.1 | 0.1 | 0.1 | - |
| ils_hd__tielo_1 | 0 | 0.0 | 0.1 | 0.1 | - |
| ils_hd__tw211_1 | 3 | 3.6 | 3.5 | 3.6 | 1.2 |
| ils_hd__tw211lp_1 | 3 | 4.7 | 5.5 | 4.6 | 1.57 |

- tt_025C_1v80: build/views/ils_hd__tt_025C_1v80.lib (12 cells, 189 transient points, 60 leakage states; ngspice 51.6 s, total 51.8 s)
- ss_100C_1v60: build/views/ils_hd__ss_100C_1v60.lib (12 cells, 189 transient points, 60 leakage states; ngspice 54.3 s, total 54.6 s)
- ff_n40C_1v95: build/views/ils_hd__ff_n40C_1v95.lib (12 cells, 189 transient points, 60 leakage states; ngspice 50.1 s, total 50.4 s)
