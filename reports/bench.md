# Synthesis time (make bench)

Written by `make bench` (scripts/bench.sh) on vm, 2026-12-17, 8 cores. Times are wall seconds of one single-threaded ilsynth process pinned to one core; cpu s is the CPU time it and the tools it ran took (on a machine shared with other work the two differ; load average over the last 15 minutes when this was written: 12.15). Targets and misses are in reports/unmet.md.

## Library cells (one build per core at a time)

| cell | devices | stages | sites | netlist s | order s | place s | route s | layout s | total s | cpu s |
|---|---|---|---|---|---|---|---|---|---|---|
| ils_hd__inv_1 | 2 | 1 | 3 | 0.05 | 0.00 | 0.07 | 0.01 | 0.48 | 0.62 | 0.49 |
| ils_hd__inv_2 | 4 | 1 | 3 | 0.05 | 0.00 | 0.07 | 0.02 | 0.51 | 0.65 | 0.64 |
| ils_hd__buf_1 | 4 | 2 | 3 | 0.04 | 0.00 | 0.26 | 0.45 | 0.45 | 1.20 | 1.18 |
| ils_hd__maj3_1 | 14 | 2 | 8 | 0.07 | 0.01 | 0.70 | 0.54 | 0.78 | 2.10 | 2.27 |
| ils_hd__maji3_1 | 12 | 1 | 7 | 0.09 | 0.01 | 0.78 | 0.06 | 0.52 | 1.47 | 1.32 |
| ils_hd__tw211_1 | 8 | 2 | 6 | 0.07 | 0.01 | 0.53 | 0.14 | 0.75 | 1.49 | 1.05 |
| ils_hd__maj3lp_1 | 14 | 2 | 15 | 0.06 | 0.00 | 0.92 | 4.55 | 1.08 | 6.60 | 4.90 |
| ils_hd__maji3lp_1 | 12 | 1 | 13 | 0.12 | 0.00 | 0.80 | 4.68 | 0.93 | 6.53 | 4.76 |
| ils_hd__tw211lp_1 | 8 | 2 | 10 | 0.09 | 0.01 | 0.69 | 0.12 | 1.01 | 1.92 | 1.17 |
| ils_hd__fa_1 | 40 | 5 | 32 | 0.15 | 0.02 | 8.07 | 51.77 | 11.16 | 71.17 | 51.91 |
| ils_hd__ha_1 | 14 | 4 | 10 | 0.08 | 0.02 | 1.02 | 4.49 | 4.21 | 9.81 | 6.60 |
| ils_hd__tiehi_1 | 2 | 1 | 3 | 0.06 | 0.00 | 0.04 | 0.01 | 0.58 | 0.70 | 0.51 |
| ils_hd__tielo_1 | 2 | 1 | 3 | 0.08 | 0.01 | 0.05 | 0.01 | 0.74 | 0.88 | 0.55 |
| ils_hd__th2of4_1 | 18 | 2 | 15 | 0.09 | 0.07 | 1.83 | 9.68 | 4.66 | 16.33 | 11.09 |
| ils_hd__th3of4_1 | 18 | 2 | 14 | 0.14 | 0.04 | 1.60 | 7.42 | 3.68 | 12.88 | 8.88 |
| ils_hd__maj5_1 | 32 | 2 | 25 | 0.11 | 0.01 | 5.19 | 30.06 | 4.39 | 39.76 | 35.59 |
| ils_hd__th2of4lp_1 | 18 | 2 | 20 | 0.08 | 0.12 | 0.82 | 7.30 | 3.66 | 11.98 | 8.33 |
| ils_hd__th3of4lp_1 | 18 | 2 | 20 | 0.07 | 0.02 | 0.68 | 3.74 | 3.65 | 8.16 | 7.97 |
| ils_hd__maj5lp_1 | 32 | 2 | 32 | 0.14 | 0.01 | 1.56 | 13.29 | 6.33 | 21.34 | 14.39 |
| ils_hd__inv_4 | 8 | 1 | 5 | 0.07 | 0.01 | 3.13 | 0.02 | 0.58 | 3.81 | 3.52 |
| ils_hd__buf_2 | 6 | 2 | 5 | 0.06 | 0.00 | 0.88 | 2.28 | 1.17 | 4.40 | 3.12 |
| ils_hd__buf_4 | 10 | 2 | 6 | 0.06 | 0.01 | 2.61 | 2.84 | 1.21 | 6.72 | 6.70 |
| ils_hd__maj3_2 | 16 | 2 | 10 | 0.09 | 0.01 | 3.27 | 11.59 | 3.11 | 18.07 | 12.40 |
| ils_hd__maj3_4 | 20 | 2 | 12 | 0.09 | 0.01 | 1.90 | 9.34 | 0.77 | 12.11 | 11.91 |
| ils_hd__maji3_2 | 18 | 3 | 12 | 0.09 | 0.01 | 2.22 | 15.16 | 1.00 | 18.48 | 12.65 |
| ils_hd__tw211_2 | 10 | 2 | 7 | 0.05 | 0.01 | 1.10 | 3.68 | 1.65 | 6.50 | 6.51 |

