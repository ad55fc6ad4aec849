# Synthesis time (make bench)

Run: commit fbe3c92, 2026-12-18 (UTC), `make bench`.

Written by `make bench` (scripts/bench.sh) on vm, 2026-12-18, 8 cores. Times are wall seconds of one single-threaded ilsynth process pinned to one core; cpu s is the CPU time it and the tools it ran took (on a machine shared with other work the two differ; load average over the last 15 minutes when this was written: 5.19). Targets and misses are in reports/unmet.md.

## Library cells (one build per core at a time)

Reference: inv_1 built three times on each core before its share, the median total: core 6 0.68 s, core 7 0.62 s. x inv_1 is a cell's total over the reference of the core it was built on (what the targets judge: the same on a faster or slower machine); tries is what its placement-and-routing search spent, in the unit of --budget (placements laid out and routing passes: the same on every machine).

| cell | devices | stages | sites | netlist s | order s | place s | route s | layout s | total s | cpu s | x inv_1 | tries |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ils_hd__inv_1 | 2 | 1 | 3 | 0.07 | 0.00 | 0.05 | 0.01 | 0.54 | 0.67 | 0.66 | 0.98 | 29 |
| ils_hd__inv_2 | 4 | 1 | 3 | 0.05 | 0.00 | 0.07 | 0.01 | 0.43 | 0.56 | 0.54 | 0.90 | 74 |
| ils_hd__buf_1 | 4 | 2 | 3 | 0.08 | 0.00 | 0.28 | 0.67 | 0.48 | 1.52 | 1.50 | 2.22 | 158 |
| ils_hd__maj3_1 | 14 | 2 | 8 | 0.06 | 0.01 | 0.91 | 0.72 | 0.53 | 2.22 | 2.88 | 3.60 | 286 |
| ils_hd__maji3_1 | 12 | 1 | 7 | 0.06 | 0.00 | 0.34 | 0.03 | 0.42 | 0.84 | 0.87 | 1.23 | 229 |
| ils_hd__tw211_1 | 8 | 2 | 6 | 0.05 | 0.01 | 0.27 | 0.07 | 0.38 | 0.78 | 0.78 | 1.27 | 213 |
| ils_hd__maj3lp_1 | 14 | 2 | 10 | 0.06 | 0.00 | 0.79 | 0.19 | 0.54 | 1.58 | 2.07 | 2.31 | 277 |
| ils_hd__maji3lp_1 | 12 | 1 | 8 | 0.06 | 0.00 | 1.52 | 3.04 | 1.12 | 5.74 | 5.79 | 9.31 | 449 |
| ils_hd__tw211lp_1 | 8 | 2 | 8 | 0.06 | 0.00 | 1.29 | 5.13 | 1.48 | 7.97 | 7.93 | 11.65 | 531 |
| ils_hd__fa_1 | 40 | 5 | 32 | 0.08 | 0.00 | 5.70 | 57.51 | 15.97 | 79.27 | 53.53 | 128.44 | 262 |
| ils_hd__ha_1 | 14 | 4 | 10 | 0.09 | 0.01 | 0.81 | 2.96 | 2.59 | 6.46 | 7.09 | 9.45 | 162 |
| ils_hd__tiehi_1 | 2 | 1 | 3 | 0.08 | 0.00 | 0.05 | 0.01 | 0.54 | 0.68 | 0.67 | 1.10 | 29 |
| ils_hd__tielo_1 | 2 | 1 | 3 | 0.07 | 0.00 | 0.04 | 0.01 | 0.53 | 0.64 | 0.62 | 0.94 | 29 |
| ils_hd__th2of4_1 | 18 | 2 | 15 | 0.10 | 0.09 | 1.60 | 7.67 | 3.22 | 12.69 | 12.76 | 20.56 | 126 |
| ils_hd__th3of4_1 | 18 | 2 | 14 | 0.09 | 0.02 | 0.78 | 3.29 | 1.70 | 5.88 | 5.87 | 8.60 | 128 |
| ils_hd__maj5_1 | 32 | 2 | 25 | 0.11 | 0.01 | 3.56 | 22.98 | 3.00 | 29.66 | 29.66 | 48.06 | 238 |
| ils_hd__th2of4lp_1 | 18 | 2 | 17 | 0.06 | 0.07 | 1.57 | 7.09 | 2.65 | 11.44 | 11.53 | 16.74 | 142 |
| ils_hd__th3of4lp_1 | 18 | 2 | 18 | 0.07 | 0.02 | 2.94 | 15.03 | 1.91 | 19.96 | 19.99 | 32.35 | 324 |
| ils_hd__maj5lp_1 | 32 | 2 | 26 | 0.11 | 0.01 | 4.58 | 21.58 | 6.31 | 32.59 | 32.32 | 47.67 | 235 |
| ils_hd__inv_4 | 8 | 1 | 5 | 0.05 | 0.00 | 2.19 | 0.02 | 0.64 | 2.91 | 3.01 | 4.71 | 1441 |
| ils_hd__buf_2 | 6 | 2 | 5 | 0.10 | 0.01 | 0.89 | 1.93 | 1.17 | 4.09 | 3.97 | 5.99 | 290 |
| ils_hd__buf_4 | 10 | 2 | 6 | 0.08 | 0.01 | 3.15 | 3.03 | 1.25 | 7.52 | 7.60 | 12.18 | 1055 |
| ils_hd__maj3_2 | 16 | 2 | 10 | 0.11 | 0.02 | 2.17 | 5.52 | 2.35 | 10.18 | 10.03 | 14.89 | 173 |
| ils_hd__maj3_4 | 20 | 2 | 12 | 0.10 | 0.01 | 0.90 | 1.41 | 0.69 | 3.10 | 3.10 | 5.03 | 87 |
| ils_hd__maji3_2 | 18 | 3 | 12 | 0.10 | 0.01 | 1.00 | 3.72 | 0.74 | 5.56 | 5.55 | 8.13 | 110 |
| ils_hd__tw211_2 | 10 | 2 | 7 | 0.07 | 0.01 | 1.27 | 0.11 | 0.65 | 2.11 | 2.18 | 3.41 | 530 |
| ils_hd__tw22111_1 | 20 | 2 | 14 | 0.08 | 0.19 | 2.62 | 17.48 | 2.60 | 22.98 | 23.17 | 33.61 | 190 |
| ils_hd__tw2111_1 | 16 | 2 | 9 | 0.10 | 0.01 | 1.74 | 6.99 | 3.08 | 11.91 | 11.90 | 19.30 | 195 |
| ils_hd__invlp_1 | 2 | 1 | 3 | 0.05 | 0.00 | 0.03 | 0.01 | 0.43 | 0.51 | 0.50 | 0.75 | 29 |
| ils_hd__buflp_1 | 4 | 2 | 4 | 0.07 | 0.00 | 0.08 | 0.04 | 0.59 | 0.78 | 0.76 | 1.26 | 29 |
| ils_hd__halp_1 | 14 | 4 | 11 | 0.07 | 0.01 | 0.85 | 4.99 | 1.82 | 7.73 | 8.20 | 11.31 | 247 |
| ils_hd__falp_1 | 40 | 5 | 33 | 0.12 | 0.01 | 7.95 | 42.72 | 7.20 | 58.01 | 57.98 | 93.99 | 328 |
| ils_hd__tw2111lp_1 | 16 | 2 | 12 | 0.09 | 0.01 | 3.12 | 9.51 | 1.65 | 14.37 | 14.36 | 21.01 | 228 |
| ils_hd__tw22111lp_1 | 20 | 2 | 18 | 0.10 | 0.19 | 2.42 | 14.79 | 1.99 | 19.50 | 19.69 | 31.59 | 235 |
| ils_hd__fa_2 | 32 | 4 | 28 | 0.09 | 0.01 | 3.21 | 17.85 | 6.74 | 27.90 | 27.92 | 40.81 | 205 |
| ils_hd__schmittinv_1 | 10 | 1 | 9 | 0.05 | 0.00 | 35.75 | 154.85 | 0.92 | 191.58 | 191.49 | 310.44 | 8127 |
| ils_hd__schmittbuf_1 | 8 | 2 | 9 | 0.08 | 0.01 | 1.89 | 10.93 | 1.01 | 13.92 | 13.95 | 20.36 | 890 |
| ils_hd__csth3_1 | 7 | 3 | 11 | 0.06 | 0.01 | 6.98 | 6.11 | 0.91 | 14.05 | 14.32 | 22.77 | 3869 |

