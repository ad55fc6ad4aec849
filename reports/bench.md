# Synthesis time (make bench)

Written by `make bench` (scripts/bench.sh) on vm, 2026-12-17, 8 cores. Times are wall seconds of one single-threaded ilsynth process pinned to one core; cpu s is the CPU time it and the tools it ran took (on a machine shared with other work the two differ; load average over the last 15 minutes when this was written: 3.64). Targets and misses are in reports/unmet.md.

## Library cells (one build per core at a time)

| cell | devices | stages | sites | netlist s | order s | place s | route s | layout s | total s | cpu s |
|---|---|---|---|---|---|---|---|---|---|---|
| ils_hd__inv_1 | 2 | 1 | 3 | 0.04 | 0.00 | 0.02 | 0.00 | 0.33 | 0.40 | 0.39 |
| ils_hd__inv_2 | 4 | 1 | 3 | 0.05 | 0.00 | 0.08 | 0.01 | 0.39 | 0.54 | 0.52 |
| ils_hd__buf_1 | 4 | 2 | 3 | 0.05 | 0.00 | 0.16 | 0.44 | 0.33 | 0.98 | 0.97 |
| ils_hd__maj3_1 | 14 | 2 | 8 | 0.06 | 0.00 | 0.51 | 0.52 | 0.51 | 1.60 | 2.03 |
| ils_hd__maji3_1 | 12 | 1 | 7 | 0.06 | 0.00 | 0.39 | 0.04 | 0.42 | 0.91 | 0.96 |
| ils_hd__tw211_1 | 8 | 2 | 6 | 0.04 | 0.00 | 0.26 | 0.08 | 0.48 | 0.86 | 0.85 |
| ils_hd__maj3lp_1 | 14 | 2 | 10 | 0.06 | 0.00 | 0.55 | 0.13 | 0.43 | 1.18 | 1.55 |
| ils_hd__maji3lp_1 | 12 | 1 | 8 | 0.05 | 0.00 | 1.83 | 3.72 | 1.53 | 7.15 | 7.21 |
| ils_hd__tw211lp_1 | 8 | 2 | 8 | 0.05 | 0.01 | 1.05 | 4.39 | 1.04 | 6.54 | 6.55 |
| ils_hd__fa_1 | 40 | 5 | 32 | 0.09 | 0.01 | 4.65 | 30.74 | 6.56 | 42.04 | 41.99 |
| ils_hd__ha_1 | 14 | 4 | 10 | 0.07 | 0.02 | 0.56 | 2.10 | 2.16 | 4.90 | 5.33 |
| ils_hd__tiehi_1 | 2 | 1 | 3 | 0.05 | 0.00 | 0.03 | 0.01 | 0.41 | 0.49 | 0.48 |
| ils_hd__tielo_1 | 2 | 1 | 3 | 0.04 | 0.00 | 0.04 | 0.01 | 0.44 | 0.52 | 0.51 |
| ils_hd__th2of4_1 | 18 | 2 | 15 | 0.07 | 0.07 | 1.38 | 6.17 | 2.58 | 10.27 | 10.34 |
| ils_hd__th3of4_1 | 18 | 2 | 14 | 0.05 | 0.02 | 0.87 | 3.77 | 2.02 | 6.72 | 6.73 |
| ils_hd__maj5_1 | 32 | 2 | 25 | 0.10 | 0.01 | 3.58 | 24.86 | 4.35 | 32.89 | 32.92 |
| ils_hd__th2of4lp_1 | 18 | 2 | 17 | 0.04 | 0.04 | 1.10 | 5.69 | 2.57 | 9.44 | 9.46 |
| ils_hd__th3of4lp_1 | 18 | 2 | 16 | 0.05 | 0.02 | 1.79 | 9.43 | 2.13 | 13.42 | 13.43 |
| ils_hd__maj5lp_1 | 32 | 2 | 27 | 0.12 | 0.01 | 2.85 | 16.24 | 3.87 | 23.09 | 23.09 |
| ils_hd__inv_4 | 8 | 1 | 5 | 0.04 | 0.00 | 1.61 | 0.01 | 0.41 | 2.07 | 2.12 |
| ils_hd__buf_2 | 6 | 2 | 5 | 0.07 | 0.01 | 0.69 | 1.65 | 0.62 | 3.04 | 3.03 |
| ils_hd__buf_4 | 10 | 2 | 6 | 0.06 | 0.01 | 2.27 | 1.94 | 0.98 | 5.26 | 5.31 |
| ils_hd__maj3_2 | 16 | 2 | 10 | 0.06 | 0.01 | 1.76 | 6.03 | 1.78 | 9.64 | 9.63 |
| ils_hd__maj3_4 | 20 | 2 | 12 | 0.09 | 0.01 | 1.29 | 7.20 | 0.57 | 9.16 | 9.15 |
| ils_hd__maji3_2 | 18 | 3 | 12 | 0.07 | 0.01 | 1.18 | 7.74 | 0.63 | 9.62 | 9.62 |
| ils_hd__tw211_2 | 10 | 2 | 7 | 0.04 | 0.00 | 0.65 | 2.57 | 1.20 | 4.46 | 4.48 |
| ils_hd__tw22111_1 | 20 | 2 | 17 | 0.09 | 0.11 | 1.17 | 9.30 | 3.06 | 13.72 | 13.83 |
| ils_hd__tw2111_1 | 16 | 2 | 9 | 0.06 | 0.00 | 1.16 | 5.97 | 3.03 | 10.23 | 10.22 |
| ils_hd__fa_2 | 46 | 6 | 34 | 0.13 | 0.01 | 4.31 | 29.43 | 7.18 | 41.07 | 41.05 |