The whole library `make` on 2 cores (taskset -c 6,7, from clean): 143.4 s wall, 208.5 s of CPU (make and every tool it ran: on two otherwise idle cores the wall time is at least half of that).

## Scaling series (tests/cases/scaling, budget 120 s of CPU time a cell)

Generated cells (scripts/gen_scaling.tcl): inverter chains (one stage per inverter), NAND-n and NOR-n (one stage), at-least-k-of-n networks with an output inverter, the paper's full adder from majority stages (two outputs). Built one per core, one build per core at a time on cores 6, 7. P&R is order + place + route; total adds netlist (xschem) and layout (Magic).

| cell | devices | stages | sites | P&R s | total s | cpu s | result |
|---|---|---|---|---|---|---|---|
| atleast_2of3 | 14 | 2 | 8 | 3.36 | 5.16 | 2.23 | routed |
| atleast_2of4 | 26 | 2 | 27 | 235.94 | 246.56 | 98.24 | routed |
| atleast_3of4 | 26 | 2 | 20 | 93.34 | 106.36 | 41.46 | routed |
| atleast_2of5 | | | | | | | not placed: atleast_2of5: route: over the budget of 120 s, no placement routed (2 of 196 tried, 8 widened, narrowest 28 sites) |
| atleast_3of5 | 62 | 2 | 38 | 79.72 | 118.49 | 59.48 | routed |
| fa_maj | 42 | 6 | 31 | 117.41 | 137.06 | 47.94 | routed |
| inv_chain_1 | 2 | 1 | 3 | 0.11 | 1.21 | 0.63 | routed |
| inv_chain_2 | 4 | 2 | 4 | 6.85 | 9.54 | 3.13 | routed |
| inv_chain_3 | 6 | 3 | 6 | 10.19 | 14.18 | 6.21 | routed |
| inv_chain_4 | 8 | 4 | 9 | 25.54 | 28.60 | 9.80 | routed |
| inv_chain_5 | 10 | 5 | 10 | 20.33 | 21.60 | 19.47 | routed |
| inv_chain_6 | 12 | 6 | 13 | 25.42 | 26.82 | 23.22 | routed |
| inv_chain_7 | 14 | 7 | 14 | 32.00 | 33.57 | 31.28 | routed |
| inv_chain_8 | 16 | 8 | 13 | 5.66 | 6.28 | 6.00 | routed |
| inv_chain_9 | 18 | 9 | 15 | 3.63 | 4.53 | 4.53 | routed |
| inv_chain_10 | 20 | 10 | 16 | 21.21 | 22.45 | 8.47 | routed |
| inv_chain_11 | 22 | 11 | 18 | 7.69 | 9.21 | 4.64 | routed |
| inv_chain_12 | 24 | 12 | 19 | 16.22 | 17.54 | 11.74 | routed |
| inv_chain_13 | 26 | 13 | 21 | 7.49 | 9.13 | 4.60 | routed |
| inv_chain_14 | 28 | 14 | 22 | 46.26 | 49.03 | 17.63 | routed |
| inv_chain_15 | 30 | 15 | 24 | 9.36 | 10.94 | 5.51 | routed |
| inv_chain_16 | 32 | 16 | 25 | 43.43 | 46.26 | 18.78 | routed |
| inv_chain_17 | 34 | 17 | 27 | 13.11 | 15.20 | 8.52 | routed |
| inv_chain_18 | 36 | 18 | 28 | 47.20 | 50.56 | 21.35 | routed |
| inv_chain_19 | 38 | 19 | 30 | 15.27 | 17.83 | 9.16 | routed |
| inv_chain_20 | 40 | 20 | 31 | 46.55 | 49.08 | 24.55 | routed |
| inv_chain_21 | 42 | 21 | 33 | 25.73 | 30.25 | 10.65 | routed |
| inv_chain_22 | 44 | 22 | 34 | 86.01 | 89.98 | 40.64 | routed |
| inv_chain_23 | 46 | 23 | 36 | 40.32 | 44.12 | 15.05 | routed |
| inv_chain_24 | 48 | 24 | 37 | 116.55 | 119.48 | 47.07 | routed |
| inv_chain_25 | 50 | 25 | 39 | 33.32 | 36.38 | 16.52 | routed |
| inv_chain_26 | 52 | 26 | 40 | 122.78 | 126.88 | 55.99 | routed |
| inv_chain_27 | 54 | 27 | 42 | 47.26 | 51.63 | 18.95 | routed |
| inv_chain_28 | 56 | 28 | 43 | 116.46 | 122.03 | 46.87 | routed |
| inv_chain_29 | 58 | 29 | 45 | 51.75 | 55.35 | 22.80 | routed |
| inv_chain_30 | 60 | 30 | 46 | 117.36 | 119.57 | 64.67 | routed |
| nand_2 | 4 | 1 | 3 | 0.18 | 0.91 | 0.74 | routed |
| nand_3 | 6 | 1 | 5 | 2.27 | 2.92 | 2.90 | routed |
| nand_4 | 8 | 1 | 7 | 4.83 | 5.38 | 4.92 | routed |
| nand_5 | 10 | 1 | 8 | 2.22 | 2.82 | 2.82 | routed |
| nand_6 | 12 | 1 | 10 | 2.82 | 4.30 | 4.12 | routed |
| nand_7 | 14 | 1 | 11 | 3.80 | 5.57 | 6.14 | routed |
| nand_8 | 16 | 1 | 12 | 5.44 | 6.33 | 5.62 | routed |
| nor_2 | 4 | 1 | 3 | 0.32 | 0.89 | 0.87 | routed |
| nor_3 | 6 | 1 | 5 | 3.15 | 4.54 | 2.98 | routed |
| nor_4 | 8 | 1 | 7 | 2.32 | 3.42 | 3.40 | routed |
| nor_5 | 10 | 1 | 8 | 2.27 | 3.67 | 3.32 | routed |
| nor_6 | 12 | 1 | 10 | 2.94 | 4.47 | 4.53 | routed |
| nor_7 | 14 | 1 | 11 | 3.73 | 5.64 | 6.03 | routed |
| nor_8 | 16 | 1 | 12 | 5.60 | 7.90 | 7.88 | routed |

## Growth: P&R seconds ~ devices^b (least squares on the routed cells)

| family | routed cells | devices | b |
|---|---|---|---|
| atleast | 4 | 14-62 | 1.85 |
| all | 49 | 2-62 | 1.65 |
| fa_maj | 1 | 42-42 | - |
| inv_chain | 30 | 2-60 | 1.24 |
| nand | 7 | 4-16 | 1.91 |
| nor | 7 | 4-16 | 1.56 |

Not placed and routed within the budget or at all: 1 of 50 (atleast_2of5).
