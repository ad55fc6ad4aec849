# Synthesis time (make bench)

Written by `make bench` (scripts/bench.sh) on vm, 2026-12-16, 8 cores. Times are wall seconds of one single-threaded ilsynth process; targets and misses are in reports/unmet.md.

## Library cells (one at a time, on one core)

| cell | devices | stages | sites | netlist s | order s | place s | route s | layout s | total s |
|---|---|---|---|---|---|---|---|---|---|
| ils_hd__inv_1 | 2 | 1 | 3 | 0.11 | 0.00 | 0.06 | 0.01 | 0.55 | 0.73 |
| ils_hd__inv_2 | 4 | 1 | 3 | 0.07 | 0.00 | 0.20 | 0.02 | 0.54 | 0.84 |
| ils_hd__buf_1 | 4 | 2 | 3 | 0.07 | 0.00 | 0.26 | 0.96 | 0.55 | 1.84 |
| ils_hd__maj3_1 | 14 | 2 | 8 | 0.08 | 0.01 | 1.27 | 0.66 | 0.61 | 2.63 |
| ils_hd__maji3_1 | 12 | 1 | 7 | 0.07 | 0.00 | 0.90 | 0.04 | 0.60 | 1.61 |
| ils_hd__tw211_1 | 8 | 2 | 6 | 0.07 | 0.00 | 0.80 | 0.13 | 0.56 | 1.57 |
| ils_hd__maj3lp_1 | 14 | 2 | 15 | 0.07 | 0.00 | 1.28 | 3.07 | 0.72 | 5.14 |
| ils_hd__maji3lp_1 | 12 | 1 | 13 | 0.07 | 0.00 | 0.88 | 4.02 | 0.71 | 5.68 |
| ils_hd__tw211lp_1 | 8 | 2 | 10 | 0.07 | 0.00 | 0.80 | 0.08 | 0.59 | 1.55 |

The whole library `make` on 2 cores (taskset -c 0,1, from clean): 11.7 s.

## Scaling series (tests/cases/scaling, budget 120 s a cell)

Generated cells (scripts/gen_scaling.tcl): inverter chains (one stage per inverter), NAND-n and NOR-n (one stage), at-least-k-of-n networks with an output inverter, the paper's full adder from majority stages (two outputs). Built one per core, as many at once as cores. P&R is order + place + route; total adds netlist (xschem) and layout (Magic).