The search's budget (--budget, default 20000 tries): the cell that spends the most is ils_hd__schmittinv_1, 8127 tries, 2.46 times within the default (a margin of 11873 tries).

The whole library `make` on 2 cores (taskset -c 6,7, from clean): 270.3 s wall, 538.6 s of CPU (make and every tool it ran: on two otherwise idle cores the wall time is at least half of that), 415.64 x inv_1 (the mean reference of the two cores).

## Scaling series (tests/cases/scaling, budget 20000 tries a cell)

Generated cells (scripts/gen_scaling.tcl): inverter chains (one stage per inverter), NAND-n and NOR-n (one stage), at-least-k-of-n networks with an output inverter, the paper's full adder from majority stages (two outputs). Built one per core, one build per core at a time on cores 6, 7. P&R is order + place + route; total adds netlist (xschem) and layout (Magic); x inv_1 is the total over the reference of the core it was built on (above). The cell that spends the most tries: inv_chain_7, 5387 of 20000.

| cell | devices | stages | sites | P&R s | total s | cpu s | x inv_1 | tries | result |
|---|---|---|---|---|---|---|---|---|---|
| atleast_2of3 | 14 | 2 | 8 | 1.54 | 2.19 | 2.78 | 3.20 | 286 | routed |
| atleast_2of4 | 26 | 2 | 27 | 68.20 | 70.92 | 71.98 | 114.92 | 457 | routed |
| atleast_3of4 | 26 | 2 | 17 | 36.85 | 39.65 | 40.44 | 64.25 | 326 | routed |
| atleast_2of5 | 42 | 2 | 34 | 24.59 | 35.89 | 37.57 | 52.50 | 176 | routed |
| atleast_3of5 | 62 | 2 | 38 | 32.57 | 50.07 | 50.04 | 73.24 | 221 | routed |
| fa_maj | 42 | 6 | 31 | 28.80 | 34.34 | 34.30 | 55.65 | 252 | routed |
| inv_chain_1 | 2 | 1 | 3 | 0.06 | 0.69 | 0.67 | 1.00 | 29 | routed |
| inv_chain_2 | 4 | 2 | 4 | 1.42 | 2.18 | 2.15 | 3.53 | 256 | routed |
| inv_chain_3 | 6 | 3 | 6 | 2.84 | 3.63 | 3.65 | 5.31 | 1477 | routed |
| inv_chain_4 | 8 | 4 | 9 | 6.23 | 7.59 | 7.60 | 11.10 | 634 | routed |
| inv_chain_5 | 10 | 5 | 10 | 16.67 | 17.65 | 17.97 | 28.59 | 4409 | routed |
| inv_chain_6 | 12 | 6 | 13 | 16.75 | 18.08 | 18.58 | 26.44 | 4749 | routed |
| inv_chain_7 | 14 | 7 | 14 | 25.05 | 26.20 | 26.69 | 42.46 | 5387 | routed |
| inv_chain_8 | 16 | 8 | 13 | 3.45 | 4.00 | 3.97 | 5.84 | 131 | routed |
| inv_chain_9 | 18 | 9 | 15 | 2.83 | 3.40 | 3.38 | 5.51 | 112 | routed |
| inv_chain_10 | 20 | 10 | 16 | 4.99 | 5.87 | 5.85 | 9.51 | 136 | routed |
| inv_chain_11 | 22 | 11 | 18 | 4.09 | 5.02 | 5.01 | 7.34 | 94 | routed |
| inv_chain_12 | 24 | 12 | 19 | 11.65 | 12.30 | 12.23 | 19.93 | 147 | routed |
| inv_chain_13 | 26 | 13 | 21 | 4.51 | 5.52 | 5.50 | 8.08 | 102 | routed |
| inv_chain_14 | 28 | 14 | 22 | 11.45 | 12.15 | 12.13 | 19.68 | 156 | routed |
| inv_chain_15 | 30 | 15 | 24 | 5.51 | 6.26 | 6.27 | 9.16 | 110 | routed |
| inv_chain_16 | 32 | 16 | 25 | 13.87 | 14.66 | 14.64 | 23.76 | 163 | routed |
| inv_chain_17 | 34 | 17 | 27 | 5.86 | 6.67 | 6.67 | 9.76 | 118 | routed |
| inv_chain_18 | 36 | 18 | 28 | 13.56 | 14.28 | 14.25 | 23.14 | 168 | routed |
| inv_chain_19 | 38 | 19 | 30 | 8.16 | 9.51 | 9.51 | 13.92 | 126 | routed |
| inv_chain_20 | 40 | 20 | 31 | 15.73 | 16.67 | 16.69 | 24.39 | 179 | routed |
| inv_chain_21 | 42 | 21 | 33 | 7.67 | 8.61 | 8.59 | 13.95 | 134 | routed |
| inv_chain_22 | 44 | 22 | 34 | 26.32 | 27.30 | 27.26 | 39.94 | 188 | routed |
| inv_chain_23 | 46 | 23 | 36 | 10.24 | 11.24 | 11.21 | 18.21 | 142 | routed |
| inv_chain_24 | 48 | 24 | 37 | 31.07 | 32.25 | 32.20 | 47.18 | 196 | routed |
| inv_chain_25 | 50 | 25 | 39 | 14.43 | 16.15 | 16.11 | 26.17 | 150 | routed |
| inv_chain_26 | 52 | 26 | 40 | 34.67 | 36.64 | 36.58 | 53.60 | 204 | routed |
| inv_chain_27 | 54 | 27 | 42 | 13.15 | 14.37 | 14.37 | 23.28 | 158 | routed |
| inv_chain_28 | 56 | 28 | 43 | 30.82 | 31.99 | 31.95 | 46.79 | 212 | routed |
| inv_chain_29 | 58 | 29 | 45 | 13.81 | 15.25 | 15.23 | 24.71 | 166 | routed |
| inv_chain_30 | 60 | 30 | 46 | 48.31 | 49.88 | 49.83 | 80.83 | 219 | routed |
| nand_2 | 4 | 1 | 3 | 0.06 | 0.47 | 0.45 | 0.68 | 37 | routed |
| nand_3 | 6 | 1 | 5 | 1.93 | 2.38 | 2.37 | 3.85 | 237 | routed |
| nand_4 | 8 | 1 | 7 | 3.34 | 3.79 | 3.78 | 5.54 | 301 | routed |
| nand_5 | 10 | 1 | 8 | 1.39 | 1.85 | 1.86 | 2.99 | 136 | routed |
| nand_6 | 12 | 1 | 10 | 1.69 | 2.88 | 2.90 | 4.21 | 139 | routed |
| nand_7 | 14 | 1 | 11 | 4.07 | 5.22 | 5.54 | 8.46 | 156 | routed |
| nand_8 | 16 | 1 | 12 | 5.01 | 5.73 | 5.69 | 8.38 | 113 | routed |
| nor_2 | 4 | 1 | 3 | 0.14 | 0.57 | 0.56 | 0.92 | 64 | routed |
| nor_3 | 6 | 1 | 5 | 1.75 | 2.54 | 2.52 | 3.71 | 160 | routed |
| nor_4 | 8 | 1 | 6 | 2.45 | 3.33 | 3.31 | 5.39 | 156 | routed |
| nor_5 | 10 | 1 | 8 | 1.19 | 2.10 | 2.09 | 3.08 | 126 | routed |
| nor_6 | 12 | 1 | 10 | 3.08 | 4.74 | 4.76 | 7.67 | 140 | routed |
| nor_7 | 14 | 1 | 11 | 2.17 | 3.35 | 3.65 | 4.90 | 146 | routed |
| nor_8 | 16 | 1 | 12 | 4.29 | 5.64 | 5.62 | 9.13 | 114 | routed |

## Growth: P&R seconds ~ devices^b (least squares on the routed cells)

| family | routed cells | devices | b |
|---|---|---|---|
| atleast | 5 | 14-62 | 1.67 |
| all | 50 | 2-62 | 1.46 |
| fa_maj | 1 | 42-42 | - |
| inv_chain | 30 | 2-60 | 1.13 |
| nand | 7 | 4-16 | 2.42 |
| nor | 7 | 4-16 | 1.88 |

Not placed and routed within the budget or at all: none.
