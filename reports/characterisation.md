# Characterisation

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `scripts/liberty/validate.tcl` (run by `tests/checks/40_views.sh`).

## Validation against the kit

The kit's `inv_1`, `maj3_1`, `fa_1` characterised at tt_025C_1v80 by `scripts/liberty/characterise.tcl` exactly as our cells (same decks, models `libs.tech/combined` cut to the FETs used, thresholds 20/50/80 %, the kit's 7x7 index), from two netlists: **extracted** = our extraction flow (R+C, checks/extract_rc.sh, its resistors then shorted by the characteriser as for our cells) on the kit's layout (`libs.ref/sky130_fd_sc_hd/mag`), as our cells are; **schematic** = the kit's SPICE (`libs.ref/sky130_fd_sc_hd/spice`, no parasitics).  Each table entry is compared with `sky130_fd_sc_hd__tt_025C_1v80.lib`: error = (ours - kit) / max(|kit|, 5 ps); mean |error|, max |error| and mean signed error (bias) over the 49 entries.

### Extracted kit layout (28.5 s)

| cell | arc | table | mean abs % | max abs % | bias % | worst entry |
|---|---|---|---|---|---|---|
| inv_1 | A->Y | cell_rise | 30.1 | 68.4 | +30.1 | slew 1.5, load 0.0005: 0.3087 vs 0.1833 ns |
| inv_1 | A->Y | cell_fall | 8.8 | 133.3 | -8.3 | slew 1.5, load 0.0005: -0.0106 vs 0.0317 ns |
| inv_1 | A->Y | rise_transition | 26.7 | 60.2 | +26.7 | slew 0.01, load 0.0005: 0.0233 vs 0.0145 ns |
| inv_1 | A->Y | fall_transition | 4.9 | 19.6 | +2.6 | slew 0.01, load 0.0005: 0.0093 vs 0.0078 ns |
| maj3_1 | A->X | cell_rise | 3.4 | 8.7 | +1.5 | slew 0.01, load 0.15565: 1.2654 vs 1.1641 ns |
| maj3_1 | A->X | cell_fall | 1.3 | 2.4 | +1.1 | slew 0.0531329, load 0.0005: 0.3255 vs 0.3179 ns |
| maj3_1 | A->X | rise_transition | 12.7 | 17.3 | +12.7 | slew 0.122474, load 0.0005: 0.0354 vs 0.0302 ns |
| maj3_1 | A->X | fall_transition | 4.3 | 8.5 | +3.5 | slew 0.282311, load 0.00882184: 0.1002 vs 0.0924 ns |
| maj3_1 | B->X | cell_rise | 4.2 | 9.0 | +4.2 | slew 0.0531329, load 0.15565: 1.2784 vs 1.1724 ns |
| maj3_1 | B->X | cell_fall | 2.8 | 5.2 | -2.8 | slew 0.01, load 0.0005: 0.2765 vs 0.2916 ns |
| maj3_1 | B->X | rise_transition | 13.6 | 19.4 | +13.6 | slew 0.01, load 0.0005: 0.0375 vs 0.0314 ns |
| maj3_1 | B->X | fall_transition | 2.2 | 6.2 | +1.3 | slew 0.650743, load 0.00882184: 0.1076 vs 0.1012 ns |
| maj3_1 | C->X | cell_rise | 4.8 | 8.3 | -0.8 | slew 0.01, load 0.15565: 1.2650 vs 1.1685 ns |
| maj3_1 | C->X | cell_fall | 2.2 | 4.9 | +2.2 | slew 1.5, load 0.0005: 0.8763 vs 0.8351 ns |
| maj3_1 | C->X | rise_transition | 14.5 | 24.0 | +14.5 | slew 0.01, load 0.0005: 0.0374 vs 0.0302 ns |
| maj3_1 | C->X | fall_transition | 5.4 | 12.4 | +4.9 | slew 0.0531329, load 0.00882184: 0.1039 vs 0.0924 ns |
| fa_1 | A->COUT | cell_rise | 3.7 | 9.9 | +3.7 | slew 0.01, load 0.156565: 1.2906 vs 1.1746 ns |
| fa_1 | A->COUT | cell_fall | 2.0 | 5.6 | -2.0 | slew 0.01, load 0.0005: 0.3491 vs 0.3697 ns |
| fa_1 | A->COUT | rise_transition | 12.5 | 18.7 | +12.5 | slew 0.01, load 0.0005: 0.0343 vs 0.0289 ns |
| fa_1 | A->COUT | fall_transition | 3.8 | 9.5 | +2.6 | slew 0.01, load 0.0005: 0.0560 vs 0.0512 ns |
| fa_1 | B->COUT | cell_rise | 7.0 | 12.0 | +7.0 | slew 1.5, load 0.0005: 0.3564 vs 0.3182 ns |
| fa_1 | B->COUT | cell_fall | 3.7 | 5.4 | +3.7 | slew 0.0230506, load 0.0005: 0.3620 vs 0.3433 ns |
| fa_1 | B->COUT | rise_transition | 10.7 | 13.0 | +10.7 | slew 0.0531329, load 0.0005: 0.0360 vs 0.0319 ns |
| fa_1 | B->COUT | fall_transition | 4.2 | 10.1 | +3.5 | slew 0.282311, load 0.0005: 0.0561 vs 0.0510 ns |
| fa_1 | CIN->COUT | cell_rise | 5.2 | 9.7 | +5.2 | slew 0.01, load 0.156565: 1.2838 vs 1.1706 ns |
| fa_1 | CIN->COUT | cell_fall | 1.1 | 1.9 | +1.1 | slew 0.122474, load 0.0005: 0.3571 vs 0.3505 ns |
| fa_1 | CIN->COUT | rise_transition | 9.5 | 11.9 | +9.5 | slew 0.01, load 0.0005: 0.0366 vs 0.0328 ns |
| fa_1 | CIN->COUT | fall_transition | 6.5 | 11.0 | +5.9 | slew 0.122474, load 0.0005: 0.0546 vs 0.0492 ns |
| fa_1 | A->SUM | cell_rise | 3.4 | 8.1 | +3.4 | slew 0.122474, load 0.156565: 1.7049 vs 1.5774 ns |
| fa_1 | A->SUM | cell_fall | 0.6 | 1.4 | +0.4 | slew 0.122474, load 0.0230561: 0.6257 vs 0.6171 ns |
| fa_1 | A->SUM | rise_transition | 10.9 | 14.2 | +10.9 | slew 0.0531329, load 0.0230561: 0.2695 vs 0.2359 ns |
| fa_1 | A->SUM | fall_transition | 3.6 | 9.4 | +2.1 | slew 0.650743, load 0.0005: 0.0625 vs 0.0571 ns |
| fa_1 | B->SUM | cell_rise | 8.1 | 10.3 | +8.1 | slew 0.01, load 0.156565: 1.6703 vs 1.5149 ns |
| fa_1 | B->SUM | cell_fall | 1.6 | 2.6 | +1.6 | slew 0.0531329, load 0.0005: 0.4259 vs 0.4151 ns |
| fa_1 | B->SUM | rise_transition | 11.2 | 14.5 | +11.2 | slew 0.0531329, load 0.0230561: 0.2703 vs 0.2362 ns |
| fa_1 | B->SUM | fall_transition | 3.4 | 7.9 | +1.7 | slew 0.282311, load 0.0005: 0.0623 vs 0.0578 ns |
| fa_1 | CIN->SUM | cell_rise | 6.0 | 9.3 | +6.0 | slew 0.0531329, load 0.156565: 1.6410 vs 1.5013 ns |
| fa_1 | CIN->SUM | cell_fall | 4.1 | 6.2 | +4.1 | slew 0.0531329, load 0.0005: 0.4208 vs 0.3960 ns |
| fa_1 | CIN->SUM | rise_transition | 12.6 | 20.5 | +12.6 | slew 0.282311, load 0.0005: 0.0395 vs 0.0328 ns |
| fa_1 | CIN->SUM | fall_transition | 3.5 | 8.8 | +2.0 | slew 0.0230506, load 0.0005: 0.0625 vs 0.0575 ns |

