# Synthesis time (make bench)

Written by `make bench` (scripts/bench.sh) on vm, 2026-12-16, 8 cores. Times are wall seconds of one single-threaded ilsynth process; targets and misses are in reports/unmet.md.

## Library cells (one at a time, on one core)

| cell | devices | stages | sites | netlist s | order s | place s | route s | layout s | total s |
|---|---|---|---|---|---|---|---|---|---|
| ils_hd__inv_1 | 2 | 1 | 3 | 0.06 | 0.00 | 0.03 | 0.01 | 0.56 | 0.65 |
| ils_hd__inv_2 | 4 | 1 | 3 | 0.06 | 0.00 | 0.11 | 0.02 | 0.54 | 0.74 |
| ils_hd__buf_1 | 4 | 2 | 3 | 0.06 | 0.00 | 0.23 | 0.58 | 0.53 | 1.40 |
| ils_hd__maj3_1 | 14 | 2 | 8 | 0.07 | 0.00 | 0.80 | 0.65 | 0.61 | 2.14 |
| ils_hd__maji3_1 | 12 | 1 | 7 | 0.06 | 0.00 | 0.46 | 0.03 | 0.56 | 1.12 |
| ils_hd__tw211_1 | 8 | 2 | 6 | 0.05 | 0.00 | 0.42 | 0.12 | 0.56 | 1.16 |
| ils_hd__maj3lp_1 | 14 | 2 | 15 | 0.06 | 0.00 | 0.72 | 2.35 | 0.70 | 3.84 |
| ils_hd__maji3lp_1 | 12 | 1 | 13 | 0.05 | 0.00 | 0.41 | 3.30 | 0.62 | 4.38 |
| ils_hd__tw211lp_1 | 8 | 2 | 10 | 0.05 | 0.00 | 0.34 | 0.07 | 0.52 | 0.98 |

The whole library `make` on 2 cores (taskset -c 0,1, from clean): 19.4 s.

## Scaling series (tests/cases/scaling, budget 120 s a cell)

Generated cells (scripts/gen_scaling.tcl): inverter chains (one stage per inverter), NAND-n and NOR-n (one stage), at-least-k-of-n networks with an output inverter, the paper's full adder from majority stages (two outputs). Built one per core, as many at once as cores. P&R is order + place + route; total adds netlist (xschem) and layout (Magic).

| cell | devices | stages | sites | P&R s | total s | result |
|---|---|---|---|---|---|---|
| atleast_2of3 | 14 | 2 | 8 | 2.31 | 3.10 | routed |
| atleast_2of4 | 26 | 2 | 17 | 35.28 | 36.31 | routed |
| atleast_3of4 | 26 | 2 | 18 | 35.68 | 36.60 | routed |
| atleast_2of5 | | | | | | not placed: atleast_2of5: route: over the budget of 120 s, no placement routed (2 of 196 tried, 2 widened, narrowest 27 sites) |
| atleast_3of5 | 62 | 2 | 37 | 80.65 | 82.07 | routed |
| fa_maj | 42 | 6 | 30 | 65.15 | 66.40 | routed |
| inv_chain_1 | 2 | 1 | 3 | 0.09 | 0.93 | routed |
| inv_chain_2 | 4 | 2 | 4 | 3.06 | 3.71 | routed |
| inv_chain_3 | 6 | 3 | 6 | 6.32 | 6.99 | routed |
| inv_chain_4 | 8 | 4 | 8 | 7.09 | 7.85 | routed |
| inv_chain_5 | 10 | 5 | 11 | 25.34 | 26.10 | routed |
| inv_chain_6 | 12 | 6 | 12 | 27.69 | 28.46 | routed |
| inv_chain_7 | 14 | 7 | 14 | 33.18 | 33.91 | routed |
| inv_chain_8 | 16 | 8 | 13 | 6.23 | 7.13 | routed |
| inv_chain_9 | 18 | 9 | 15 | 4.56 | 5.46 | routed |
| inv_chain_10 | 20 | 10 | 16 | 13.12 | 14.76 | routed |
| inv_chain_11 | 22 | 11 | 18 | 5.17 | 6.37 | routed |
| inv_chain_12 | 24 | 12 | 19 | 16.84 | 18.10 | routed |
| inv_chain_13 | 26 | 13 | 21 | 6.24 | 7.51 | routed |
| inv_chain_14 | 28 | 14 | 22 | 20.26 | 21.33 | routed |
| inv_chain_15 | 30 | 15 | 24 | 6.53 | 7.97 | routed |
| inv_chain_16 | 32 | 16 | 25 | 22.93 | 24.08 | routed |
| inv_chain_17 | 34 | 17 | 27 | 9.96 | 11.25 | routed |
| inv_chain_18 | 36 | 18 | 28 | 29.58 | 30.93 | routed |
| inv_chain_19 | 38 | 19 | 30 | 9.46 | 11.00 | routed |
| inv_chain_20 | 40 | 20 | 31 | 29.75 | 31.19 | routed |
| inv_chain_21 | 42 | 21 | 33 | 11.05 | 12.86 | routed |
| inv_chain_22 | 44 | 22 | 34 | 40.78 | 42.20 | routed |
| inv_chain_23 | 46 | 23 | 36 | 15.11 | 16.71 | routed |
| inv_chain_24 | 48 | 24 | 37 | 55.87 | 57.42 | routed |
| inv_chain_25 | 50 | 25 | 39 | 14.80 | 16.50 | routed |
| inv_chain_26 | 52 | 26 | 40 | 55.59 | 57.56 | routed |
| inv_chain_27 | 54 | 27 | 42 | 17.32 | 19.65 | routed |
| inv_chain_28 | 56 | 28 | 43 | 47.94 | 49.94 | routed |
| inv_chain_29 | 58 | 29 | 45 | 20.51 | 22.74 | routed |
| inv_chain_30 | 60 | 30 | 46 | 70.64 | 72.77 | routed |
| nand_2 | 4 | 1 | 3 | 0.08 | 0.66 | routed |
| nand_3 | 6 | 1 | 5 | 2.65 | 3.24 | routed |
| nand_4 | 8 | 1 | 7 | 3.82 | 4.66 | routed |
| nand_5 | 10 | 1 | 8 | 1.86 | 2.74 | routed |
| nand_6 | 12 | 1 | 10 | 2.59 | 3.30 | routed |
| nand_7 | 14 | 1 | 11 | 3.83 | 4.49 | routed |
| nand_8 | 16 | 1 | 12 | 4.60 | 5.42 | routed |
| nor_2 | 4 | 1 | 3 | 0.49 | 1.25 | routed |
| nor_3 | 6 | 1 | 5 | 1.38 | 2.06 | routed |
| nor_4 | 8 | 1 | 7 | 2.24 | 3.01 | routed |
| nor_5 | 10 | 1 | 8 | 2.10 | 2.92 | routed |
| nor_6 | 12 | 1 | 10 | 2.85 | 3.51 | routed |
| nor_7 | 14 | 1 | 11 | 3.25 | 3.90 | routed |
| nor_8 | 16 | 1 | 12 | 4.70 | 5.37 | routed |

## Growth: P&R seconds ~ devices^b (least squares on the routed cells)

| family | routed cells | devices | b |
|---|---|---|---|
| atleast | 4 | 14-62 | 2.25 |
| all | 49 | 2-62 | 1.46 |
| fa_maj | 1 | 42-42 | - |
| inv_chain | 30 | 2-60 | 1.07 |
| nand | 7 | 4-16 | 2.23 |
| nor | 7 | 4-16 | 1.44 |

Not placed and routed within the budget or at all: 1 of 50 (atleast_2of5).
