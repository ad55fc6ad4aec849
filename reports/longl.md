# The long-L trade

Each lp variant (long-L or size option, see README) next to its base cell. Leakage:
mean over input states from reports/leakage.csv; delay: mean and worst over
the arcs of reports/sim.md (10 fF load); area from the build.

| cell | W/L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps |
|---|---|---|---|---|---|---|---|
| ils_hd__maj3_1 | schematic | 8 | 10.010 | 3.403 | 6.332 | 315 / 438 | 510 / 730 |
| ils_hd__maj3lp_1 | pfet 0.79/0.25, nfet 0.42/0.18 | 10 | 12.512 | 0.334 | 3.990 | 430 / 518 | 683 / 795 |
| ils_hd__maji3_1 | schematic | 7 | 8.758 | 2.590 | 3.071 | 386 / 661 | 640 / 1093 |
| ils_hd__maji3lp_1 | pfet 1.0/0.18, nfet 0.42/0.18 | 8 | 10.010 | 0.387 | 2.814 | 282 / 374 | 454 / 551 |
| ils_hd__tw211_1 | schematic | 6 | 7.507 | 1.801 | 5.112 | 241 / 351 | 374 / 567 |
| ils_hd__tw211lp_1 | pfet 1.0/0.22, nfet 0.42/0.18 | 8 | 10.010 | 0.064 | 3.437 | 283 / 367 | 441 / 565 |
| ils_hd__th2of4_1 | schematic | 15 | 18.768 | 2.594 | 7.158 | 472 / 854 | 788 / 1454 |
| ils_hd__th2of4lp_1 | pfet 1.0/0.18, nfet 0.42/0.18 | 17 | 21.270 | 0.414 | 5.255 | 423 / 626 | 695 / 992 |
| ils_hd__th3of4_1 | schematic | 17 | 21.270 | 3.383 | 7.396 | 403 / 566 | 664 / 941 |
| ils_hd__th3of4lp_1 | pfet 0.79/0.25, nfet 0.42/0.18 | 19 | 23.773 | 0.341 | 6.069 | 553 / 667 | 906 / 1057 |
