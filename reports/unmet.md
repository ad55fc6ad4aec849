# Figures not yet met

Written by `make test` (`scripts/unmet.tcl`, `tests/checks/90_unmet.sh`) from the figures it measured, against the targets declared in `cells/targets.tcl`; never edited by hand. One row per figure not met; a figure that could not be measured is not met. `.ci/run` prints this list before its last line, adding the CI time when it misses its target, and `make release` refuses while the list holds a row.

**29 figures not yet met.**

| target | cell or design | target value | measured | detail | source |
|---|---|---|---|---|---|
| leak_tt_standard | ils_hd__inv_1 | <= 0.5x | 0.989x (0.811 pA vs 0.820 pA, 2 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss); issue 17 goal 4 |
| leak_tt_standard | ils_hd__inv_2 | <= 0.5x | 0.989x (1.622 pA vs 1.640 pA, 2 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss); issue 17 goal 4 |
| leak_tt_standard | ils_hd__buf_1 | <= 0.5x | 0.988x (1.532 pA vs 1.550 pA, 2 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss); issue 17 goal 4 |
| leak_tt_standard | ils_hd__maj3_1 | <= 0.5x | 0.983x (3.403 pA vs 3.463 pA, 8 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss); issue 17 goal 4 |
| leak_tt_standard | ils_hd__maji3_1 | <= 0.5x | 0.748x (2.590 pA vs 3.463 pA, 8 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss); issue 17 goal 4 |
| leak_tt_standard | ils_hd__tw211_1 | <= 0.5x | 1.196x (1.801 pA vs 1.506 pA, 8 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss); issue 17 goal 4 |
| leak_ss_standard | ils_hd__inv_1 | <= 0.5x | 1.840x (3.255 pA vs 1.769 pA, 2 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss) |
| leak_ss_standard | ils_hd__inv_2 | <= 0.5x | 1.840x (6.511 pA vs 3.538 pA, 2 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss) |
| leak_ss_standard | ils_hd__buf_1 | <= 0.5x | 2.471x (4.284 pA vs 1.734 pA, 2 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss) |
| leak_ss_standard | ils_hd__maj3_1 | <= 0.5x | 2.392x (6.332 pA vs 2.648 pA, 8 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss) |
| leak_ss_standard | ils_hd__maji3_1 | <= 0.5x | 1.160x (3.071 pA vs 2.648 pA, 8 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss) |
| leak_ss_standard | ils_hd__tw211_1 | <= 0.5x | 1.220x (5.112 pA vs 4.192 pA, 8 states) | reports/sim.md | issue 13 (standard cells at most 0.5x the nearest kit cell at tt and ss) |
| leak_tt_lp | ils_hd__maj3lp_1 | <= 0.25x | 0.448x (1.551 pA vs 3.463 pA, 8 states) | reports/longl.md | issue 13 (lp variants at most 0.25x at tt and ss); issue 17 goal 4 |
| leak_tt_lp | ils_hd__maji3lp_1 | <= 0.25x | 0.418x (1.448 pA vs 3.463 pA, 8 states) | reports/longl.md | issue 13 (lp variants at most 0.25x at tt and ss); issue 17 goal 4 |
| leak_tt_lp | ils_hd__tw211lp_1 | <= 0.25x | 0.523x (0.787 pA vs 1.506 pA, 8 states) | reports/longl.md | issue 13 (lp variants at most 0.25x at tt and ss); issue 17 goal 4 |
| leak_ss_lp | ils_hd__maj3lp_1 | <= 0.25x | 4.567x (12.092 pA vs 2.648 pA, 8 states) | reports/longl.md | issue 13 (lp variants at most 0.25x at tt and ss) |
| leak_ss_lp | ils_hd__maji3lp_1 | <= 0.25x | 3.263x (8.640 pA vs 2.648 pA, 8 states) | reports/longl.md | issue 13 (lp variants at most 0.25x at tt and ss) |
| leak_ss_lp | ils_hd__tw211lp_1 | <= 0.25x | 2.094x (8.777 pA vs 4.192 pA, 8 states) | reports/longl.md | issue 13 (lp variants at most 0.25x at tt and ss) |
| leakx_tt_standard | every standard cell | <= 0.5x | not measured (reports/leakage.csv has no column kit_extracted_leakage_A) | reports/sim.md | issue 17 goal 4 (standard cells at most 0.5x the kit-extracted cell at tt) |
| leakx_ss_standard | every standard cell | <= 1.0x | not measured (reports/leakage.csv has no column kit_extracted_leakage_A) | reports/sim.md | issue 17 goal 4 (standard cells at most 1.0x the kit-extracted cell at ss) |
| leakx_tt_lp | every lp cell | <= 0.25x | not measured (reports/leakage.csv has no column kit_extracted_leakage_A) | reports/longl.md | issue 17 goal 4 (lp variants at most 0.25x the kit-extracted cell at tt) |
| leakx_ss_lp | every lp cell | <= 1.0x | not measured (reports/leakage.csv has no column kit_extracted_leakage_A) | reports/longl.md | issue 17 goal 4 (lp variants at most 1.0x the kit-extracted cell at ss) |
| vmin_lp | every lp variant | <= 25 mV | not measured (no check measures the DC lowest supply yet) | reports/sim.md | issue 17 goal 4 (lp variants no higher than the kit cell's plus 25 mV) |
| area_lp | ils_hd__maj3lp_1 | <= 1.5x | 1.875x (18.768 um2 vs kit maj3_1 10.010 um2) | reports/cells.md | issue 17 goal 4 (lp variants: area at most 1.5x) |
| area_lp | ils_hd__maji3lp_1 | <= 1.5x | 1.625x (16.266 um2 vs kit maj3_1 10.010 um2) | reports/cells.md | issue 17 goal 4 (lp variants: area at most 1.5x) |
| area_lp | ils_hd__tw211lp_1 | <= 1.5x | 1.667x (12.512 um2 vs kit a21o_1 7.507 um2) | reports/cells.md | issue 17 goal 4 (lp variants: area at most 1.5x) |
| char_mean | kit inv_1,maj3_1 (ext) | <= 5 % | 10.5 % | reports/characterisation.md | issue 16 (mean at most 5 %) |
| char_worst | kit inv_1,maj3_1 (ext) | <= 20 % | 118.8 % | reports/characterisation.md | issue 16 (worst at most 20 %) |
| synth_scaling | atleast_2of5 | <= 120 s | not measured (reports/bench_scaling.tsv gives 'not-routed') | reports/bench.md | issue 12 (a generator that scales to 20- to 50-device and multi-stage cells; the bench's budget per cell) |

## Every target

| target | figure | target value | checked | met |
|---|---|---|---|---|
| leak_tt_standard | standby leakage at tt 25 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.5x | 6 | 0 |
| leak_ss_standard | standby leakage at ss 100 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.5x | 6 | 0 |
| leak_tt_lp | standby leakage at tt 25 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.25x | 3 | 0 |
| leak_ss_lp | standby leakage at ss 100 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.25x | 3 | 0 |
| leakx_tt_standard | standby leakage at tt, ours / nearest kit cell extracted from its layout like ours | <= 0.5x | 1 | 0 |
| leakx_ss_standard | standby leakage at ss, ours / nearest kit cell extracted from its layout like ours | <= 1.0x | 1 | 0 |
| leakx_tt_lp | standby leakage at tt, ours / nearest kit cell extracted from its layout like ours | <= 0.25x | 1 | 0 |
| leakx_ss_lp | standby leakage at ss, ours / nearest kit cell extracted from its layout like ours | <= 1.0x | 1 | 0 |
| vmin_lp | DC lowest supply (tt 25 C, 25 mV steps, every state within 10 % of the rails), lp variant minus its kit cell, both extracted | <= 25 mV | 1 | 0 |
| width_standard | cell width / nearest kit cell's width (kit LEF) | <= 1.0x | 6 | 6 |
| area_lp | lp variant area / nearest kit cell's area (kit LEF) | <= 1.5x | 3 | 0 |
| sites_release1 | sites of each release-1 cell, no wider than when issue 12 was filed | <= per cell sites | 9 | 9 |
| char_mean | characteriser on the kit's own cells (layout extracted as ours) vs the kit Liberty: delay mean \|error\| | <= 5 % | 1 | 0 |
| char_worst | characteriser on the kit's own cells (layout extracted as ours) vs the kit Liberty: delay worst \|error\| | <= 20 % | 1 | 0 |
| synth_maj3_1 | synthesis of ils_hd__maj3_1, one core, wall time | <= 15 s | 1 | 1 |
| synth_cell | synthesis of each library cell, one core, wall time | <= 60 s | 9 | 9 |
| synth_library | the whole make of the library on 2 cores, wall time | <= 300 s | 1 | 1 |
| synth_scaling | each cell of the scaling series (tests/cases/scaling, 2 to 62 devices) placed and routed within the bench budget, one core | <= 120 s | 50 | 49 |
| ci_time | wall time of .ci/run (clean make test) on 2 cores | <= 3600 s | by .ci/run | - |
