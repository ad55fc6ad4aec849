# The long-L trade

Each lp variant (long-L option, see README) next to its base cell. Leakage:
mean over input states from reports/leakage.csv; delay: mean and worst over
the arcs of reports/sim.md (10 fF load); area from the build.

| cell | L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps |
|---|---|---|---|---|---|---|---|
| ils_hd__maj3_1 | 0.15 | 9 | 11.261 | 3.405 | 6.593 | 321 / 455 | 521 / 761 |
| ils_hd__maj3lp_1 | 0.35 | 15 | 18.768 | 1.551 | 12.092 | 833 / 1279 | 1273 / 1885 |
| ils_hd__maji3_1 | 0.15 | 8 | 10.010 | 2.592 | 3.336 | 387 / 669 | 641 / 1108 |
| ils_hd__maji3lp_1 | 0.35 | 13 | 16.266 | 1.446 | 8.635 | 871 / 1639 | 1278 / 2328 |
| ils_hd__tw211_1 | 0.15 | 7 | 8.758 | 1.801 | 5.113 | 236 / 352 | 368 / 568 |
| ils_hd__tw211lp_1 | 0.35 | 10 | 12.512 | 0.787 | 8.776 | 590 / 933 | 883 / 1367 |
