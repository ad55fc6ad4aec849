# Characterisation

Written by `scripts/liberty/validate.tcl` (run by `tests/checks/40_views.sh`).

## Validation against the kit

The kit's `inv_1` and `maj3_1` characterised at tt_025C_1v80 by `scripts/liberty/characterise.tcl` exactly as our cells (same decks, models `libs.tech/combined` cut to the FETs used, thresholds 20/50/80 %, the kit's 7x7 index), from two netlists: **extracted** = our extraction flow (R+C, checks/extract_rc.sh) on the kit's layout (`libs.ref/sky130_fd_sc_hd/mag`), as our cells are; **schematic** = the kit's SPICE (`libs.ref/sky130_fd_sc_hd/spice`, no parasitics).  Each table entry is compared with `sky130_fd_sc_hd__tt_025C_1v80.lib`: error = (ours - kit) / max(|kit|, 5 ps); mean |error|, max |error| and mean signed error (bias) over the 49 entries.

### Extracted kit layout (17.5 s)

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

Delay (cell_rise, cell_fall): mean |error| 10.5 %, max 118.8 %. Input capacitance, ours vs kit: inv_1 A 0.00261 vs 0.00230 pF (+13 %); maj3_1 A 0.00328 vs 0.00275 pF (+20 %); maj3_1 B 0.00318 vs 0.00254 pF (+25 %); maj3_1 C 0.00398 vs 0.00305 pF (+30 %). Internal energy (rise_power + fall_power over the grid), ours vs kit: inv_1 A +25 %; maj3_1 A +1 %; maj3_1 B +7 %; maj3_1 C -3 %. Cell leakage (mean over the input states), ours vs kit: inv_1 0.00146 vs 0.00533 nW; maj3_1 0.00612 vs 0.00209 nW (ours agrees with the shared notes' bench, 0.82 pA for inv_1 = 0.0015 nW).

### Kit schematic netlist (14.9 s)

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

Delay (cell_rise, cell_fall): mean |error| 20.5 %, max 297.1 %. Input capacitance, ours vs kit: inv_1 A 0.00205 vs 0.00230 pF (-11 %); maj3_1 A 0.00197 vs 0.00275 pF (-28 %); maj3_1 B 0.00215 vs 0.00254 pF (-15 %); maj3_1 C 0.00208 vs 0.00305 pF (-32 %). Internal energy (rise_power + fall_power over the grid), ours vs kit: inv_1 A -38 %; maj3_1 A -35 %; maj3_1 B -31 %; maj3_1 C -37 %. Cell leakage (mean over the input states), ours vs kit: inv_1 0.00148 vs 0.00533 nW; maj3_1 0.00623 vs 0.00209 nW (ours agrees with the shared notes' bench, 0.82 pA for inv_1 = 0.0015 nW).

Where the two disagree with the kit, neither the netlist nor the parasitics explain it alone: the kit's Liberty was made with other tools and, very likely, other model files than `libs.tech/combined` (its provenance is not documented; measured once, the kit's inv_1 schematic with `libs.tech/ngspice` models instead is off as much: cell_rise bias +10 %, cell_fall -37 %, against +17 % and -26 % with `libs.tech/combined`); our own accuracy (time step, interpolation) is within 1-2 % of a 1 ps reference, and re-simulation between grid points agrees with the tables (views_interp).

## Characterisation time per cell and corner

ngspice seconds per cell (its transients and leakage states), one ngspice session per corner, the corners in parallel.  Time grows with the arcs (input pins, each with a rise and a fall sweep over the 7x7 grid) and, per arc, with the size of the extracted netlist (devices, R and C): the last column is the first corner's seconds per arc.

| cell | arcs | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | s per arc |
|---|---|---|---|---|---|
| ils_hd__buf_1 | 1 | 2.7 | 2.6 | 3.2 | 2.7 |
| ils_hd__ha_1 | 4 | 54.4 | 52.8 | 52.4 | 13.6 |
| ils_hd__inv_1 | 1 | 1.3 | 2.0 | 1.8 | 1.3 |
| ils_hd__inv_2 | 1 | 1.6 | 2.5 | 2.8 | 1.6 |
| ils_hd__maj3_1 | 3 | 18.2 | 20.4 | 19.1 | 6.07 |
| ils_hd__maj3lp_1 | 3 | 19.6 | 23.8 | 20.1 | 6.53 |
| ils_hd__maji3_1 | 3 | 18.6 | 17.7 | 20.0 | 6.2 |
| ils_hd__maji3lp_1 | 3 | 20.0 | 26.5 | 18.5 | 6.67 |
| ils_hd__tiehi_1 | 0 | 0.1 | 0.1 | 0.1 | - |
| ils_hd__tielo_1 | 0 | 0.1 | 0.1 | 0.1 | - |
| ils_hd__tw211_1 | 3 | 10.8 | 11.5 | 11.3 | 3.6 |
| ils_hd__tw211lp_1 | 3 | 13.6 | 18.4 | 16.7 | 4.53 |

- tt_025C_1v80: build/views/ils_hd__tt_025C_1v80.lib (12 cells, 189 transient points, 60 leakage states; ngspice 166.5 s, total 167.5 s)
- ss_100C_1v60: build/views/ils_hd__ss_100C_1v60.lib (12 cells, 189 transient points, 60 leakage states; ngspice 181.7 s, total 182.3 s)
- ff_n40C_1v95: build/views/ils_hd__ff_n40C_1v95.lib (12 cells, 189 transient points, 60 leakage states; ngspice 172.3 s, total 173.3 s)
