# The long-L trade

Each lp variant (long-L option, see README) next to its base cell. Leakage:
mean over input states from reports/leakage.csv; delay: mean and worst over
the arcs of reports/sim.md (10 fF load); area from the build.

| cell | L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps |
|---|---|---|---|---|---|---|---|
| ils_hd__maj3_1 | 0.15 | 10 | 12.512 | 3.402 | 6.536 | 314 / 437 | 508 / 728 |
| ils_hd__maj3lp_1 | 0.35 | 16 | 20.019 | 1.551 | 12.527 | 836 / 1282 | 1279 / 1892 |
| ils_hd__maji3_1 | 0.15 | 8 | 10.010 | 2.591 | 3.238 | 404 / 696 | 671 / 1152 |
| ils_hd__maji3lp_1 | 0.35 | 14 | 17.517 | 1.447 | 8.993 | 880 / 1658 | 1293 / 2357 |
| ils_hd__tw211_1 | 0.15 | 8 | 10.010 | 1.803 | 5.380 | 247 / 374 | 386 / 606 |
| ils_hd__tw211lp_1 | 0.35 | 12 | 15.014 | 0.787 | 9.191 | 623 / 996 | 931 / 1464 |