The whole library `make` on 2 cores (taskset -c 2,3, from clean): 149.2 s wall, 254.5 s of CPU (make and every tool it ran: on two otherwise idle cores the wall time is at least half of that).

## Scaling series (tests/cases/scaling, budget 120 s of CPU time a cell)

Generated cells (scripts/gen_scaling.tcl): inverter chains (one stage per inverter), NAND-n and NOR-n (one stage), at-least-k-of-n networks with an output inverter, the paper's full adder from majority stages (two outputs). Built one per core, one build per core at a time on cores 2, 3, 4, 5, 6, 7. P&R is order + place + route; total adds netlist (xschem) and layout (Magic).

| cell | devices | stages | sites | P&R s | total s | cpu s | result |
|---|---|---|---|---|---|---|---|
| atleast_2of3 | 14 | 2 | 8 | 1.38 | 1.91 | 2.43 | routed |
| atleast_2of4 | 26 | 2 | 27 | 79.24 | 82.12 | 83.48 | routed |
| atleast_3of4 | 26 | 2 | 20 | 30.71 | 35.48 | 36.72 | routed |
| atleast_2of5 | | | | | | | not placed: atleast_2of5: route: over the budget of 120 s, no placement routed (4 of 196 tried, 8 widened, narrowest 28 sites) |
| atleast_3of5 | 62 | 2 | 38 | 30.26 | 48.13 | 48.13 | routed |
| fa_maj | 42 | 6 | 31 | 29.67 | 35.59 | 35.59 | routed |
| inv_chain_1 | 2 | 1 | 3 | 0.04 | 0.51 | 0.49 | routed |
| inv_chain_2 | 4 | 2 | 4 | 2.04 | 3.05 | 3.04 | routed |
| inv_chain_3 | 6 | 3 | 6 | 3.89 | 4.85 | 4.91 | routed |
| inv_chain_4 | 8 | 4 | 9 | 5.01 | 5.85 | 5.88 | routed |
| inv_chain_5 | 10 | 5 | 10 | 20.16 | 21.55 | 21.91 | routed |
| inv_chain_6 | 12 | 6 | 13 | 16.63 | 17.93 | 18.41 | routed |
| inv_chain_7 | 14 | 7 | 14 | 22.98 | 24.40 | 24.70 | routed |
| inv_chain_8 | 16 | 8 | 13 | 4.34 | 5.05 | 5.04 | routed |
| inv_chain_9 | 18 | 9 | 15 | 2.89 | 3.73 | 3.72 | routed |
| inv_chain_10 | 20 | 10 | 16 | 6.31 | 7.15 | 7.15 | routed |
| inv_chain_11 | 22 | 11 | 18 | 2.63 | 3.31 | 3.31 | routed |
| inv_chain_12 | 24 | 12 | 19 | 8.82 | 9.56 | 9.53 | routed |
| inv_chain_13 | 26 | 13 | 21 | 3.49 | 4.38 | 4.36 | routed |
| inv_chain_14 | 28 | 14 | 22 | 12.55 | 13.38 | 13.38 | routed |
| inv_chain_15 | 30 | 15 | 24 | 3.85 | 4.67 | 4.66 | routed |
| inv_chain_16 | 32 | 16 | 25 | 15.02 | 16.09 | 16.09 | routed |
| inv_chain_17 | 34 | 17 | 27 | 5.36 | 6.23 | 6.24 | routed |
| inv_chain_18 | 36 | 18 | 28 | 22.05 | 23.06 | 22.98 | routed |
| inv_chain_19 | 38 | 19 | 30 | 6.70 | 7.80 | 7.81 | routed |
| inv_chain_20 | 40 | 20 | 31 | 17.57 | 18.79 | 18.79 | routed |
| inv_chain_21 | 42 | 21 | 33 | 7.72 | 8.73 | 8.73 | routed |
| inv_chain_22 | 44 | 22 | 34 | 30.99 | 32.19 | 32.20 | routed |
| inv_chain_23 | 46 | 23 | 36 | 10.65 | 11.90 | 11.88 | routed |
| inv_chain_24 | 48 | 24 | 37 | 42.22 | 43.70 | 43.71 | routed |
| inv_chain_25 | 50 | 25 | 39 | 11.65 | 13.03 | 13.04 | routed |
| inv_chain_26 | 52 | 26 | 40 | 45.14 | 46.59 | 46.60 | routed |
| inv_chain_27 | 54 | 27 | 42 | 13.67 | 14.93 | 14.94 | routed |
| inv_chain_28 | 56 | 28 | 43 | 37.11 | 38.95 | 38.98 | routed |
| inv_chain_29 | 58 | 29 | 45 | 16.13 | 17.79 | 17.78 | routed |
| inv_chain_30 | 60 | 30 | 46 | 52.25 | 53.80 | 53.81 | routed |
| nand_2 | 4 | 1 | 3 | 0.08 | 0.55 | 0.54 | routed |
| nand_3 | 6 | 1 | 5 | 1.81 | 2.41 | 2.40 | routed |
| nand_4 | 8 | 1 | 7 | 3.60 | 4.11 | 4.10 | routed |
| nand_5 | 10 | 1 | 8 | 1.75 | 2.21 | 2.21 | routed |
| nand_6 | 12 | 1 | 10 | 2.05 | 3.25 | 3.28 | routed |
| nand_7 | 14 | 1 | 11 | 2.79 | 4.14 | 4.59 | routed |
| nand_8 | 16 | 1 | 12 | 3.46 | 3.96 | 3.95 | routed |
| nor_2 | 4 | 1 | 3 | 0.18 | 0.71 | 0.70 | routed |
| nor_3 | 6 | 1 | 5 | 1.25 | 2.15 | 2.13 | routed |
| nor_4 | 8 | 1 | 7 | 1.68 | 2.56 | 2.54 | routed |
| nor_5 | 10 | 1 | 8 | 1.57 | 2.82 | 2.82 | routed |
| nor_6 | 12 | 1 | 10 | 1.98 | 3.09 | 3.13 | routed |
| nor_7 | 14 | 1 | 11 | 3.44 | 5.44 | 5.96 | routed |
| nor_8 | 16 | 1 | 12 | 4.71 | 6.55 | 6.54 | routed |

## Growth: P&R seconds ~ devices^b (least squares on the routed cells)

| family | routed cells | devices | b |
|---|---|---|---|
| atleast | 4 | 14-62 | 1.82 |
| all | 49 | 2-62 | 1.47 |
| fa_maj | 1 | 42-42 | - |
| inv_chain | 30 | 2-60 | 1.17 |
| nand | 7 | 4-16 | 2.11 |
| nor | 7 | 4-16 | 1.99 |

Not placed and routed within the budget or at all: 1 of 50 (atleast_2of5).