Delay (cell_rise, cell_fall): mean |error| 5.2 %, max 133.3 %; by cell: inv_1 19.5 % (max 133.3 %), maj3_1 3.1 % (max 9.0 %), fa_1 3.9 % (max 12.0 %). Input capacitance, ours vs kit: inv_1 A 0.00260 vs 0.00230 pF (+13 %); maj3_1 A 0.00328 vs 0.00275 pF (+20 %); maj3_1 B 0.00318 vs 0.00254 pF (+25 %); maj3_1 C 0.00397 vs 0.00305 pF (+30 %); fa_1 A 0.00863 vs 0.00673 pF (+28 %); fa_1 B 0.00833 vs 0.00603 pF (+38 %); fa_1 CIN 0.00614 vs 0.00452 pF (+36 %). Internal energy (rise_power + fall_power over the grid), ours vs kit: inv_1 A->Y +25 %; maj3_1 A->X +1 %; maj3_1 A->X -81 %; maj3_1 A->X +1 %; maj3_1 B->X +8 %; maj3_1 B->X +8 %; maj3_1 B->X -80 %; maj3_1 C->X +0 %; maj3_1 C->X -2 %; maj3_1 C->X -82 %; fa_1 A->COUT +109 %; fa_1 B->COUT +115 %; fa_1 B->COUT +114 %; fa_1 B->COUT -61 %; fa_1 CIN->COUT +111 %; fa_1 CIN->COUT +108 %; fa_1 CIN->COUT -62 %; fa_1 A->SUM +124 %; fa_1 A->SUM +5 %; fa_1 A->SUM -81 %; fa_1 A->SUM +107 %; fa_1 A->SUM -62 %; fa_1 B->SUM +124 %; fa_1 B->SUM +2 %; fa_1 B->SUM -82 %; fa_1 B->SUM +114 %; fa_1 B->SUM -61 %; fa_1 CIN->SUM +113 %; fa_1 CIN->SUM -1 %; fa_1 CIN->SUM -83 %; fa_1 CIN->SUM +110 %; fa_1 CIN->SUM -62 %. Cell leakage (mean over the input states), ours vs kit: inv_1 0.00146 vs 0.00533 nW; maj3_1 0.00612 vs 0.00209 nW; fa_1 0.00873 vs 0.00730 nW (ours agrees with the shared notes' bench, 0.82 pA for inv_1 = 0.0015 nW).

Delay entries over 20 %: 50 of 980 (by cell and table: inv_1 cell_rise 46, inv_1 cell_fall 4; 6 where the kit's delay is under a tenth of the input's full ramp, slew/0.6); the five worst: inv_1 A->Y cell_fall at slew 1.5 ns, load 0.0005 pF: -0.0106 vs 0.0317 ns (|error| 133 %); inv_1 A->Y cell_fall at slew 1.5 ns, load 0.00133517 pF: 0.0181 vs 0.0591 ns (|error| 69 %); inv_1 A->Y cell_rise at slew 1.5 ns, load 0.0005 pF: 0.3087 vs 0.1833 ns (|error| 68 %); inv_1 A->Y cell_rise at slew 1.5 ns, load 0.00133517 pF: 0.3450 vs 0.2166 ns (|error| 59 %); inv_1 A->Y cell_rise at slew 0.650743 ns, load 0.0005 pF: 0.1839 vs 0.1184 ns (|error| 55 %).

### Kit schematic netlist (24.1 s)

| cell | arc | table | mean abs % | max abs % | bias % | worst entry |
|---|---|---|---|---|---|---|
| inv_1 | A->Y | cell_rise | 18.5 | 35.2 | +16.8 | slew 1.5, load 0.00133517: 0.2929 vs 0.2166 ns |
| inv_1 | A->Y | cell_fall | 25.8 | 297.1 | -25.8 | slew 1.5, load 0.0005: -0.0626 vs 0.0317 ns |
| inv_1 | A->Y | rise_transition | 16.6 | 30.1 | +9.9 | slew 0.01, load 0.181284: 1.9103 vs 1.4688 ns |
| inv_1 | A->Y | fall_transition | 9.3 | 42.3 | -9.3 | slew 0.01, load 0.0005: 0.0045 vs 0.0078 ns |
| maj3_1 | A->X | cell_rise | 17.0 | 35.0 | -15.9 | slew 0.01, load 0.0005: 0.0741 vs 0.1140 ns |
| maj3_1 | A->X | cell_fall | 19.2 | 27.6 | -19.2 | slew 0.01, load 0.0005: 0.2184 vs 0.3016 ns |
| maj3_1 | A->X | rise_transition | 12.5 | 35.3 | -5.7 | slew 0.0531329, load 0.0005: 0.0197 vs 0.0304 ns |
| maj3_1 | A->X | fall_transition | 16.3 | 35.6 | -16.3 | slew 0.0230506, load 0.0005: 0.0310 vs 0.0481 ns |
| maj3_1 | B->X | cell_rise | 15.5 | 31.7 | -14.0 | slew 1.5, load 0.0005: 0.1908 vs 0.2793 ns |
| maj3_1 | B->X | cell_fall | 21.6 | 31.8 | -21.6 | slew 0.0230506, load 0.0005: 0.1996 vs 0.2928 ns |
| maj3_1 | B->X | rise_transition | 11.4 | 33.0 | -4.6 | slew 0.0531329, load 0.0005: 0.0210 vs 0.0314 ns |
| maj3_1 | B->X | fall_transition | 17.5 | 39.8 | -17.5 | slew 0.282311, load 0.0005: 0.0292 vs 0.0486 ns |
| maj3_1 | C->X | cell_rise | 18.3 | 36.6 | -17.2 | slew 0.01, load 0.0005: 0.0749 vs 0.1181 ns |
| maj3_1 | C->X | cell_fall | 17.6 | 26.5 | -17.6 | slew 0.01, load 0.0005: 0.2307 vs 0.3138 ns |
| maj3_1 | C->X | rise_transition | 11.0 | 30.4 | -4.1 | slew 0.0531329, load 0.0005: 0.0210 vs 0.0302 ns |
| maj3_1 | C->X | fall_transition | 14.5 | 35.2 | -14.5 | slew 0.0531329, load 0.0005: 0.0312 vs 0.0481 ns |
| fa_1 | A->COUT | cell_rise | 19.0 | 37.4 | -17.9 | slew 0.01, load 0.0005: 0.0772 vs 0.1234 ns |
| fa_1 | A->COUT | cell_fall | 27.3 | 40.3 | -27.3 | slew 0.01, load 0.0005: 0.2206 vs 0.3697 ns |
| fa_1 | A->COUT | rise_transition | 14.1 | 35.7 | -6.1 | slew 0.0531329, load 0.0005: 0.0186 vs 0.0290 ns |
| fa_1 | A->COUT | fall_transition | 20.2 | 35.5 | -20.2 | slew 0.282311, load 0.0005: 0.0336 vs 0.0521 ns |
| fa_1 | B->COUT | cell_rise | 16.4 | 34.2 | -15.1 | slew 0.01, load 0.0005: 0.0776 vs 0.1180 ns |
| fa_1 | B->COUT | cell_fall | 22.5 | 31.7 | -22.5 | slew 0.0230506, load 0.0005: 0.2344 vs 0.3433 ns |
| fa_1 | B->COUT | rise_transition | 14.7 | 37.4 | -7.1 | slew 0.0230506, load 0.0005: 0.0201 vs 0.0322 ns |
| fa_1 | B->COUT | fall_transition | 18.5 | 35.6 | -18.5 | slew 0.01, load 0.0005: 0.0337 vs 0.0523 ns |
| fa_1 | CIN->COUT | cell_rise | 17.4 | 34.5 | -16.2 | slew 0.01, load 0.0005: 0.0738 vs 0.1127 ns |
| fa_1 | CIN->COUT | cell_fall | 22.9 | 33.5 | -22.9 | slew 0.01, load 0.0005: 0.2090 vs 0.3143 ns |
| fa_1 | CIN->COUT | rise_transition | 15.0 | 37.8 | -7.3 | slew 0.0230506, load 0.0005: 0.0204 vs 0.0327 ns |
| fa_1 | CIN->COUT | fall_transition | 15.8 | 34.4 | -15.8 | slew 0.282311, load 0.0005: 0.0328 vs 0.0500 ns |
| fa_1 | A->SUM | cell_rise | 21.0 | 34.8 | -21.0 | slew 0.01, load 0.0005: 0.3227 vs 0.4949 ns |
| fa_1 | A->SUM | cell_fall | 22.8 | 31.4 | -22.8 | slew 0.01, load 0.0005: 0.2921 vs 0.4261 ns |
| fa_1 | A->SUM | rise_transition | 14.8 | 37.1 | -6.7 | slew 0.0531329, load 0.0005: 0.0233 vs 0.0370 ns |
| fa_1 | A->SUM | fall_transition | 18.6 | 30.9 | -18.6 | slew 0.01, load 0.0005: 0.0401 vs 0.0580 ns |
| fa_1 | B->SUM | cell_rise | 16.9 | 28.0 | -16.9 | slew 0.0230506, load 0.0005: 0.3356 vs 0.4661 ns |
| fa_1 | B->SUM | cell_fall | 21.7 | 30.0 | -21.7 | slew 0.01, load 0.0005: 0.2827 vs 0.4037 ns |
| fa_1 | B->SUM | rise_transition | 14.7 | 36.1 | -6.5 | slew 0.122474, load 0.0005: 0.0232 vs 0.0364 ns |
| fa_1 | B->SUM | fall_transition | 18.8 | 31.3 | -18.8 | slew 0.0531329, load 0.0005: 0.0399 vs 0.0580 ns |
| fa_1 | CIN->SUM | cell_rise | 17.2 | 29.4 | -17.2 | slew 0.01, load 0.0005: 0.3124 vs 0.4424 ns |
| fa_1 | CIN->SUM | cell_fall | 19.4 | 26.9 | -19.4 | slew 0.0230506, load 0.0005: 0.2876 vs 0.3935 ns |
| fa_1 | CIN->SUM | rise_transition | 13.7 | 34.2 | -5.6 | slew 0.01, load 0.0005: 0.0213 vs 0.0323 ns |
| fa_1 | CIN->SUM | fall_transition | 18.3 | 30.9 | -18.3 | slew 0.01, load 0.0005: 0.0400 vs 0.0578 ns |

Delay (cell_rise, cell_fall): mean |error| 19.9 %, max 297.1 %; by cell: inv_1 22.1 % (max 297.1 %), maj3_1 18.2 % (max 36.6 %), fa_1 20.4 % (max 40.3 %). Input capacitance, ours vs kit: inv_1 A 0.00205 vs 0.00230 pF (-11 %); maj3_1 A 0.00197 vs 0.00275 pF (-28 %); maj3_1 B 0.00215 vs 0.00254 pF (-15 %); maj3_1 C 0.00208 vs 0.00305 pF (-32 %); fa_1 A 0.00385 vs 0.00673 pF (-43 %); fa_1 B 0.00360 vs 0.00603 pF (-40 %); fa_1 CIN 0.00254 vs 0.00452 pF (-44 %). Internal energy (rise_power + fall_power over the grid), ours vs kit: inv_1 A->Y -38 %; maj3_1 A->X -34 %; maj3_1 A->X -88 %; maj3_1 A->X -34 %; maj3_1 B->X -31 %; maj3_1 B->X -31 %; maj3_1 B->X -87 %; maj3_1 C->X -34 %; maj3_1 C->X -37 %; maj3_1 C->X -88 %; fa_1 A->COUT +28 %; fa_1 B->COUT +33 %; fa_1 B->COUT +32 %; fa_1 B->COUT -76 %; fa_1 CIN->COUT +32 %; fa_1 CIN->COUT +30 %; fa_1 CIN->COUT -76 %; fa_1 A->SUM +50 %; fa_1 A->SUM -32 %; fa_1 A->SUM -87 %; fa_1 A->SUM +27 %; fa_1 A->SUM -77 %; fa_1 B->SUM +44 %; fa_1 B->SUM -35 %; fa_1 B->SUM -88 %; fa_1 B->SUM +32 %; fa_1 B->SUM -76 %; fa_1 CIN->SUM +33 %; fa_1 CIN->SUM -38 %; fa_1 CIN->SUM -89 %; fa_1 CIN->SUM +31 %; fa_1 CIN->SUM -76 %. Cell leakage (mean over the input states), ours vs kit: inv_1 0.00148 vs 0.00533 nW; maj3_1 0.00623 vs 0.00209 nW; fa_1 0.00891 vs 0.00730 nW (ours agrees with the shared notes' bench, 0.82 pA for inv_1 = 0.0015 nW).

Delay entries over 20 %: 499 of 980 (by cell and table: inv_1 cell_rise 23, inv_1 cell_fall 16, maj3_1 cell_rise 68, maj3_1 cell_fall 67, fa_1 cell_rise 143, fa_1 cell_fall 182; 10 where the kit's delay is under a tenth of the input's full ramp, slew/0.6); the five worst: inv_1 A->Y cell_fall at slew 1.5 ns, load 0.0005 pF: -0.0626 vs 0.0317 ns (|error| 297 %); inv_1 A->Y cell_fall at slew 1.5 ns, load 0.00133517 pF: -0.0230 vs 0.0591 ns (|error| 139 %); inv_1 A->Y cell_fall at slew 0.650743 ns, load 0.0005 pF: 0.0011 vs 0.0467 ns (|error| 98 %); inv_1 A->Y cell_fall at slew 0.650743 ns, load 0.00133517 pF: 0.0266 vs 0.0653 ns (|error| 59 %); inv_1 A->Y cell_fall at slew 1.5 ns, load 0.00356533 pF: 0.0493 vs 0.1189 ns (|error| 59 %).

How the characteriser works, what was found and fixed on the way, and the low-supply corners' method, with the runs that measured them: docs/guide.md, "The characteriser: method notes and the measurements behind them".

## Cells a corner leaves out

Declared in scripts/liberty/sim.tcl `::sim_unusable` (each still characterised on every run and left out of that corner's Liberty only when it fails for the declared reason, named in the Liberty's header; rows liberty_lv_cells_* and liberty_nominal_cells_* of reports/unmet.md):

- tt_025C_1v80: `ils_hd__csth3_1`: does not start at its rail: X low at 0.610 V, a reduced swing (VGG 1.25 V; reports/csth_ils_hd__csth3_1.md)
- ss_100C_1v60: `ils_hd__csth3_1`: does not start at its rail: X low at 1.305 V (the unit-match VGG 1.3275 V)
- ff_n40C_1v95: `ils_hd__csth3_1`: does not start at its rail: X low at 0.994 V (the unit-match VGG 1.4195 V)
- tt_025C_0v60: none
- ss_n40C_0v60: `ils_hd__fa_1`: does not settle: SUM high at 0.587 V
- ss_n40C_0v60: `ils_hd__maji3_1`: does not settle: Y high at 0.580 V
- ss_n40C_0v60: `ils_hd__maj3lp_1`: does not settle within 191 s (first estimate)
- ss_n40C_0v60: `ils_hd__maji3lp_1`: does not settle within 138 s (first estimate)
- ss_n40C_0v60: `ils_hd__tw211lp_1`: does not settle within 168 s (first estimate)
- ss_n40C_0v60: `ils_hd__th3of4lp_1`: does not settle within 191 s (first estimate)
- ss_n40C_0v60: `ils_hd__maj5lp_1`: does not settle (pfets L 0.22 since its sweep, as tw211lp_1)
- ss_n40C_0v60: `ils_hd__invlp_1`: does not settle within 168 s (first estimate, A->Y at the smallest load); at DC Y is at its rail in both states
- ss_n40C_0v60: `ils_hd__buflp_1`: does not settle within 168 s (first estimate, A->X at the smallest load); at DC X is at its rail in both states
- ss_n40C_0v60: `ils_hd__halp_1`: does not settle within 191 s (first estimate, A->COUT at the smallest load); at DC both outputs are at their rails in every state
- ss_n40C_0v60: `ils_hd__falp_1`: does not settle within 168 s (first estimate, A->COUT at the smallest load); at DC both outputs are at their rails in every state
- ss_n40C_0v60: `ils_hd__tw2111lp_1`: does not settle within 191 s (first estimate, A->X at the smallest load); at DC X is at its rail in every state
- ss_n40C_0v60: `ils_hd__tw22111lp_1`: does not settle within 191 s (first estimate, A->X at the smallest load); at DC X is at its rail in every state
- ss_n40C_0v60: `ils_hd__maj5_1`: over max_transition: C->X fall_transition 4.15 ms at the smallest load and the largest slew (4.1 ms) in its worst side state
- ss_n40C_0v60: `ils_hd__tw22111_1`: over max_transition: E->X fall_transition 4.12 ms at the smallest load and the largest slew (4.1 ms) in its worst side state

## Characterisation time per cell and corner

ngspice seconds per cell (its transients and leakage states), one ngspice session per corner, the corners in parallel.  Time grows with the arcs (input pins, each with a rise and a fall sweep over the 7x7 grid) and, per arc, with the size of the extracted netlist (devices, R and C): the last column is the first corner's seconds per arc.

| cell | arcs | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_025C_0v60 | ss_n40C_0v60 | s per arc |
|---|---|---|---|---|---|---|---|
| ils_hd__buf_1 | 1 | 0.3 | 0.3 | 0.3 | 0.5 | 0.4 | 0.3 |
| ils_hd__buf_2 | 1 | 0.5 | 0.5 | 0.5 | 0.6 | 0.6 | 0.5 |
| ils_hd__buf_4 | 1 | 0.7 | 0.7 | 0.7 | 0.8 | 0.8 | 0.7 |
| ils_hd__buflp_1 | 1 | 0.4 | 0.4 | 0.4 | 0.5 | 0.0 | 0.4 |
| ils_hd__csth3_1 | 3 | 1.0 | 1.2 | 0.9 | 3.0 | 2.7 | 0.33 |
| ils_hd__fa_1 | 6 | 46.9 | 48.4 | 46.7 | 50.7 | 0.3 | 7.82 |
| ils_hd__fa_2 | 6 | 32.2 | 35.1 | 31.6 | 37.6 | 37.3 | 5.37 |
| ils_hd__falp_1 | 6 | 51.9 | 47.0 | 47.5 | 55.5 | 0.3 | 8.65 |
| ils_hd__ha_1 | 4 | 6.2 | 6.8 | 6.0 | 7.6 | 7.7 | 1.55 |
| ils_hd__halp_1 | 4 | 6.8 | 7.4 | 7.0 | 7.9 | 0.1 | 1.7 |
| ils_hd__inv_1 | 1 | 0.2 | 0.2 | 0.2 | 0.3 | 0.3 | 0.2 |
| ils_hd__inv_2 | 1 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |
| ils_hd__inv_4 | 1 | 0.5 | 0.5 | 0.5 | 0.6 | 0.6 | 0.5 |
| ils_hd__invlp_1 | 1 | 0.3 | 0.3 | 0.3 | 0.3 | 0.0 | 0.3 |
| ils_hd__maj3_1 | 3 | 4.0 | 3.8 | 3.7 | 4.6 | 4.8 | 1.33 |
| ils_hd__maj3_2 | 3 | 4.7 | 4.9 | 4.7 | 5.4 | 5.6 | 1.57 |
| ils_hd__maj3_4 | 3 | 5.8 | 5.8 | 5.7 | 6.7 | 6.3 | 1.93 |
| ils_hd__maj3lp_1 | 3 | 4.0 | 4.6 | 4.1 | 5.0 | 0.1 | 1.33 |
| ils_hd__maj5_1 | 5 | 24.4 | 27.2 | 23.8 | 29.9 | 32.8 | 4.88 |
| ils_hd__maj5lp_1 | 5 | 27.6 | 29.9 | 26.1 | 33.0 | 1.2 | 5.52 |
| ils_hd__maji3_1 | 3 | 3.8 | 3.6 | 3.7 | 3.6 | 0.1 | 1.27 |
| ils_hd__maji3_2 | 3 | 5.7 | 5.8 | 5.7 | 6.9 | 7.0 | 1.9 |
| ils_hd__maji3lp_1 | 3 | 3.4 | 3.4 | 3.1 | 3.8 | 0.1 | 1.13 |
| ils_hd__schmittbuf_1 | 1 | 0.7 | 1.0 | 0.7 | 0.8 | 0.8 | 0.7 |
| ils_hd__schmittinv_1 | 1 | 0.9 | 1.4 | 0.7 | 0.9 | 0.9 | 0.9 |
| ils_hd__th2of4_1 | 4 | 7.5 | 8.2 | 7.6 | 9.7 | 9.4 | 1.88 |
| ils_hd__th2of4lp_1 | 4 | 8.7 | 9.0 | 8.1 | 10.1 | 10.3 | 2.17 |
| ils_hd__th3of4_1 | 4 | 7.8 | 8.5 | 7.8 | 9.5 | 10.6 | 1.95 |
| ils_hd__th3of4lp_1 | 4 | 10.6 | 9.6 | 8.4 | 10.5 | 0.3 | 2.65 |
| ils_hd__tiehi_1 | 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | - |
| ils_hd__tielo_1 | 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | - |
| ils_hd__tw2111_1 | 4 | 7.2 | 7.8 | 7.5 | 8.7 | 8.7 | 1.8 |
| ils_hd__tw2111lp_1 | 4 | 8.0 | 8.8 | 7.8 | 9.2 | 0.3 | 2.0 |
| ils_hd__tw211_1 | 3 | 1.9 | 2.1 | 2.0 | 2.5 | 2.5 | 0.63 |
| ils_hd__tw211_2 | 3 | 2.6 | 2.7 | 2.7 | 3.2 | 2.9 | 0.87 |
| ils_hd__tw211lp_1 | 3 | 2.1 | 2.3 | 2.0 | 2.5 | 0.1 | 0.7 |
| ils_hd__tw22111_1 | 5 | 15.4 | 16.2 | 15.4 | 18.4 | 19.7 | 3.08 |
| ils_hd__tw22111lp_1 | 5 | 17.6 | 20.1 | 17.0 | 20.6 | 0.8 | 3.52 |

- tt_025C_1v80: build/views/ils_hd__tt_025C_1v80.lib (37 cells, 1740 transient points, 366 leakage states; ngspice 331.5 s, total 332.6 s)
- ss_100C_1v60: build/views/ils_hd__ss_100C_1v60.lib (37 cells, 1740 transient points, 366 leakage states; ngspice 345.2 s, total 346.4 s)
- ff_n40C_1v95: build/views/ils_hd__ff_n40C_1v95.lib (37 cells, 1740 transient points, 366 leakage states; ngspice 319.7 s, total 320.8 s)
- tt_025C_0v60: build/views/ils_hd__tt_025C_0v60.lib (38 cells, 1779 transient points, 366 leakage states; ngspice 406.4 s, total 407.5 s)
- ss_n40C_0v60: build/views/ils_hd__ss_n40C_0v60.lib (23 cells, 970 transient points, 366 leakage states; ngspice 229.3 s, total 230.2 s)
