# Synthesis time (make bench)

Written by `make bench` (scripts/bench.sh) on vm, 2026-12-16, 8 cores. Times are wall seconds of one single-threaded ilsynth process; targets and misses are in reports/unmet.md.

## Library cells (one at a time, on one core)

| cell | devices | stages | sites | netlist s | order s | place s | route s | layout s | total s |
|---|---|---|---|---|---|---|---|---|---|
| ils_hd__inv_1 | 2 | 1 | 3 | 0.08 | 0.00 | 0.03 | 0.00 | 0.48 | 0.60 |
| ils_hd__inv_2 | 4 | 1 | 3 | 0.06 | 0.00 | 0.10 | 0.02 | 0.54 | 0.71 |
| ils_hd__buf_1 | 4 | 2 | 3 | 0.06 | 0.00 | 0.16 | 0.55 | 0.54 | 1.32 |
| ils_hd__maj3_1 | 14 | 2 | 8 | 0.06 | 0.00 | 0.80 | 0.67 | 0.56 | 2.09 |
| ils_hd__maji3_1 | 12 | 1 | 7 | 0.08 | 0.00 | 0.62 | 0.03 | 0.48 | 1.22 |
| ils_hd__tw211_1 | 8 | 2 | 6 | 0.04 | 0.00 | 0.28 | 0.08 | 0.50 | 0.90 |
| ils_hd__maj3lp_1 | 14 | 2 | 15 | 0.05 | 0.01 | 0.64 | 2.49 | 0.69 | 3.88 |
| ils_hd__maji3lp_1 | 12 | 1 | 13 | 0.07 | 0.00 | 0.50 | 3.61 | 0.56 | 4.74 |
| ils_hd__tw211lp_1 | 8 | 2 | 10 | 0.06 | 0.00 | 0.30 | 0.05 | 0.62 | 1.02 |

The whole library `make` on 2 cores (taskset -c 0,1, from clean): 12.0 s.

## Scaling series (tests/cases/scaling, budget 120 s a cell)

Generated cells (scripts/gen_scaling.tcl): inverter chains (one stage per inverter), NAND-n and NOR-n (one stage), at-least-k-of-n networks with an output inverter, the paper's full adder from majority stages (two outputs). Built one per core, as many at once as cores. P&R is order + place + route; total adds netlist (xschem) and layout (Magic).

