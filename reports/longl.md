# The long-L trade

Each lp variant (long-L option, see README) next to its base cell. Leakage:
mean over input states from reports/leakage.csv; delay: mean and worst over
the arcs of reports/sim.md (10 fF load); area from the build.

| cell | L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps |
|---|---|---|---|---|---|---|---|
| ils_hd__maj3_1 | 0.15 | 8 | 10.010 | 3.403 | 6.332 | 315 / 438 | 510 / 730 |
| ils_hd__maj3lp_1 | 0.35 | 15 | 18.768 | 1.551 | 12.092 | 815 / 1251 | 1246 / 1845 |
| ils_hd__maji3_1 | 0.15 | 7 | 8.758 | 2.590 | 3.071 | 386 / 661 | 640 / 1093 |
| ils_hd__maji3lp_1 | 0.35 | 13 | 16.266 | 1.448 | 8.640 | 853 / 1627 | 1253 / 2312 |
| ils_hd__tw211_1 | 0.15 | 6 | 7.507 | 1.801 | 5.112 | 241 / 351 | 374 / 567 |
| ils_hd__tw211lp_1 | 0.35 | 10 | 12.512 | 0.787 | 8.777 | 595 / 931 | 887 / 1365 |
