# The long-L trade

Each lp variant (long-L option, see README) next to its base cell. Leakage:
mean over input states from reports/leakage.csv; delay: mean and worst over
the arcs of reports/sim.md (10 fF load); area from the build.

| cell | L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps |
|---|---|---|---|---|---|---|---|
| ils_hd__maj3_1 | 0.15 | 8 | 10.010 | 3.403 | 6.332 | 314 / 437 | 509 / 728 |
| ils_hd__maj3lp_1 | 0.35 | 15 | 18.768 | 1.551 | 12.092 | 813 / 1246 | 1242 / 1839 |
| ils_hd__maji3_1 | 0.15 | 7 | 8.758 | 2.589 | 3.074 | 400 / 689 | 664 / 1139 |
| ils_hd__maji3lp_1 | 0.35 | 13 | 16.266 | 1.446 | 8.635 | 871 / 1639 | 1278 / 2328 |
| ils_hd__tw211_1 | 0.15 | 6 | 7.507 | 1.801 | 5.113 | 237 / 354 | 370 / 571 |
| ils_hd__tw211lp_1 | 0.35 | 10 | 12.512 | 0.787 | 8.776 | 590 / 933 | 883 / 1367 |