| cell | devices | stages | sites | P&R s | total s | result |
|---|---|---|---|---|---|---|
| atleast_2of3 | 14 | 2 | 8 | 1.55 | 2.37 | routed |
| atleast_2of4 | | | | | | not placed: atleast_2of4: route: over the budget of 120 s, no placement routed (30 of 66 tried, narrowest 16 sites) |
| atleast_3of4 | | | | | | not placed: atleast_3of4: route: over the budget of 120 s, no placement routed (26 of 66 tried, narrowest 16 sites) |
| atleast_2of5 | | | | | | not placed: atleast_2of5: route: over the budget of 120 s, no placement routed (1 of 98 tried, narrowest 27 sites) |
| atleast_3of5 | | | | | | not placed: atleast_3of5: route: over the budget of 120 s, no placement routed (6 of 138 tried, narrowest 31 sites) |
| fa_maj | | | | | | not placed: fa_maj: route: over the budget of 120 s, no placement routed (20 of 98 tried, narrowest 24 sites) |
| inv_chain_1 | 2 | 1 | 3 | 0.06 | 0.70 | routed |
| inv_chain_2 | 4 | 2 | 4 | 2.60 | 3.42 | routed |
| inv_chain_3 | 6 | 3 | 7 | 5.40 | 6.15 | routed |
| inv_chain_4 | 8 | 4 | 9 | 11.75 | 12.60 | routed |
| inv_chain_5 | 10 | 5 | 9 | 67.54 | 68.42 | routed |
| inv_chain_6 | 12 | 6 | 13 | 44.40 | 45.42 | routed |
| inv_chain_7 | 14 | 7 | 12 | 100.12 | 100.92 | routed |
| inv_chain_8 | 16 | 8 | 17 | 19.29 | 20.37 | routed |
| inv_chain_9 | 18 | 9 | 15 | 7.57 | 8.59 | routed |
| inv_chain_10 | 20 | 10 | 21 | 25.88 | 26.92 | routed |
| inv_chain_11 | 22 | 11 | 18 | 8.96 | 9.91 | routed |
| inv_chain_12 | 24 | 12 | 25 | 32.62 | 34.20 | routed |
| inv_chain_13 | 26 | 13 | 21 | 10.30 | 11.45 | routed |
| inv_chain_14 | 28 | 14 | 29 | 58.39 | 60.38 | routed |
| inv_chain_15 | 30 | 15 | 24 | 13.62 | 15.16 | routed |
| inv_chain_16 | 32 | 16 | 34 | 70.85 | 72.91 | routed |
| inv_chain_17 | 34 | 17 | 27 | 27.86 | 29.82 | routed |
| inv_chain_18 | 36 | 18 | 38 | 77.05 | 79.30 | routed |
| inv_chain_19 | 38 | 19 | 30 | 28.49 | 30.39 | routed |
| inv_chain_20 | 40 | 20 | 42 | 73.57 | 75.91 | routed |
| inv_chain_21 | 42 | 21 | 33 | 27.18 | 28.85 | routed |
| inv_chain_22 | 44 | 22 | 46 | 109.66 | 112.52 | routed |
| inv_chain_23 | 46 | 23 | 36 | 35.25 | 37.09 | routed |
| inv_chain_24 | | | | | | not placed: inv_chain_24: route: over the budget of 120 s, no placement routed (16 of 110 tried, narrowest 36 sites) |
| inv_chain_25 | 50 | 25 | 39 | 40.13 | 42.18 | routed |
| inv_chain_26 | | | | | | not placed: inv_chain_26: route: over the budget of 120 s, no placement routed (17 of 118 tried, narrowest 39 sites) |
| inv_chain_27 | 54 | 27 | 42 | 46.09 | 48.28 | routed |
| inv_chain_28 | 56 | 28 | 58 | 122.51 | 127.05 | routed |
| inv_chain_29 | 58 | 29 | 45 | 53.19 | 55.82 | routed |
| inv_chain_30 | | | | | | not placed: inv_chain_30: route: over the budget of 120 s, no placement routed (12 of 134 tried, narrowest 45 sites) |
| nand_2 | 4 | 1 | 3 | 0.13 | 0.90 | routed |
| nand_3 | 6 | 1 | 5 | 2.64 | 3.39 | routed |
| nand_4 | 8 | 1 | 8 | 7.12 | 7.91 | routed |
| nand_5 | 10 | 1 | 10 | 14.54 | 15.51 | routed |
| nand_6 | 12 | 1 | 12 | 17.65 | 18.59 | routed |
| nand_7 | 14 | 1 | 14 | 20.63 | 21.70 | routed |
| nand_8 | 16 | 1 | 16 | 19.51 | 20.56 | routed |
| nor_2 | 4 | 1 | 3 | 0.34 | 1.19 | routed |
| nor_3 | 6 | 1 | 6 | 5.93 | 6.78 | routed |
| nor_4 | 8 | 1 | 8 | 9.13 | 10.03 | routed |
| nor_5 | 10 | 1 | 10 | 15.97 | 16.78 | routed |
| nor_6 | 12 | 1 | 12 | 20.43 | 21.29 | routed |
| nor_7 | 14 | 1 | 14 | 20.14 | 21.05 | routed |
| nor_8 | | | | | | not placed: nor_8: cannot be placed and routed: nor_8: cannot be routed on li1 in 17 sites (8 attempts) |

## Growth: P&R seconds ~ devices^b (least squares on the routed cells)

| family | routed cells | devices | b |
|---|---|---|---|
| atleast | 1 | 14-14 | - |
| all | 41 | 2-58 | 1.56 |
| inv_chain | 27 | 2-58 | 1.37 |
| nand | 7 | 4-16 | 3.49 |
| nor | 6 | 4-14 | 3.09 |

Not placed and routed within the budget or at all: 9 of 50 (atleast_2of4, atleast_3of4, atleast_2of5, atleast_3of5, fa_maj, inv_chain_24, inv_chain_26, inv_chain_30, nor_8).
