# Figures not yet met

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `make test` (`scripts/unmet.tcl`, `tests/checks/90_unmet.sh`) from the figures it measured, against the targets declared in `cells/targets.tcl`; never edited by hand. One row per figure not met; a figure that could not be measured is not met. `.ci/run` prints this list before its last line, adding the CI time when it misses its target, and `make release` refuses while the list holds a row.

**233 figures not yet met.**

| target | cell or design | target value | measured | detail | source |
|---|---|---|---|---|---|
| leak_tt_standard | ils_hd__inv_1 | <= 0.5x | 0.989x (0.811 pA vs 0.820 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__inv_2 | <= 0.5x | 0.989x (1.622 pA vs 1.640 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__buf_1 | <= 0.5x | 0.988x (1.532 pA vs 1.550 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__maj3_1 | <= 0.5x | 0.983x (3.403 pA vs 3.463 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__maji3_1 | <= 0.5x | 0.748x (2.590 pA vs 3.463 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__tw211_1 | <= 0.5x | 1.196x (1.801 pA vs 1.506 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__fa_1 | <= 0.5x | 1.911x (9.452 pA vs 4.947 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__ha_1 | <= 0.5x | 0.987x (4.843 pA vs 4.908 pA, 4 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__tiehi_1 | <= 0.5x | not measured (the reference leaks 0 pA in its netlist: no ratio; ours -5.64e-06 pA) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__tielo_1 | <= 0.5x | not measured (the reference leaks 0 pA in its netlist: no ratio; ours -1.3e-06 pA) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__inv_4 | <= 0.5x | 0.988x (3.242 pA vs 3.281 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__buf_2 | <= 0.5x | 0.994x (2.370 pA vs 2.384 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__buf_4 | <= 0.5x | 0.989x (4.057 pA vs 4.101 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__maj3_2 | <= 0.5x | 0.988x (3.321 pA vs 3.361 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__maj3_4 | <= 0.5x | 0.981x (5.044 pA vs 5.140 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__maji3_2 | <= 0.5x | 1.327x (4.460 pA vs 3.360 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__tw211_2 | <= 0.5x | 0.976x (2.101 pA vs 2.152 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__fa_2 | <= 0.5x | 0.990x (5.403 pA vs 5.458 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__schmittinv_1 | <= 0.5x | 3.449x (2.829 pA vs 0.820 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_tt_standard | ils_hd__schmittbuf_1 | <= 0.5x | 2.047x (3.173 pA vs 1.550 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__inv_1 | <= 0.5x | 1.840x (3.255 pA vs 1.769 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__inv_2 | <= 0.5x | 1.840x (6.511 pA vs 3.538 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__buf_1 | <= 0.5x | 2.471x (4.284 pA vs 1.734 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__maj3_1 | <= 0.5x | 2.392x (6.332 pA vs 2.648 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__maji3_1 | <= 0.5x | 1.160x (3.071 pA vs 2.648 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__tw211_1 | <= 0.5x | 1.220x (5.112 pA vs 4.192 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__fa_1 | <= 0.5x | 3.554x (16.932 pA vs 4.764 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__ha_1 | <= 0.5x | 2.331x (9.360 pA vs 4.016 pA, 4 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__tiehi_1 | <= 0.5x | not measured (the reference leaks 0 pA in its netlist: no ratio; ours 1.43e-05 pA) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__tielo_1 | <= 0.5x | not measured (the reference leaks 0 pA in its netlist: no ratio; ours 1.73e-06 pA) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__inv_4 | <= 0.5x | 1.331x (9.419 pA vs 7.076 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__buf_2 | <= 0.5x | 1.492x (5.917 pA vs 3.966 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__buf_4 | <= 0.5x | 1.338x (11.837 pA vs 8.845 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__maj3_2 | <= 0.5x | 1.918x (8.474 pA vs 4.419 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__maj3_4 | <= 0.5x | 1.563x (15.563 pA vs 9.960 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__maji3_2 | <= 0.5x | 1.904x (8.414 pA vs 4.419 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__tw211_2 | <= 0.5x | 1.409x (8.771 pA vs 6.226 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__fa_2 | <= 0.5x | 2.446x (20.919 pA vs 8.552 pA, 8 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__schmittinv_1 | <= 0.5x | 5.470x (9.676 pA vs 1.769 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_standard | ils_hd__schmittbuf_1 | <= 0.5x | 5.620x (9.743 pA vs 1.734 pA, 2 states) | reports/sim.md | specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_lp | ils_hd__maj3lp_1 | <= 0.25x | 1.507x (3.990 pA vs 2.648 pA, 8 states) | reports/longl.md | specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_lp | ils_hd__maji3lp_1 | <= 0.25x | 1.063x (2.814 pA vs 2.648 pA, 8 states) | reports/longl.md | specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_lp | ils_hd__tw211lp_1 | <= 0.25x | 0.820x (3.437 pA vs 4.192 pA, 8 states) | reports/longl.md | specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_lp | ils_hd__invlp_1 | <= 0.25x | 0.783x (1.385 pA vs 1.769 pA, 2 states) | reports/longl.md | specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_lp | ils_hd__buflp_1 | <= 0.25x | 1.598x (2.770 pA vs 1.734 pA, 2 states) | reports/longl.md | specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_lp | ils_hd__halp_1 | <= 0.25x | 1.361x (5.467 pA vs 4.016 pA, 4 states) | reports/longl.md | specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist) |
| leak_ss_lp | ils_hd__falp_1 | <= 0.25x | 2.836x (13.513 pA vs 4.764 pA, 8 states) | reports/longl.md | specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist) |
| leakx_tt_standard | ils_hd__inv_1 | <= 0.5x | 1.000x (0.811 pA vs 0.811 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__inv_2 | <= 0.5x | 1.001x (1.622 pA vs 1.621 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__buf_1 | <= 0.5x | 1.000x (1.532 pA vs 1.532 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__maj3_1 | <= 0.5x | 1.000x (3.403 pA vs 3.403 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__maji3_1 | <= 0.5x | 0.761x (2.590 pA vs 3.403 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__tw211_1 | <= 0.5x | 1.220x (1.801 pA vs 1.476 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__fa_1 | <= 0.5x | 1.954x (9.452 pA vs 4.837 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__ha_1 | <= 0.5x | 1.001x (4.843 pA vs 4.839 pA, 4 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__inv_4 | <= 0.5x | 1.006x (3.242 pA vs 3.222 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__buf_2 | <= 0.5x | 1.008x (2.370 pA vs 2.351 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__buf_4 | <= 0.5x | 0.998x (4.057 pA vs 4.065 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__maj3_2 | <= 0.5x | 1.009x (3.321 pA vs 3.290 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__maj3_4 | <= 0.5x | 1.002x (5.044 pA vs 5.036 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__maji3_2 | <= 0.5x | 1.355x (4.460 pA vs 3.290 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__tw211_2 | <= 0.5x | 0.997x (2.101 pA vs 2.107 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__fa_2 | <= 0.5x | 1.016x (5.403 pA vs 5.316 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__schmittinv_1 | <= 0.5x | 3.489x (2.829 pA vs 0.811 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_tt_standard | ils_hd__schmittbuf_1 | <= 0.5x | 2.072x (3.173 pA vs 1.531 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt) |
| leakx_ss_standard | ils_hd__inv_1 | <= 1.0x | 1.004x (3.255 pA vs 3.242 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__inv_2 | <= 1.0x | 1.528x (6.511 pA vs 4.262 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__buf_1 | <= 1.0x | 1.006x (4.284 pA vs 4.258 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__fa_1 | <= 1.0x | 1.618x (16.932 pA vs 10.467 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__tiehi_1 | <= 1.0x | 2.062x (0.000 pA vs 0.000 pA, 1 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__inv_4 | <= 1.0x | 1.108x (9.419 pA vs 8.503 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__buf_2 | <= 1.0x | 1.021x (5.917 pA vs 5.794 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__buf_4 | <= 1.0x | 1.006x (11.837 pA vs 11.771 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__maj3_2 | <= 1.0x | 1.150x (8.474 pA vs 7.366 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__maj3_4 | <= 1.0x | 1.062x (15.563 pA vs 14.647 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__maji3_2 | <= 1.0x | 1.142x (8.414 pA vs 7.366 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__fa_2 | <= 1.0x | 1.584x (20.919 pA vs 13.206 pA, 8 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__schmittinv_1 | <= 1.0x | 2.985x (9.676 pA vs 3.242 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_standard | ils_hd__schmittbuf_1 | <= 1.0x | 2.288x (9.743 pA vs 4.258 pA, 2 states) | reports/sim.md | specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C) |
| leakx_tt_lp | ils_hd__maji3lp_1 | <= 0.1x | 0.114x (0.387 pA vs 3.403 pA, 8 states) | reports/longl.md | specification S4.4 (the always-on family: lp cells at most 0.1x the kit cell extracted like ours at tt) |
| leakx_ss_lp | ils_hd__maj3lp_1 | <= 0.5x | 0.619x (3.990 pA vs 6.442 pA, 8 states) | reports/longl.md | specification S4.4 (the always-on family: lp cells at most 0.5x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_lp | ils_hd__buflp_1 | <= 0.5x | 0.651x (2.770 pA vs 4.258 pA, 2 states) | reports/longl.md | specification S4.4 (the always-on family: lp cells at most 0.5x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_lp | ils_hd__halp_1 | <= 0.5x | 0.579x (5.467 pA vs 9.444 pA, 4 states) | reports/longl.md | specification S4.4 (the always-on family: lp cells at most 0.5x the kit cell extracted like ours at ss 100 C) |
| leakx_ss_lp | ils_hd__falp_1 | <= 0.5x | 1.291x (13.513 pA vs 10.467 pA, 8 states) | reports/longl.md | specification S4.4 (the always-on family: lp cells at most 0.5x the kit cell extracted like ours at ss 100 C) |
| vmin_lp | ils_hd__falp_1 | <= 25 mV | +50 mV (200 mV vs kit fa_1 150 mV) | reports/sim.md | specification S4.7 (an lp variant's DC lowest supply at most 25 mV above its kit cell's or kit network's) |
| width_standard | ils_hd__fa_1 | <= 1.0x | 2.000x (32 sites vs kit fa_1 16 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__buf_2 | <= 1.0x | 1.250x (5 sites vs kit buf_2 4 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__maj3_2 | <= 1.0x | 1.111x (10 sites vs kit maj3_2 9 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__maj3_4 | <= 1.0x | 1.091x (12 sites vs kit maj3_4 11 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__maji3_2 | <= 1.0x | 1.333x (12 sites vs kit maj3_2 9 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__fa_2 | <= 1.0x | 1.556x (28 sites vs kit fa_2 18 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__schmittinv_1 | <= 1.0x | 3.000x (9 sites vs kit inv_1 3 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__schmittbuf_1 | <= 1.0x | 3.000x (9 sites vs kit buf_1 3 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| width_standard | ils_hd__csth3_1 | <= 1.0x | 1.375x (11 sites vs kit maj3_1 8 sites) | reports/cells.md | specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x) |
| area_lp | ils_hd__tw211lp_1 | <= 1.25x | 1.333x (10.010 um2 vs kit a21o_1 7.507 um2) | reports/cells.md | specification S5.2 (the always-on family: lp cells at most 1.25x the nearest kit cell's area) |
| area_lp | ils_hd__buflp_1 | <= 1.25x | 1.333x (5.005 um2 vs kit buf_1 3.754 um2) | reports/cells.md | specification S5.2 (the always-on family: lp cells at most 1.25x the nearest kit cell's area) |
| area_lp | ils_hd__falp_1 | <= 1.25x | 2.062x (41.290 um2 vs kit fa_1 20.019 um2) | reports/cells.md | specification S5.2 (the always-on family: lp cells at most 1.25x the nearest kit cell's area) |
| sites_release2 | ils_hd__fa_1 | <= 20 sites | 32 sites | reports/cells.md | specification S5.5 (fa_1 at most 20 sites, ha_1 at most 10, the tie cells at most 3) |
| euler_proven | ils_hd__fa_2 | <= 0 | 5 breaks against a lower bound of 0: the minimum is not proven | reports/euler.csv | specification S10.5 (checks fail closed: 0 Euler orderings whose minimum is not proven) |
| euler_proven | ils_hd__maj3_4 | <= 0 | 1 breaks against a lower bound of 0: the minimum is not proven | reports/euler.csv | specification S10.5 (checks fail closed: 0 Euler orderings whose minimum is not proven) |
| euler_proven | ils_hd__maji3_2 | <= 0 | 2 breaks against a lower bound of 0: the minimum is not proven | reports/euler.csv | specification S10.5 (checks fail closed: 0 Euler orderings whose minimum is not proven) |
| garble | block_netlist (block/ils_csth/orfs/results/sky130hd/ils_csth/base/6_final.odb, garbled) | <= 0 | netlist ils_csth: 539 instances with power pins, 0 unconnected | tests/garble/run.sh | specification S10.6 (checks fail closed: 0 damaged inputs passed by a gate) |
| garble | block_bias (block/ils_csth/orfs/results/sky130hd/ils_csth/base/6_final.odb, garbled) | <= 0 | BIAS vgg: met2 only, 0 vias (1 on met2; 4 instance pins and 1 port shapes on met2) | tests/garble/run.sh | specification S10.6 (checks fail closed: 0 damaged inputs passed by a gate) |
| drive_delay | ils_hd__inv_2 | <= 1.1x | 1.136x A->Y cell_rise 0.1222 vs kit inv_2 0.1075 ns (0.122 ns, 0.0129 pF) | lib/ils_hd__tt_025C_1v80.lib | specification S6.1 (drives: delay at the kit cell's middle slew and load at most 1.1x the kit cell's) |
| drive_delay | ils_hd__maji3_2 | <= 1.1x | 1.245x B->Y cell_rise 0.2857 vs kit maj3_2 0.2295 ns (0.122 ns, 0.0123 pF) | lib/ils_hd__tt_025C_1v80.lib | specification S6.1 (drives: delay at the kit cell's middle slew and load at most 1.1x the kit cell's) |
| drive_transition | ils_hd__inv_2 | <= 10 % | +20.7 % A->Y rise_transition 0.0873 vs kit inv_2 0.0723 ns (0.122 ns, 0.0129 pF) | lib/ils_hd__tt_025C_1v80.lib | specification S6.2 (drives: rise and fall transitions at the kit cell's middle slew and load within 10 % of the kit cell's) |
| drive_transition | ils_hd__buf_2 | <= 10 % | +11.4 % A->X rise_transition 0.0797 vs kit buf_2 0.0716 ns (0.122 ns, 0.0126 pF) | lib/ils_hd__tt_025C_1v80.lib | specification S6.2 (drives: rise and fall transitions at the kit cell's middle slew and load within 10 % of the kit cell's) |
| drive_transition | ils_hd__maj3_2 | <= 10 % | +15.7 % A->X rise_transition 0.0969 vs kit maj3_2 0.0838 ns (0.122 ns, 0.0123 pF) | lib/ils_hd__tt_025C_1v80.lib | specification S6.2 (drives: rise and fall transitions at the kit cell's middle slew and load within 10 % of the kit cell's) |
| drive_transition | ils_hd__maji3_2 | <= 10 % | -17.2 % B->Y fall_transition 0.0695 vs kit maj3_2 0.0840 ns (0.122 ns, 0.0123 pF) | lib/ils_hd__tt_025C_1v80.lib | specification S6.2 (drives: rise and fall transitions at the kit cell's middle slew and load within 10 % of the kit cell's) |
| drive_transition | ils_hd__fa_2 | <= 10 % | +17.0 % CIN->SUM rise_transition 0.1075 vs kit fa_2 0.0919 ns (0.122 ns, 0.0120 pF) | lib/ils_hd__tt_025C_1v80.lib | specification S6.2 (drives: rise and fall transitions at the kit cell's middle slew and load within 10 % of the kit cell's) |
| kitnet_area_standard | ils_hd__th2of4_1 | <= 0.7x | 1.000x (15 sites vs kit network 15 sites: a211oi_1 a211oi_1 nor2_1) | reports/kitnet.md | specification S5.3 (a cell no kit cell matches: area at most 0.7x its kit network's) |
| kitnet_area_standard | ils_hd__th3of4_1 | <= 0.7x | 0.933x (14 sites vs kit network 15 sites: nand2_1 o211ai_1 o211ai_1) | reports/kitnet.md | specification S5.3 (a cell no kit cell matches: area at most 0.7x its kit network's) |
| kitnet_area_standard | ils_hd__maj5_1 | <= 0.7x | 1.190x (25 sites vs kit network 21 sites: a222oi_1 nor2_1 nor2_1 o22a_1) | reports/kitnet.md | specification S5.3 (a cell no kit cell matches: area at most 0.7x its kit network's) |
| kitnet_area_standard | ils_hd__tw22111_1 | <= 0.7x | 0.875x (14 sites vs kit network 16 sites: a21oi_1 nand2_1 o21ai_0 o22ai_1) | reports/kitnet.md | specification S5.3 (a cell no kit cell matches: area at most 0.7x its kit network's) |
| kitnet_area_standard | ils_hd__tw2111_1 | <= 0.7x | 0.750x (9 sites vs kit network 12 sites: a31oi_1 nor2_1 nor3_1) | reports/kitnet.md | specification S5.3 (a cell no kit cell matches: area at most 0.7x its kit network's) |
| kitnet_leak_tt_standard | ils_hd__th2of4_1 | <= 0.5x | 1.188x (2.592 pA vs kit network 2.181 pA: a211oi_1 a211oi_1 nor2_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_tt_standard | ils_hd__th3of4_1 | <= 0.5x | 0.891x (3.384 pA vs kit network 3.797 pA: nand2_1 o211ai_1 o211ai_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_tt_standard | ils_hd__maj5_1 | <= 0.5x | 0.789x (4.011 pA vs kit network 5.085 pA: a222oi_1 nor2_1 nor2_1 o22a_1, 32 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_tt_standard | ils_hd__tw22111_1 | <= 0.5x | 0.805x (3.432 pA vs kit network 4.266 pA: a21oi_1 nand2_1 o21ai_0 o22ai_1, 32 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_tt_standard | ils_hd__tw2111_1 | <= 0.5x | 1.020x (2.546 pA vs kit network 2.497 pA: a31oi_1 nor2_1 nor3_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_ss_standard | ils_hd__th2of4_1 | <= 0.5x | 0.971x (7.428 pA vs kit network 7.650 pA: a211oi_1 a211oi_1 nor2_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_ss_standard | ils_hd__th3of4_1 | <= 0.5x | 1.166x (5.930 pA vs kit network 5.083 pA: nand2_1 o211ai_1 o211ai_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_ss_standard | ils_hd__maj5_1 | <= 0.5x | 0.893x (10.598 pA vs kit network 11.870 pA: a222oi_1 nor2_1 nor2_1 o22a_1, 32 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_ss_standard | ils_hd__tw22111_1 | <= 0.5x | 0.994x (7.028 pA vs kit network 7.067 pA: a21oi_1 nand2_1 o21ai_0 o22ai_1, 32 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_ss_standard | ils_hd__tw2111_1 | <= 0.5x | 0.747x (5.040 pA vs kit network 6.750 pA: a31oi_1 nor2_1 nor3_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss) |
| kitnet_leak_ss_lp | ils_hd__th2of4lp_1 | <= 0.25x | 0.661x (5.055 pA vs kit network 7.650 pA: a211oi_1 a211oi_1 nor2_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: lp variants at most 0.25x its kit network at tt and ss) |
| kitnet_leak_ss_lp | ils_hd__th3of4lp_1 | <= 0.25x | 1.171x (5.953 pA vs kit network 5.083 pA: nand2_1 o211ai_1 o211ai_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: lp variants at most 0.25x its kit network at tt and ss) |
| kitnet_leak_ss_lp | ils_hd__maj5lp_1 | <= 0.25x | 0.721x (8.554 pA vs kit network 11.870 pA: a222oi_1 nor2_1 nor2_1 o22a_1, 32 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: lp variants at most 0.25x its kit network at tt and ss) |
| kitnet_leak_ss_lp | ils_hd__tw2111lp_1 | <= 0.25x | 0.525x (3.543 pA vs kit network 6.750 pA: a31oi_1 nor2_1 nor3_1, 16 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: lp variants at most 0.25x its kit network at tt and ss) |
| kitnet_leak_ss_lp | ils_hd__tw22111lp_1 | <= 0.25x | 0.939x (6.633 pA vs kit network 7.067 pA: a21oi_1 nand2_1 o21ai_0 o22ai_1, 32 states) | reports/kitnet.md | specification S4.5 (a cell no kit cell matches: lp variants at most 0.25x its kit network at tt and ss) |
| kitnet_leakx_tt_lp | ils_hd__th2of4lp_1 | <= 0.1x | 0.197x (0.416 pA vs kit network extracted 2.117 pA: a211oi_1 a211oi_1 nor2_1, 16 states) | reports/kitnet.md | specification S4.6 (the always-on family: lp cells at most 0.1x their kit network extracted like ours at tt) |
| char_mean | kit inv_1,maj3_1,fa_1 (ext) | <= 5 % | 5.2 % | reports/characterisation.md | specification S9.1 (the characteriser on the kit's own cells: mean delay error at most 5 %) |
| char_worst | kit inv_1,maj3_1,fa_1 (ext) | <= 20 % | 133.3 % | reports/characterisation.md | specification S9.1 (the characteriser on the kit's own cells: worst delay error at most 20 %) |
| synth_cell | ils_hd__schmittinv_1 | <= 171x inv_1 | 310.44x inv_1 (191.58 s wall) | reports/bench.md | specification S14.2 (every cell at most 60 s on one core: 171x inv_1's 0.35 s) |
| liberty_lv_cells_ss | ils_hd__maji3_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->Y (slew 120 ns, load 0.0005000000 pF, window 114.8 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__maj3lp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->X (slew 120 ns, load 0.0005000000 pF, window 191.333 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__maji3lp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->Y (slew 120 ns, load 0.0005000000 pF, window 137.76 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__tw211lp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->X (slew 120 ns, load 0.0005000000 pF, window 168.373 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__fa_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->SUM (slew 120 ns, load 0.0005000000 pF, window 114.8 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__maj5_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: over max_transition at ss_n40C_0v60: cell ils_hd__maj5_1 arc C: fall_transition 4151917.6088372776 ns at the smallest loa | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__th3of4lp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->X (slew 120 ns, load 0.0005000000 pF, window 168.373 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__maj5lp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->X (slew 120 ns, load 0.0005000000 pF, window 168.373 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__tw22111_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: over max_transition at ss_n40C_0v60: cell ils_hd__tw22111_1 arc E: fall_transition 4123190.9510434633 ns at the smallest  | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__invlp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->Y (slew 120 ns, load 0.0005000000 pF, window 168.373 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__buflp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->X (slew 120 ns, load 0.0005000000 pF, window 168.373 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__halp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->COUT (slew 120 ns, load 0.0005000000 pF, window 191.333 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__falp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->COUT (slew 120 ns, load 0.0005000000 pF, window 168.373 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__tw2111lp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->X (slew 120 ns, load 0.0005000000 pF, window 191.333 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| liberty_lv_cells_ss | ils_hd__tw22111lp_1 | <= 0 | not in ils_hd__ss_n40C_0v60.lib: does not settle at ss_n40C_0v60: arc A->X (slew 120 ns, load 0.0005000000 pF, window 191.333 s) | reports/characterisation.md | specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out) |
| csth_static_tt | ils_hd__csth3_1 | <= 0.5x | 6.18e+05x (17.4 nA vs 0.0281 pA, 8 states, tt_0v625) | reports/csth_ils_hd__csth3_1.md | specification S12.3 (a bias cell's static current at most 0.5x the kit maj3_1's standby leakage at 0.625 V, tt and ss 100 C) |
| csth_static_ss | ils_hd__csth3_1 | <= 0.5x | 8.55e+03x (38.6 nA vs 4.51 pA, 8 states, ss_100C_0v625) | reports/csth_ils_hd__csth3_1.md | specification S12.3 (a bias cell's static current at most 0.5x the kit maj3_1's standby leakage at 0.625 V, tt and ss 100 C) |
| liberty_nominal_cells_tt | ils_hd__csth3_1 | <= 0 | not in ils_hd__tt_025C_1v80.lib: does not start at its rail at tt_025C_1v80: cell ils_hd__csth3_1 arc A->X: output does not start at its rail (rise after  | reports/characterisation.md | specification S7.2 (every cell in the nominal-supply Liberty files at tt, ss and ff: 0 left out) |
| liberty_nominal_cells_ss | ils_hd__csth3_1 | <= 0 | not in ils_hd__ss_100C_1v60.lib: does not start at its rail at ss_100C_1v60: cell ils_hd__csth3_1 arc A->X: output does not start at its rail (rise after  | reports/characterisation.md | specification S7.2 (every cell in the nominal-supply Liberty files at tt, ss and ff: 0 left out) |
| liberty_nominal_cells_ff | ils_hd__csth3_1 | <= 0 | not in ils_hd__ff_n40C_1v95.lib: does not start at its rail at ff_n40C_1v95: cell ils_hd__csth3_1 arc A->X: output does not start at its rail (rise after  | reports/characterisation.md | specification S7.2 (every cell in the nominal-supply Liberty files at tt, ss and ff: 0 left out) |
| adders_leak_tt | rca | <= 0.5x | 1.892x (64.95 pA vs kit 34.33 pA, mean of 6 states) | reports/adders.md | specification S13.3 (adder standby leakage at most 0.5x the kit RCA's at tt 1.8 V and ss 100 C 1.6 V) |
| adders_leak_tt | cla | <= 0.5x | 1.811x (62.18 pA vs kit 34.33 pA, mean of 6 states) | reports/adders.md | specification S13.3 (adder standby leakage at most 0.5x the kit RCA's at tt 1.8 V and ss 100 C 1.6 V) |
| adders_leak_ss | rca | <= 0.5x | 4.085x (148.75 pA vs kit 36.42 pA, mean of 2 states) | reports/adders.md | specification S13.3 (adder standby leakage at most 0.5x the kit RCA's at tt 1.8 V and ss 100 C 1.6 V) |
| adders_leak_ss | cla | <= 0.5x | 4.783x (174.17 pA vs kit 36.42 pA, mean of 2 states) | reports/adders.md | specification S13.3 (adder standby leakage at most 0.5x the kit RCA's at tt 1.8 V and ss 100 C 1.6 V) |
| adders_lp_leak_ss | rcalp | <= 0.5x | 1.455x (117.29 pA vs kitx 80.59 pA, mean of 2 states) | reports/adders.md | specification S13.4 (the lp adders at most 0.5x the kit RCA extracted like ours at ss 100 C) |
| adders_lp_leak_ss | clalp | <= 0.5x | 1.849x (148.98 pA vs kitx 80.59 pA, mean of 2 states) | reports/adders.md | specification S13.4 (the lp adders at most 0.5x the kit RCA extracted like ours at ss 100 C) |
| adders_lp_vmin_tt | rcalp | <= 175 mV | 675 mV (tt, 25 mV steps, every vector within 10 % of the rails; stated in adders_sweep.tsv, passing in this make test) | reports/adders.md | specification S13.2 (the lp adders correct at tt at 175 mV or below) |
| adders_lp_vmin_tt | clalp | <= 175 mV | 225 mV (tt, 25 mV steps, every vector within 10 % of the rails; stated in adders_sweep.tsv, passing in this make test) | reports/adders.md | specification S13.2 (the lp adders correct at tt at 175 mV or below) |
| adders_rc_lowest | rca tt 150 mV | >= 1 | fails with wiring R at tt 150 mV (its stated lowest supply): longest carry settles 0.5275 s into its 0.53 s window | reports/adders.md | specification S13.6 (each adder correct at its stated lowest supply with wiring R as without: passes) |
| adders_rc_lowest | clalp tt 225 mV | >= 1 | fails with wiring R at tt 225 mV (its stated lowest supply): longest carry settles 0.5972 s into its 0.6 s window | reports/adders.md | specification S13.6 (each adder correct at its stated lowest supply with wiring R as without: passes) |
| flow_kit_corner | ils_csth | <= 0 | 1 of 1 corners with no kit Liberty (tt_025C_0v60): its kit cells cannot be timed there; signed off through its ils_hd cells alone | reports/block_DESIGN.md | specification S10.4 (every block timed only with corner pairs that exist for every cell in it: 0 without) |
| todo_every_state | second simulation of the reports' figures | <= 0 | not built (the adders' lowest passing supply as a transient figure (its static part has one), their delays below the nominal supply, energy and leakage have none (reports/libcheck.md)) | reports/unmet.md | specification S15.2 (Liberty that holds in every input state: 0 parts not built) |
| todo_limits | just past every limit | <= 0 | not built (built: li1 spacing and width one grid step under the rule (each beside a control at the rule), the LEF pin one grid step, W and L one step past netgen's 1 %, views_interp at 10.3 % above and below (controls at 9.7 %), a logic level at 11 % of the rail (control at 9 %); a Liberty entry 0.2 % past the independent bench's limits above and below (controls 0.2 % inside); not built: an enclosure rule, hysteresis just under and over its bound, the array's tap reach) | reports/unmet.md | specification S15.4 (a case just past every limit, port order, one bad item among good ones: 0 parts not built) |
| todo_limits | one bad item among good ones | <= 0 | not built (built (tests/garble/run.sh): one Liberty corner of five differing from its regeneration, one corner's function wrong, one corner unreadable by OpenSTA; one block of several with a planted DRC failure (fault 21), LVS failure (fault 23) and STA failures (a kit buffer in ils_csth's netlist, a net's parasitics out of ils_tally's SPEF: tests/checks/50_block.sh), ss failing while tt passes in the library bench (fault 24); not built: ss failing while tt passes in the hysteresis bench) | reports/unmet.md | specification S15.4 (a case just past every limit, port order, one bad item among good ones: 0 parts not built) |
| todo_density | width lower bound | <= 0 | not built (no proved lower bound of each cell's width in reports/cells.md) | reports/cells.md | specification S15.6 (cells as dense as the kit's: 0 parts not built) |
| todo_density | within 1.1x of the lower bound | <= 0 | not built (not measured without the bound) | reports/cells.md | specification S15.6 (cells as dense as the kit's: 0 parts not built) |
| todo_folders | rooms by kind of work | <= 0 | not built (scripts/ and checks/ hold views, benches, sign-off and tools side by side) | reports/unmet.md | specification S15.7 (the folders show the architecture, one cell signed off alone: 0 parts not built) |
| liberty_states | ils_hd__maj3_1 fall_transition | <= 5 % | 6.6 % under every state in full at worst (B->X slew 5 load 4: 0.1611 vs 0.1725 ns), 4.2 % over | reports/characterisation.md | specification S9.2 (the group without when at most 5 % under the worst side state run in full) |
| liberty_states | ils_hd__maj5_1 cell_rise | <= 5 % | 6.1 % under every state in full at worst (C->X slew 1 load 1: 0.2277 vs 0.2423 ns), 5.1 % over | reports/characterisation.md | specification S9.2 (the group without when at most 5 % under the worst side state run in full) |
| liberty_states | ils_hd__maj5_1 fall_transition | <= 5 % | 12.6 % under every state in full at worst (B->X slew 6 load 5: 0.4238 vs 0.4851 ns), 2.1 % over | reports/characterisation.md | specification S9.2 (the group without when at most 5 % under the worst side state run in full) |
| liberty_vs_bench | ils_hd__maji3_1 tt_025C_1v80 report_leakage | <= 0 points | 1 outside the limits, worst ratio 0.7771 (limits 0.80 to 1.25): state A=0 B=0 C=0 (reports/leakage.csv, A), report 1.0802e-14, bench 1.39e-14 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw22111lp_1 tt_025C_1v80 report_leakage | <= 0 points | 7 outside the limits, worst ratio 0.7158 (limits 0.80 to 1.25): state A=0 B=0 C=1 D=0 E=0 (reports/leakage.csv, A), report 2.3556e-14, bench 3.291e-14 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__schmittinv_1 ff_n40C_1v95 fall_power | <= 0 points | 1 outside the limits, worst ratio 0.3199 (limits -0.30 to 0.30): A->Y middle (0.122474 ns, 0.00952062 pF) worst of the states: , Liberty -0.00221565, bench -0.003258 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__csth3_1 tt_025C_0v60 rise_power | <= 0 points | 3 outside the limits, worst ratio 1415.6216 (limits -0.30 to 0.30): A->X small (6.4 ns, 0.0005 pF) worst of the states: B=0 C=1, Liberty 15.7245, bench 0.0111 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__csth3_1 tt_025C_0v60 fall_power | <= 0 points | 3 outside the limits, worst ratio 1621.9682 (limits -0.30 to 0.30): A->X small (6.4 ns, 0.0005 pF) worst of the states: B=0 C=1, Liberty 36.744, bench 0.02264 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__buf_1 ss_n40C_0v60 fall_transition | <= 0 points | 1 outside the limits, worst ratio 2.1117 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.130015 pF) worst of the states: , Liberty 124337, bench 5.888e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__buf_1 ss_n40C_0v60 fall_power | <= 0 points | 1 outside the limits, worst ratio 0.6549 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.00806272 pF) worst of the states: , Liberty -0.000148524, bench -0.0004304 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_1 ss_n40C_0v60 fall_transition | <= 0 points | 9 outside the limits, worst ratio 2.3037 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.15565 pF) worst of the states: B=1 C=0, Liberty 173008, bench 7.51e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_1 ss_n40C_0v60 rise_power | <= 0 points | 3 outside the limits, worst ratio 0.4591 (limits -0.30 to 0.30): A->X small (120 ns, 0.0005 pF) worst of the states: B=1 C=0, Liberty 0.00106617, bench 0.0007307 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_1 ss_n40C_0v60 fall_power | <= 0 points | 8 outside the limits, worst ratio 7.5608 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.00882184 pF) worst of the states: B=0 C=1, Liberty 0.00227118, bench 0.0002653 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw211_1 ss_n40C_0v60 fall_transition | <= 0 points | 10 outside the limits, worst ratio 1.6643 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.177622 pF) when !B&!C, Liberty 102020, bench 6.13e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw211_1 ss_n40C_0v60 fall_power | <= 0 points | 8 outside the limits, worst ratio 1.6164 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.00942396 pF) worst of the states: B=1 C=0, Liberty 0.00032151, bench -0.0005216 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw211_1 ss_n40C_0v60 max_capacitance | <= 0 points | 1 outside the limits, worst ratio 0.0212 (limits 0.8 to 1.10): A->X worst transition at (4.1e+06 ns, max_capacitance 0.000902394 pF), Liberty 4.1e+06, bench 8.699e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__ha_1 ss_n40C_0v60 fall_transition | <= 0 points | 3 outside the limits, worst ratio 3.3180 (limits 0.80 to 1.25): B->SUM largest (4.1e+06 ns, 0.157481 pF) worst of the states: A=0, Liberty 201699, bench 6.079e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__ha_1 ss_n40C_0v60 rise_power | <= 0 points | 3 outside the limits, worst ratio 0.8815 (limits -0.30 to 0.30): B->COUT largest (4.1e+06 ns, 0.157481 pF) worst of the states: A=1, Liberty 0.0575727, bench 0.0306 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__ha_1 ss_n40C_0v60 fall_power | <= 0 points | 5 outside the limits, worst ratio 3.0568 (limits -0.30 to 0.30): B->SUM middle (22000 ns, 0.00887357 pF) worst of the states: A=1, Liberty 0.00241826, bench 0.0005961 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4_1 ss_n40C_0v60 cell_fall | <= 0 points | 2 outside the limits, worst ratio 1.3631 (limits 0.80 to 1.25): D->X middle (22000 ns, 0.00882184 pF) worst of the states: A=1 B=0 C=0, Liberty 1.4381e+06, bench 1.055e+06 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4_1 ss_n40C_0v60 fall_transition | <= 0 points | 12 outside the limits, worst ratio 6.9222 (limits 0.80 to 1.25): D->X largest (4.1e+06 ns, 0.15565 pF) when A&!B&!C, Liberty 897813, bench 1.297e+05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4_1 ss_n40C_0v60 rise_power | <= 0 points | 8 outside the limits, worst ratio 0.9873 (limits -0.30 to 0.30): D->X small (120 ns, 0.0005 pF) when !A&B&!C, Liberty 0.00145136, bench 0.0007303 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4_1 ss_n40C_0v60 fall_power | <= 0 points | 12 outside the limits, worst ratio 3.0064 (limits -0.30 to 0.30): D->X middle (22000 ns, 0.00882184 pF) when !A&!B&C, Liberty 0.00287781, bench 0.0007183 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4_1 ss_n40C_0v60 max_capacitance | <= 0 points | 1 outside the limits, worst ratio 0.0286 (limits 0.8 to 1.10): D->X worst transition at (4.1e+06 ns, max_capacitance 0.000685159 pF), Liberty 4.1e+06, bench 1.173e+05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th3of4_1 ss_n40C_0v60 cell_fall | <= 0 points | 3 outside the limits, worst ratio 0.7829 (limits 0.80 to 1.25): B->X small (120 ns, 0.0005 pF) worst of the states: A=0 C=1 D=1, Liberty 460431, bench 5.881e+05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th3of4_1 ss_n40C_0v60 fall_transition | <= 0 points | 9 outside the limits, worst ratio 4.3115 (limits 0.80 to 1.25): B->X largest (4.1e+06 ns, 0.15565 pF) when A&!C&D, Liberty 423303, bench 9.818e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th3of4_1 ss_n40C_0v60 rise_power | <= 0 points | 4 outside the limits, worst ratio 0.4483 (limits -0.30 to 0.30): B->X small (120 ns, 0.0005 pF) when A&C&!D, Liberty 0.00108682, bench 0.0007504 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th3of4_1 ss_n40C_0v60 fall_power | <= 0 points | 8 outside the limits, worst ratio 2.1278 (limits -0.30 to 0.30): B->X middle (22000 ns, 0.00882184 pF) when A&C&!D, Liberty 0.00154325, bench 0.0004934 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4lp_1 ss_n40C_0v60 fall_transition | <= 0 points | 12 outside the limits, worst ratio 3.2397 (limits 0.80 to 1.25): B->X small (120 ns, 0.0005 pF) worst of the states: A=1 C=0 D=0, Liberty 150579, bench 4.648e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4lp_1 ss_n40C_0v60 rise_power | <= 0 points | 4 outside the limits, worst ratio 0.7158 (limits -0.30 to 0.30): B->X small (120 ns, 0.0005 pF) when !A&C&!D, Liberty 0.00105607, bench 0.0006155 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4lp_1 ss_n40C_0v60 fall_power | <= 0 points | 12 outside the limits, worst ratio 2.0612 (limits -0.30 to 0.30): B->X middle (22000 ns, 0.00882184 pF) when !A&C&!D, Liberty 0.00295007, bench 0.0009637 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__th2of4lp_1 ss_n40C_0v60 max_capacitance | <= 0 points | 1 outside the limits, worst ratio 0.0141 (limits 0.8 to 1.10): B->X worst transition at (4.1e+06 ns, max_capacitance 0.000524362 pF), Liberty 4.1e+06, bench 5.764e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__buf_2 ss_n40C_0v60 fall_transition | <= 0 points | 1 outside the limits, worst ratio 1.8588 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.315867 pF) worst of the states: , Liberty 124021, bench 6.672e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__buf_2 ss_n40C_0v60 fall_power | <= 0 points | 1 outside the limits, worst ratio 0.5077 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.0125672 pF) worst of the states: , Liberty -0.000248192, bench -0.0005041 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__buf_4 ss_n40C_0v60 fall_transition | <= 0 points | 1 outside the limits, worst ratio 1.5183 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.561228 pF) worst of the states: , Liberty 112964, bench 7.44e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__buf_4 ss_n40C_0v60 fall_power | <= 0 points | 1 outside the limits, worst ratio 1.3012 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.0167515 pF) worst of the states: , Liberty 6.85019e-05, bench -0.0002274 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_2 ss_n40C_0v60 fall_transition | <= 0 points | 7 outside the limits, worst ratio 3.5495 (limits 0.80 to 1.25): B->X largest (4.1e+06 ns, 0.30488 pF) worst of the states: A=0 C=1, Liberty 283323, bench 7.982e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_2 ss_n40C_0v60 rise_power | <= 0 points | 3 outside the limits, worst ratio 0.3715 (limits -0.30 to 0.30): B->X small (120 ns, 0.0005 pF) when A&!C, Liberty 0.00173629, bench 0.001266 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_2 ss_n40C_0v60 fall_power | <= 0 points | 5 outside the limits, worst ratio 2.9900 (limits -0.30 to 0.30): B->X middle (22000 ns, 0.0123467 pF) worst of the states: A=1 C=0, Liberty 0.00148347, bench 0.0003718 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_4 ss_n40C_0v60 fall_transition | <= 0 points | 8 outside the limits, worst ratio 1.8072 (limits 0.80 to 1.25): B->X small (120 ns, 0.0005 pF) worst of the states: A=1 C=0, Liberty 179261, bench 9.919e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_4 ss_n40C_0v60 rise_power | <= 0 points | 6 outside the limits, worst ratio 0.7172 (limits -0.30 to 0.30): B->X small (120 ns, 0.0005 pF) when A&!C, Liberty 0.00372974, bench 0.002172 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maj3_4 ss_n40C_0v60 fall_power | <= 0 points | 3 outside the limits, worst ratio 1.1006 (limits -0.30 to 0.30): B->X middle (22000 ns, 0.0163505 pF) worst of the states: A=1 C=0, Liberty 0.00238423, bench 0.001135 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maji3_2 ss_n40C_0v60 rise_power | <= 0 points | 3 outside the limits, worst ratio 0.3879 (limits -0.30 to 0.30): A->Y largest (4.1e+06 ns, 0.30488 pF) when B&!C, Liberty 0.0802892, bench 0.05785 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__maji3_2 ss_n40C_0v60 fall_power | <= 0 points | 3 outside the limits, worst ratio 0.4898 (limits -0.30 to 0.30): A->Y middle (22000 ns, 0.0123467 pF) worst of the states: B=1 C=0, Liberty -0.00043706, bench -0.0008567 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw211_2 ss_n40C_0v60 fall_transition | <= 0 points | 7 outside the limits, worst ratio 1.5109 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.309458 pF) when !B&!C, Liberty 108151, bench 7.158e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw211_2 ss_n40C_0v60 fall_power | <= 0 points | 6 outside the limits, worst ratio 2.7304 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.012439 pF) worst of the states: B=1 C=0, Liberty 0.00041131, bench -0.0002377 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw2111_1 ss_n40C_0v60 fall_transition | <= 0 points | 14 outside the limits, worst ratio 4.3454 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.15565 pF) when !B&!C&D, Liberty 285188, bench 6.563e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__tw2111_1 ss_n40C_0v60 fall_power | <= 0 points | 14 outside the limits, worst ratio 5.6999 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.00882184 pF) worst of the states: B=1 C=1 D=0, Liberty 0.00129255, bench 2.591e-05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__fa_2 ss_n40C_0v60 fall_transition | <= 0 points | 18 outside the limits, worst ratio 1.8764 (limits 0.80 to 1.25): A->SUM small (120 ns, 0.0005 pF) worst of the states: B=0 CIN=0, Liberty 191766, bench 1.022e+05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__fa_2 ss_n40C_0v60 rise_power | <= 0 points | 20 outside the limits, worst ratio 1.9808 (limits -0.30 to 0.30): A->SUM small (120 ns, 0.0005 pF) when !B&!CIN, Liberty 0.00396747, bench 0.001331 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__fa_2 ss_n40C_0v60 fall_power | <= 0 points | 18 outside the limits, worst ratio 2.6541 (limits -0.30 to 0.30): A->SUM middle (22000 ns, 0.0121033 pF) when B&CIN, Liberty 0.00435564, bench 0.001192 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__schmittinv_1 ss_n40C_0v60 fall_transition | <= 0 points | 1 outside the limits, worst ratio 1.3600 (limits 0.80 to 1.25): A->Y largest (4.1e+06 ns, 0.181284 pF) worst of the states: , Liberty 458586, bench 3.372e+05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__schmittinv_1 ss_n40C_0v60 rise_power | <= 0 points | 1 outside the limits, worst ratio 0.5824 (limits -0.30 to 0.30): A->Y largest (4.1e+06 ns, 0.181284 pF) worst of the states: , Liberty 0.0585472, bench 0.037 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__schmittinv_1 ss_n40C_0v60 fall_power | <= 0 points | 2 outside the limits, worst ratio 1.0229 (limits -0.30 to 0.30): A->Y small (120 ns, 0.0005 pF) worst of the states: , Liberty 0.000184114, bench -4.319e-05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__schmittbuf_1 ss_n40C_0v60 fall_transition | <= 0 points | 1 outside the limits, worst ratio 2.0452 (limits 0.80 to 1.25): A->X largest (4.1e+06 ns, 0.130015 pF) worst of the states: , Liberty 123082, bench 6.018e+04 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__schmittbuf_1 ss_n40C_0v60 rise_power | <= 0 points | 2 outside the limits, worst ratio 0.6227 (limits -0.30 to 0.30): A->X small (120 ns, 0.0005 pF) worst of the states: , Liberty 0.00151935, bench 0.0009363 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__schmittbuf_1 ss_n40C_0v60 fall_power | <= 0 points | 2 outside the limits, worst ratio 2.1382 (limits -0.30 to 0.30): A->X middle (22000 ns, 0.00806272 pF) worst of the states: , Liberty 0.00142569, bench 0.0004543 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__csth3_1 ss_n40C_0v60 cell_rise | <= 0 points | 1 outside the limits, worst ratio 0.7509 (limits 0.80 to 1.25): C->X largest (4.1e+06 ns, 0.15565 pF) worst of the states: A=0 B=1, Liberty 1.60833e+06, bench 2.142e+06 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__csth3_1 ss_n40C_0v60 cell_fall | <= 0 points | 1 outside the limits, worst ratio 0.7922 (limits 0.80 to 1.25): C->X small (120 ns, 0.0005 pF) worst of the states: A=0 B=1, Liberty 109089, bench 1.377e+05 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__csth3_1 ss_n40C_0v60 rise_power | <= 0 points | 2 outside the limits, worst ratio -0.5030 (limits -0.30 to 0.30): C->X small (120 ns, 0.0005 pF) worst of the states: A=0 B=1, Liberty 0.00688854, bench 0.01386 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__csth3_1 ss_n40C_0v60 fall_power | <= 0 points | 3 outside the limits, worst ratio -0.4636 (limits -0.30 to 0.30): C->X small (120 ns, 0.0005 pF) worst of the states: A=1 B=0, Liberty 0.0150259, bench 0.02801 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |
| liberty_vs_bench | ils_hd__csth3_1 ss_n40C_0v60 max_capacitance | <= 0 points | 1 outside the limits, worst ratio 1.2118 (limits 0.8 to 1.10): C->X worst transition at (4.1e+06 ns, max_capacitance 0.0968117 pF), Liberty 4.1e+06, bench 4.968e+06 | reports/libcheck.md | specification S9.3 (0 Liberty points outside the independent bench's limits) |

## Every target

| target | figure | target value | checked | met |
|---|---|---|---|---|
| leak_tt_standard | standby leakage at tt 25 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.5x | 20 | 0 |
| leak_ss_standard | standby leakage at ss 100 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.5x | 20 | 0 |
| leak_tt_lp | standby leakage at tt 25 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.25x | 7 | 7 |
| leak_ss_lp | standby leakage at ss 100 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist) | <= 0.25x | 7 | 0 |
| leakx_tt_standard | standby leakage at tt, ours / nearest kit cell extracted from its layout like ours | <= 0.5x | 20 | 2 |
| leakx_ss_standard | standby leakage at ss, ours / nearest kit cell extracted from its layout like ours | <= 1.0x | 20 | 6 |
| leakx_tt_lp | standby leakage at tt, ours / nearest kit cell extracted from its layout like ours | <= 0.1x | 7 | 6 |
| leakx_ss_lp | standby leakage at ss, ours / nearest kit cell extracted from its layout like ours | <= 0.5x | 7 | 3 |
| vmin_lp | DC lowest supply (tt 25 C, 25 mV steps, every state within 10 % of the rails), lp variant minus its kit cell, both extracted | <= 25 mV | 12 | 11 |
| width_standard | cell width / nearest kit cell's width (kit LEF) | <= 1.0x | 21 | 12 |
| area_lp | lp variant area / nearest kit cell's area (kit LEF) | <= 1.25x | 7 | 4 |
| sites_release1 | sites of each release-1 cell, no wider than its release-1 width | <= per cell sites | 9 | 9 |
| sites_release2 | sites of the release-2 adders and tie cells | <= per cell sites | 4 | 3 |
| euler_proven | diffusion breaks of ilsynth's Euler ordering proven minimal (exhaustive, or the networks' lower bound reached): 1 when not proven | <= 0 | 26 | 23 |
| garble | a gate given a damaged copy of its input (missing, empty, truncated, one line garbled) passes: 1 (tests/garble/run.sh) | <= 0 | 135 | 133 |
| drive_delay | delay at the kit cell's middle slew and load, ours / kit cell's (tt Liberty), worst arc and edge | <= 1.1x | 9 | 7 |
| drive_transition | output transition at the kit cell's middle slew and load, \|ours / kit cell's - 1\| (tt Liberty), worst arc and edge | <= 10 % | 9 | 4 |
| kitnet_area_standard | cell area / the smallest kit-cell network of the same function (sum of kit LEF widths) | <= 0.7x | 5 | 0 |
| kitnet_area_lp | lp variant area / the smallest kit-cell network of the same function | <= 1.25x | 5 | 5 |
| kitnet_leak_tt_standard | standby leakage at tt 25 C, mean over input states, ours (R+C) / the kit network (kit SPICE netlist, simulated as a whole) | <= 0.5x | 5 | 0 |
| kitnet_leak_ss_standard | standby leakage at ss 100 C, mean over input states, ours (R+C) / the kit network (kit SPICE netlist, simulated as a whole) | <= 0.5x | 5 | 0 |
| kitnet_leak_tt_lp | standby leakage at tt 25 C, mean over input states, lp variant (R+C) / the kit network | <= 0.25x | 5 | 5 |
| kitnet_leak_ss_lp | standby leakage at ss 100 C, mean over input states, lp variant (R+C) / the kit network | <= 0.25x | 5 | 0 |
| kitnet_leakx_tt_lp | standby leakage at tt 25 C, mean over input states, lp variant (R+C) / the kit network, its kit cells extracted like ours | <= 0.1x | 5 | 4 |
| kitnet_leakx_ss_lp | standby leakage at ss 100 C, mean over input states, lp variant (R+C) / the kit network, its kit cells extracted like ours | <= 0.5x | 5 | 5 |
| pin_access | signal pins without an access point for the block router (OpenROAD pin_access on the cell alone, met1-met5) | <= 0 pins | 38 | 38 |
| char_mean | characteriser on the kit's own cells (layout extracted as ours) vs the kit Liberty: delay mean \|error\| | <= 5 % | 1 | 0 |
| char_worst | characteriser on the kit's own cells (layout extracted as ours) vs the kit Liberty: delay worst \|error\| | <= 20 % | 1 | 0 |
| synth_maj3_1 | synthesis of ils_hd__maj3_1, one core, time over inv_1's (same run, same core) | <= 42x inv_1 | 1 | 1 |
| synth_cell | synthesis of each library cell, one core, time over inv_1's (same run, same core) | <= 171x inv_1 | 38 | 37 |
| synth_library | the whole make of the library on 2 cores, wall time over inv_1's one-core time (same run) | <= 857x inv_1 | 1 | 1 |
| synth_scaling | each cell of the scaling series (tests/cases/scaling, 2 to 62 devices) placed and routed within the bench budget (BENCH_BUDGET tries), one core, time over inv_1's (same run, same core) | <= 342x inv_1 | 50 | 50 |
| ci_time | wall time of .ci/run (clean make test) on 2 cores | <= 3600 s | by .ci/run | - |
| ci_time_goal | wall time of .ci/run (clean make test) on 2 cores, the goal that leaves room to grow | <= 2100 s | by .ci/run | - |
| liberty_lv_cells_tt | every cell in the tt_025C_0v60 Liberty (1 = left out: cannot drive even the smallest load within the corner's max_transition) | <= 0 | 38 | 38 |
| liberty_lv_cells_ss | every cell in the ss_n40C_0v60 Liberty (1 = left out: its output does not settle within 1 % of the rail) | <= 0 | 38 | 23 |
| csth_static_tt | static current of a cell with a bias pin at tt 25 C, VDD 0.625 V (I0 = 10 nA), mean over input states / kit maj3_1 extracted, same supply | <= 0.5x | 1 | 0 |
| csth_static_ss | static current of a cell with a bias pin at ss 100 C, VDD 0.625 V, mean over input states / kit maj3_1 extracted, same supply | <= 0.5x | 1 | 0 |
| liberty_nominal_cells_tt | every cell in the tt_025C_1v80 Liberty (1 = left out: its output does not start at its rail) | <= 0 | 38 | 37 |
| liberty_nominal_cells_ss | every cell in the ss_100C_1v60 Liberty (1 = left out: its output does not start at its rail) | <= 0 | 38 | 37 |
| liberty_nominal_cells_ff | every cell in the ff_n40C_1v95 Liberty (1 = left out: its output does not start at its rail) | <= 0 | 38 | 37 |
| adders_vmin_tt | lowest supply at tt 25 C at which the adder is correct (every vector within 10 % of the rails, settling time scaled with the supply, 25 mV steps) | <= 175 mV | 2 | 2 |
| adders_leak_tt | adder standby leakage at tt 25 C 1.8 V, mean over the bench's input states, / the kit RCA's (eight kit fa_1, kit SPICE netlist) | <= 0.5x | 2 | 0 |
| adders_leak_ss | adder standby leakage at ss 100 C 1.6 V, mean over the bench's input states, / the kit RCA's (kit SPICE netlist) | <= 0.5x | 2 | 0 |
| adders_cla_faster | longest-carry S7 delay, lookahead / ripple-carry, worst over every supply measured (make test's and the sweep's) | <= 1.0x | 1 | 1 |
| adders_lp_leak_tt | lp adder standby leakage at tt 25 C 1.8 V, mean over the bench's input states, / the kit RCA's extracted like ours (eight kit fa_1 from the kit's layout, devices and C) | <= 0.25x | 2 | 2 |
| adders_lp_leak_ss | lp adder standby leakage at ss 100 C 1.6 V, mean over the bench's input states, / the kit RCA's extracted like ours | <= 0.5x | 2 | 0 |
| adders_lp_vmin_tt | lowest supply at tt 25 C at which the lp adder is correct (every vector within 10 % of the rails, settling time scaled with the supply, 25 mV steps) | <= 175 mV | 2 | 0 |
| adders_rc_lowest | longest carry (11111111 + 00000001) with the block's wiring R at the adder's stated lowest supply at tt: passes (1) or not (0), every output within 10 % of its rail at the end of its window | >= 1 | 4 | 2 |
| adders_sta_lv | OpenSTA with lib/ils_hd__tt_025C_0v60.lib on the routed adders against their transistor-level delay at tt 0.6 V (longest carry: S7 and COUT), \|difference\| | <= 15 % | 4 | 4 |
| schmitt_hysteresis | Schmitt cells: smallest VT+ - VT- over the corners (tt 25 C 1.8 V, ss 100 C 1.6 V, ff -40 C 1.95 V, tt 25 C 0.6 V), in VDD | >= 0.1VDD | 2 | 2 |
| flow_kit_corner | corner triples of a block with no kit Liberty at its corner (flow/spec.tcl: kit none) | <= 0 | 5 | 4 |
| todo_every_state | Liberty that holds in every input state: parts not built | <= 0 | 1 | 0 |
| todo_limits | A case just past every limit: parts not built | <= 0 | 2 | 0 |
| todo_density | Cells as dense as the kit's: parts not built | <= 0 | 2 | 0 |
| todo_folders | The folders show the architecture: parts not built | <= 0 | 1 | 0 |
| liberty_states | Liberty group without `when` under the worst side state run in full (maj3_1, tw211_1, th2of4_1, maj5_1 at tt_025C_1v80), largest shortfall over the table, per cell and entry type | <= 5 % | 16 | 13 |
| liberty_vs_bench | Liberty entries outside the independent bench's limits (cell_rise/fall, transitions, internal power, leakage per state, pin capacitance, timing_sense, function, max_capacitance, max_transition; the worst side state governs), points per cell, corner and entry | <= 0 points | 2542 | 2483 |
| reports_vs_bench | figures of the reports outside the independent bench's limits (lowest supply, VT+, VT-, hysteresis, its least over the corners, static current per state and mean, the adders' longest-carry delays and lowest supply with right static levels), rows per cell and figure | <= 0 rows | 63 | 63 |
