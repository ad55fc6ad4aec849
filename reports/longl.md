# The long-L trade

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Each lp variant (long-L or size option, see docs/guide.md) next to its base cell. Leakage:
mean over input states from reports/leakage.csv; delay: mean and worst over
the arcs of reports/sim.md (10 fF load); area from the build. Beside each, the
nearest kit cell extracted like ours (its mean leakage over the same states, and ours
over it); a threshold cell no kit cell matches has its kit network instead
(reports/kitnet.md): "-" here.

| cell | W/L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps | kit cell | kit leak tt / ss pA | ours/kit tt / ss |
|---|---|---|---|---|---|---|---|---|---|---|
| ils_hd__maj3_1 | schematic | 8 | 10.010 | 3.403 | 6.332 | 315 / 438 | 510 / 730 | sky130_fd_sc_hd__maj3_1 | 3.403 / 6.442 | 1.00 / 0.98 |
| ils_hd__maj3lp_1 | pfet 0.79/0.25, nfet 0.42/0.18 | 10 | 12.512 | 0.334 | 3.990 | 430 / 518 | 683 / 795 | sky130_fd_sc_hd__maj3_1 | 3.403 / 6.442 | 0.10 / 0.62 |
| ils_hd__maji3_1 | schematic | 7 | 8.758 | 2.590 | 3.071 | 386 / 661 | 640 / 1093 | sky130_fd_sc_hd__maj3_1 | 3.403 / 6.442 | 0.76 / 0.48 |
| ils_hd__maji3lp_1 | pfet 1.0/0.18, nfet 0.42/0.18 | 8 | 10.010 | 0.387 | 2.814 | 280 / 371 | 450 / 546 | sky130_fd_sc_hd__maj3_1 | 3.403 / 6.442 | 0.11 / 0.44 |
| ils_hd__tw211_1 | schematic | 6 | 7.507 | 1.801 | 5.112 | 241 / 351 | 374 / 567 | sky130_fd_sc_hd__a21o_1 | 1.476 / 7.467 | 1.22 / 0.68 |
| ils_hd__tw211lp_1 | pfet 1.0/0.22, nfet 0.42/0.18 | 8 | 10.010 | 0.064 | 3.437 | 284 / 369 | 442 / 567 | sky130_fd_sc_hd__a21o_1 | 1.476 / 7.467 | 0.04 / 0.46 |
| ils_hd__th2of4_1 | schematic | 15 | 18.768 | 2.592 | 7.428 | 474 / 862 | 794 / 1472 | - | - | - |
| ils_hd__th2of4lp_1 | pfet 1.0/0.18, nfet 0.42/0.18 | 17 | 21.270 | 0.416 | 5.055 | 430 / 640 | 706 / 1013 | - | - | - |
| ils_hd__th3of4_1 | schematic | 14 | 17.517 | 3.384 | 5.930 | 394 / 550 | 643 / 912 | - | - | - |
| ils_hd__th3of4lp_1 | pfet 1.0/0.22, nfet 0.42/0.18 | 18 | 22.522 | 0.116 | 5.953 | 470 / 561 | 791 / 998 | - | - | - |
| ils_hd__maj5_1 | schematic | 25 | 31.280 | 4.011 | 10.598 | 648 / 1180 | 1099 / 2021 | - | - | - |
| ils_hd__maj5lp_1 | pfet 1.0/0.22, nfet 0.42/0.18 | 26 | 32.531 | 0.129 | 8.554 | 709 / 1003 | 1203 / 1578 | - | - | - |
| ils_hd__inv_1 | schematic | 3 | 3.754 | 0.811 | 3.255 | 104 / 140 | 138 / 182 | sky130_fd_sc_hd__inv_1 | 0.811 / 3.242 | 1.00 / 1.00 |
| ils_hd__invlp_1 | pfet 1.0/0.22, nfet 0.42/0.18 | 3 | 3.754 | 0.034 | 1.385 | 142 / 182 | 206 / 251 | sky130_fd_sc_hd__inv_1 | 0.811 / 3.242 | 0.04 / 0.43 |
| ils_hd__buf_1 | schematic | 3 | 3.754 | 1.532 | 4.284 | 159 / 175 | 222 / 244 | sky130_fd_sc_hd__buf_1 | 1.532 / 4.258 | 1.00 / 1.01 |
| ils_hd__buflp_1 | pfet 1.0/0.22, nfet 0.42/0.18 | 4 | 5.005 | 0.069 | 2.770 | 201 / 215 | 304 / 320 | sky130_fd_sc_hd__buf_1 | 1.531 / 4.258 | 0.04 / 0.65 |
| ils_hd__ha_1 | schematic | 10 | 12.512 | 4.843 | 9.360 | 294 / 403 | 462 / 628 | sky130_fd_sc_hd__ha_1 | 4.839 / 9.433 | 1.00 / 0.99 |
| ils_hd__halp_1 | pfet 0.9/0.25, nfet 0.42/0.18 | 11 | 13.763 | 0.215 | 5.467 | 383 / 520 | 605 / 807 | sky130_fd_sc_hd__ha_1 | 4.843 / 9.444 | 0.04 / 0.58 |
| ils_hd__fa_1 | schematic | 32 | 40.038 | 9.452 | 16.932 | 721 / 1409 | 1207 / 2379 | sky130_fd_sc_hd__fa_1 | 4.837 / 10.467 | 1.95 / 1.62 |
| ils_hd__falp_1 | pfet 1.0/0.22, nfet 0.42/0.18 | 33 | 41.290 | 0.274 | 13.513 | 763 / 1236 | 1251 / 1960 | sky130_fd_sc_hd__fa_1 | 4.838 / 10.467 | 0.06 / 1.29 |
| ils_hd__tw2111_1 | schematic | 9 | 11.261 | 2.546 | 5.040 | 320 / 600 | 515 / 1012 | - | - | - |
| ils_hd__tw2111lp_1 | pfet 1.0/0.25, nfet 0.42/0.18 | 12 | 15.014 | 0.040 | 3.543 | 380 / 607 | 616 / 967 | - | - | - |
| ils_hd__tw22111_1 | schematic | 14 | 17.517 | 3.432 | 7.028 | 477 / 886 | 789 / 1495 | - | - | - |
| ils_hd__tw22111lp_1 | pfet 1.0/0.25, nfet 0.42/0.18, XM10 XM11 XM12 XM13 XM14 XM15 XM16 XM17 XM18 0.9/0.2 | 18 | 22.522 | 0.350 | 6.633 | 548 / 812 | 902 / 1260 | - | - | - |