| cell | devices | stages | sites | P&R s | total s | result |
|---|---|---|---|---|---|---|
| atleast_2of3 | 14 | 2 | 8 | 2.28 | 3.25 | routed |
| atleast_2of4 | | | | | | not placed: atleast_2of4: route: over the budget of 120 s, no placement routed (18 of 132 tried, narrowest 16 sites) |
| atleast_3of4 | 26 | 2 | 18 | 110.41 | 111.59 | routed |
| atleast_2of5 | | | | | | not placed: atleast_2of5: route: over the budget of 120 s, no placement routed (2 of 196 tried, narrowest 27 sites) |
| atleast_3of5 | | | | | | not placed: atleast_3of5: route: over the budget of 120 s, no placement routed (5 of 276 tried, narrowest 31 sites) |
| fa_maj | | | | | | not placed: fa_maj: route: over the budget of 120 s, no placement routed (11 of 196 tried, narrowest 24 sites) |
| inv_chain_1 | 2 | 1 | 3 | 0.07 | 0.66 | routed |
| inv_chain_2 | 4 | 2 | 4 | 3.11 | 3.89 | routed |
| inv_chain_3 | 6 | 3 | 6 | 8.10 | 8.81 | routed |
| inv_chain_4 | 8 | 4 | 9 | 16.48 | 17.27 | routed |
| inv_chain_5 | 10 | 5 | 13 | 46.71 | 47.56 | routed |
| inv_chain_6 | 12 | 6 | 13 | 52.40 | 53.24 | routed |
| inv_chain_7 | 14 | 7 | 17 | 69.23 | 70.13 | routed |
| inv_chain_8 | 16 | 8 | 17 | 25.30 | 26.22 | routed |
| inv_chain_9 | 18 | 9 | 15 | 8.07 | 8.98 | routed |
| inv_chain_10 | 20 | 10 | 21 | 41.96 | 43.39 | routed |
| inv_chain_11 | 22 | 11 | 18 | 12.91 | 14.19 | routed |
| inv_chain_12 | 24 | 12 | 25 | 56.24 | 57.75 | routed |
| inv_chain_13 | 26 | 13 | 21 | 15.09 | 16.46 | routed |
| inv_chain_14 | 28 | 14 | 29 | 80.34 | 82.31 | routed |
| inv_chain_15 | 30 | 15 | 24 | 16.64 | 18.04 | routed |
| inv_chain_16 | 32 | 16 | 34 | 89.90 | 91.66 | routed |
| inv_chain_17 | 34 | 17 | 27 | 28.56 | 30.30 | routed |
| inv_chain_18 | 36 | 18 | 38 | 99.07 | 101.23 | routed |
| inv_chain_19 | 38 | 19 | 30 | 25.56 | 27.19 | routed |
| inv_chain_20 | 40 | 20 | 42 | 100.62 | 103.30 | routed |
| inv_chain_21 | 42 | 21 | 33 | 25.92 | 27.55 | routed |
| inv_chain_22 | | | | | | not placed: inv_chain_22: route: over the budget of 120 s, no placement routed (12 of 204 tried, narrowest 33 sites) |
| inv_chain_23 | 46 | 23 | 36 | 35.45 | 37.33 | routed |
| inv_chain_24 | | | | | | not placed: inv_chain_24: route: over the budget of 120 s, no placement routed (9 of 220 tried, narrowest 36 sites) |
| inv_chain_25 | 50 | 25 | 39 | 40.97 | 42.93 | routed |
| inv_chain_26 | | | | | | not placed: inv_chain_26: route: over the budget of 120 s, no placement routed (9 of 236 tried, narrowest 39 sites) |
| inv_chain_27 | 54 | 27 | 42 | 48.99 | 51.19 | routed |
| inv_chain_28 | | | | | | not placed: inv_chain_28: route: over the budget of 120 s, no placement routed (9 of 252 tried, narrowest 42 sites) |
| inv_chain_29 | 58 | 29 | 45 | 58.01 | 60.49 | routed |
| inv_chain_30 | | | | | | not placed: inv_chain_30: route: over the budget of 120 s, no placement routed (5 of 268 tried, narrowest 45 sites) |
| nand_2 | 4 | 1 | 3 | 0.16 | 0.81 | routed |
| nand_3 | 6 | 1 | 5 | 4.47 | 5.12 | routed |
| nand_4 | 8 | 1 | 8 | 7.11 | 7.78 | routed |
| nand_5 | 10 | 1 | 10 | 13.35 | 14.06 | routed |
| nand_6 | 12 | 1 | 12 | 16.44 | 17.22 | routed |
| nand_7 | 14 | 1 | 14 | 19.38 | 20.20 | routed |
| nand_8 | 16 | 1 | 16 | 15.89 | 16.86 | routed |
| nor_2 | 4 | 1 | 3 | 0.33 | 0.94 | routed |
| nor_3 | 6 | 1 | 5 | 4.93 | 5.54 | routed |
| nor_4 | 8 | 1 | 8 | 9.11 | 9.76 | routed |
| nor_5 | 10 | 1 | 10 | 13.41 | 14.09 | routed |
| nor_6 | 12 | 1 | 12 | 19.54 | 20.23 | routed |
| nor_7 | 14 | 1 | 14 | 18.63 | 19.40 | routed |
| nor_8 | 16 | 1 | 16 | 67.21 | 67.81 | routed |

## Growth: P&R seconds ~ devices^b (least squares on the routed cells)

| family | routed cells | devices | b |
|---|---|---|---|
| atleast | 2 | 14-26 | - |
| all | 41 | 2-58 | 1.56 |
| inv_chain | 25 | 2-58 | 1.29 |
| nand | 7 | 4-16 | 3.09 |
| nor | 7 | 4-16 | 3.2 |

Not placed and routed within the budget or at all: 9 of 50 (atleast_2of4, atleast_2of5, atleast_3of5, fa_maj, inv_chain_22, inv_chain_24, inv_chain_26, inv_chain_28, inv_chain_30).
