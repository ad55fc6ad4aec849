# The nearest kit reference of the cells with no kit counterpart

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `make test` (`scripts/kitnet.tcl`, `tests/checks/70_kitnet.sh`); never edited by hand. As specification S1.2 has it, a cell whose declared function no kit cell has is compared with the smallest network of `sky130_fd_sc_hd` cells with that function. Each network is built from the declared function (`cells/cells.tcl`): a sum of products (`function_sum_of_products`) in Verilog, written twice (`sop`: its terms in order, `sop_rev`: reversed, since ABC's result depends on the structure it starts from), mapped by one Yosys run with ABC to the kit tt Liberty without the cells of ORFS sky130hd's `DONT_USE_CELLS` (36 cells, read from `$FLOW_HOME/platforms/sky130hd/config.mk`). Five area-oriented ABC scripts run on each form and the network of fewest sites is kept (then fewest cells, then the first form and script). It is the smallest network this search finds, not a proven minimum:

- `map_a`: `strash; dch -f; map -a; topo`
- `amap`: `strash; dch -f; amap; topo`
- `nf_a`: `strash; &get -n; &dch -f; &nf -a -R 1000; &put`
- `deep_amap`: `strash; &get -n; &deepsyn -I 1 -J 50 -S 1; &put; dch -f; amap; topo`
- `deep_nf_a`: `strash; &get -n; &deepsyn -I 1 -J 50 -S 1; &dch -f; &nf -a -R 1000; &put`

Area: the kit cells' LEF widths summed, in sites of 0.46 um. Leakage: ngspice on the network as a whole, each kit cell from the kit's SPICE netlist, at tt (25 C, 1.80 V) and ss (100 C, 1.60 V), `.lib combined/sky130.lib.spice`, gmin 1e-15, each kit cell on its own VPWR VPB VGND VNB sources, one session per corner: the current out of VPWR and VPB, mean over every input state. The kit netlist has no junction areas, so at ss (where junctions are about half of an extracted cell's leakage, specification S4.2) a ratio of ours (R+C extracted) to the network reads high, as `leak_ss_*` against the kit cell does. So the same sessions run once more with each kit cell extracted from its own layout exactly as ours are (`checks/extract_kit_rc.sh`, R and C): the like-for-like reference ("extracted" columns, the `kitnet_leakx_*` targets), as a cell with a kit counterpart is judged against `kit_extracted_leakage_A`. In every state at both corners, from the netlist and extracted, the network's output is at the level of the declared function (a wrong mapping fails the check). Delay: OpenSTA with the kit tt Liberty, worst input-to-output arrival at 0.05 ns input transition and 5 fF load (the datasheets' point). lp variants share their base cell's network. Ours beside it: sites from the build, leakage (R+C extracted) from `reports/leakage.csv` where the leakage bench has the cell (`-` where not). Targets (area at most 0.7x the network, lp 1.25x; leakage 0.5x, lp 0.25x against the netlist; lp 0.1x at tt and 0.5x at ss against the network extracted): `kitnet_*` in `cells/targets.tcl`, rows not met in `reports/unmet.md`. Per state: `reports/kitnet.tsv`.

| cell | kit network | kit cells | sites | ours (sites) | leakage tt (pA) | extracted tt (pA) | ours tt (pA) | leakage ss (pA) | extracted ss (pA) | ours ss (pA) | delay tt (ns) | worst path | form, ABC script |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ils_hd__th2of4_1 | kitnet_th2of4_1 | a211oi_1, a211oi_1, nor2_1 | 15 | 15 | 2.18 | 2.12 | 2.59 | 7.65 | 13.38 | 7.43 | 0.300 | B -> X | sop, map_a |
| ils_hd__th3of4_1 | kitnet_th3of4_1 | nand2_1, o211ai_1, o211ai_1 | 15 | 14 | 3.80 | 3.72 | 3.38 | 5.08 | 12.36 | 5.93 | 0.247 | B -> X | sop, map_a |
| ils_hd__maj5_1 | kitnet_maj5_1 | a222oi_1, nor2_1, nor2_1, o22a_1 | 21 | 25 | 5.09 | 4.95 | 4.01 | 11.87 | 22.56 | 10.6 | 0.529 | E -> X | sop_rev, deep_amap |
| ils_hd__th2of4lp_1 | kitnet_th2of4_1 | a211oi_1, a211oi_1, nor2_1 | 15 | 17 | 2.18 | 2.12 | 0.42 | 7.65 | 13.38 | 5.05 | 0.300 | B -> X | sop, map_a |
| ils_hd__th3of4lp_1 | kitnet_th3of4_1 | nand2_1, o211ai_1, o211ai_1 | 15 | 18 | 3.80 | 3.72 | 0.12 | 5.08 | 12.36 | 5.95 | 0.247 | B -> X | sop, map_a |
| ils_hd__maj5lp_1 | kitnet_maj5_1 | a222oi_1, nor2_1, nor2_1, o22a_1 | 21 | 26 | 5.09 | 4.95 | 0.13 | 11.87 | 22.56 | 8.55 | 0.529 | E -> X | sop_rev, deep_amap |
| ils_hd__tw22111_1 | kitnet_tw22111_1 | a21oi_1, nand2_1, o21ai_0, o22ai_1 | 16 | 14 | 4.27 | 4.16 | 3.43 | 7.07 | 13.61 | 7.03 | 0.255 | A -> X | sop, map_a |
| ils_hd__tw2111_1 | kitnet_tw2111_1 | a31oi_1, nor2_1, nor3_1 | 12 | 9 | 2.50 | 2.44 | 2.55 | 6.75 | 12.07 | 5.04 | 0.246 | B -> X | sop, map_a |
| ils_hd__tw2111lp_1 | kitnet_tw2111_1 | a31oi_1, nor2_1, nor3_1 | 12 | 12 | 2.50 | 2.44 | 0.04 | 6.75 | 12.07 | 3.54 | 0.246 | B -> X | sop, map_a |
| ils_hd__tw22111lp_1 | kitnet_tw22111_1 | a21oi_1, nand2_1, o21ai_0, o22ai_1 | 16 | 18 | 4.27 | 4.16 | 0.35 | 7.07 | 13.61 | 6.63 | 0.255 | A -> X | sop, map_a |

## Every form and ABC script (sites / cells)

| network | form | map_a | amap | nf_a | deep_amap | deep_nf_a |
|---|---|---|---|---|---|---|
| kitnet_th2of4_1 | sop | 15 / 3 | 16 / 4 | 15 / 3 | 16 / 4 | 15 / 3 |
| kitnet_th2of4_1 | sop_rev | 15 / 3 | 16 / 4 | 15 / 3 | 16 / 4 | 15 / 3 |
| kitnet_th3of4_1 | sop | 15 / 3 | 15 / 3 | 15 / 3 | 16 / 4 | 15 / 3 |
| kitnet_th3of4_1 | sop_rev | 15 / 3 | 16 / 4 | 15 / 3 | 16 / 4 | 15 / 3 |
| kitnet_maj5_1 | sop | 39 / 9 | 44 / 10 | 38 / 6 | 22 / 5 | 22 / 3 |
| kitnet_maj5_1 | sop_rev | 29 / 8 | 28 / 7 | 28 / 7 | 21 / 4 | 21 / 5 |
| kitnet_tw22111_1 | sop | 16 / 4 | 16 / 4 | 16 / 4 | 16 / 4 | 16 / 4 |
| kitnet_tw22111_1 | sop_rev | 16 / 4 | 16 / 4 | 16 / 4 | 16 / 4 | 16 / 4 |
| kitnet_tw2111_1 | sop | 12 / 3 | 13 / 2 | 12 / 3 | 12 / 3 | 12 / 3 |
| kitnet_tw2111_1 | sop_rev | 13 / 3 | 14 / 2 | 13 / 3 | 14 / 2 | 13 / 3 |

## Leakage per input state (pA)

### kitnet_th2of4_1 (a211oi_1, a211oi_1, nor2_1)

Mean per kit cell (the states it sees in the network): u0 a211oi_1 0.86 / 1.80 pA; u1 a211oi_1 0.86 / 1.80 pA; u2 nor2_1 0.47 / 4.05 pA (tt / ss).

| state | X | tt | ss | tt extracted | ss extracted |
|---|---|---|---|---|---|
| A=0 B=0 C=0 D=0 | 0 | 2.083 | 12.489 | 1.987 | 19.627 |
| A=0 B=0 C=0 D=1 | 0 | 3.406 | 9.905 | 3.358 | 15.451 |
| A=0 B=0 C=1 D=0 | 0 | 1.985 | 8.958 | 1.902 | 16.039 |
| A=0 B=0 C=1 D=1 | 1 | 1.919 | 6.853 | 1.836 | 14.190 |
| A=0 B=1 C=0 D=0 | 0 | 1.990 | 9.618 | 1.926 | 15.606 |
| A=0 B=1 C=0 D=1 | 1 | 3.281 | 7.076 | 3.243 | 11.317 |
| A=0 B=1 C=1 D=0 | 1 | 1.865 | 6.790 | 1.810 | 11.693 |
| A=0 B=1 C=1 D=1 | 1 | 3.279 | 6.497 | 3.236 | 11.085 |
| A=1 B=0 C=0 D=0 | 0 | 0.569 | 8.671 | 0.470 | 16.194 |
| A=1 B=0 C=0 D=1 | 1 | 1.865 | 6.790 | 1.810 | 11.693 |
| A=1 B=0 C=1 D=0 | 1 | 0.449 | 6.503 | 0.378 | 12.069 |
| A=1 B=0 C=1 D=1 | 1 | 1.864 | 6.265 | 1.805 | 11.470 |
| A=1 B=1 C=0 D=0 | 1 | 1.919 | 6.853 | 1.836 | 14.190 |
| A=1 B=1 C=0 D=1 | 1 | 3.280 | 6.497 | 3.236 | 11.085 |
| A=1 B=1 C=1 D=0 | 1 | 1.864 | 6.265 | 1.805 | 11.470 |
| A=1 B=1 C=1 D=1 | 1 | 3.279 | 6.374 | 3.235 | 10.975 |

### kitnet_th3of4_1 (nand2_1, o211ai_1, o211ai_1)

Mean per kit cell (the states it sees in the network): u0 o211ai_1 0.84 / 1.73 pA; u1 o211ai_1 0.84 / 1.73 pA; u2 nand2_1 2.12 / 1.62 pA (tt / ss).

| state | X | tt | ss | tt extracted | ss extracted |
|---|---|---|---|---|---|
| A=0 B=0 C=0 D=0 | 0 | 3.098 | 1.981 | 3.025 | 8.295 |
| A=0 B=0 C=0 D=1 | 0 | 3.130 | 2.472 | 3.041 | 9.535 |
| A=0 B=0 C=1 D=0 | 0 | 3.119 | 2.504 | 3.038 | 9.185 |
| A=0 B=0 C=1 D=1 | 0 | 3.276 | 6.416 | 3.217 | 12.439 |
| A=0 B=1 C=0 D=0 | 0 | 3.119 | 2.504 | 3.038 | 9.185 |
| A=0 B=1 C=0 D=1 | 0 | 3.297 | 5.903 | 3.194 | 14.795 |
| A=0 B=1 C=1 D=0 | 0 | 3.281 | 7.076 | 3.242 | 12.452 |
| A=0 B=1 C=1 D=1 | 1 | 3.380 | 7.499 | 3.314 | 14.973 |
| A=1 B=0 C=0 D=0 | 0 | 3.130 | 2.472 | 3.041 | 9.535 |
| A=1 B=0 C=0 D=1 | 0 | 3.272 | 5.756 | 3.192 | 12.427 |
| A=1 B=0 C=1 D=0 | 0 | 3.297 | 5.903 | 3.194 | 14.795 |
| A=1 B=0 C=1 D=1 | 1 | 4.787 | 6.465 | 4.699 | 14.985 |
| A=1 B=1 C=0 D=0 | 0 | 3.276 | 6.416 | 3.217 | 12.439 |
| A=1 B=1 C=0 D=1 | 1 | 4.792 | 7.125 | 4.722 | 14.806 |
| A=1 B=1 C=1 D=0 | 1 | 3.376 | 6.839 | 3.291 | 15.152 |
| A=1 B=1 C=1 D=1 | 1 | 9.125 | 4.004 | 9.034 | 12.733 |

### kitnet_maj5_1 (a222oi_1, nor2_1, nor2_1, o22a_1)

Mean per kit cell (the states it sees in the network): u0 o22a_1 2.00 / 4.38 pA; u1 nor2_1 0.93 / 1.64 pA; u2 a222oi_1 1.36 / 2.74 pA; u3 nor2_1 0.79 / 3.11 pA (tt / ss).

| state | X | tt | ss | tt extracted | ss extracted |
|---|---|---|---|---|---|
| A=0 B=0 C=0 D=0 E=0 | 0 | 3.451 | 8.725 | 3.293 | 19.228 |
| A=0 B=0 C=0 D=0 E=1 | 0 | 3.716 | 15.370 | 3.578 | 24.498 |
| A=0 B=0 C=0 D=1 E=0 | 0 | 3.719 | 16.038 | 3.601 | 24.525 |
| A=0 B=0 C=0 D=1 E=1 | 0 | 2.314 | 13.293 | 2.186 | 23.361 |
| A=0 B=0 C=1 D=0 E=0 | 0 | 3.707 | 14.621 | 3.549 | 26.512 |
| A=0 B=0 C=1 D=0 E=1 | 0 | 5.131 | 13.233 | 5.019 | 22.270 |
| A=0 B=0 C=1 D=1 E=0 | 0 | 6.551 | 14.188 | 6.472 | 22.144 |
| A=0 B=0 C=1 D=1 E=1 | 1 | 6.642 | 11.387 | 6.528 | 20.852 |
| A=0 B=1 C=0 D=0 E=0 | 0 | 3.703 | 13.953 | 3.527 | 26.865 |
| A=0 B=1 C=0 D=0 E=1 | 0 | 3.711 | 12.277 | 3.559 | 22.834 |
| A=0 B=1 C=0 D=1 E=0 | 0 | 5.131 | 13.233 | 5.019 | 22.705 |
| A=0 B=1 C=0 D=1 E=1 | 1 | 5.227 | 11.101 | 5.097 | 21.062 |
| A=0 B=1 C=1 D=0 E=0 | 0 | 2.319 | 11.997 | 2.117 | 29.562 |
| A=0 B=1 C=1 D=0 E=1 | 1 | 5.318 | 11.145 | 5.154 | 24.970 |
| A=0 B=1 C=1 D=1 E=0 | 1 | 6.734 | 11.431 | 6.585 | 24.815 |
| A=0 B=1 C=1 D=1 E=1 | 1 | 6.641 | 10.563 | 6.521 | 20.531 |
| A=1 B=0 C=0 D=0 E=0 | 0 | 3.385 | 5.592 | 3.218 | 17.486 |
| A=1 B=0 C=0 D=0 E=1 | 0 | 3.650 | 12.237 | 3.503 | 22.756 |
| A=1 B=0 C=0 D=1 E=0 | 0 | 3.653 | 12.906 | 3.526 | 22.783 |
| A=1 B=0 C=0 D=1 E=1 | 1 | 3.837 | 13.544 | 3.710 | 23.611 |
| A=1 B=0 C=1 D=0 E=0 | 0 | 3.641 | 11.489 | 3.474 | 24.770 |
| A=1 B=0 C=1 D=0 E=1 | 1 | 6.535 | 11.423 | 6.439 | 20.179 |
| A=1 B=0 C=1 D=1 E=0 | 1 | 7.951 | 11.709 | 7.870 | 20.026 |
| A=1 B=0 C=1 D=1 E=1 | 1 | 7.948 | 10.737 | 7.857 | 19.465 |
| A=1 B=1 C=0 D=0 E=0 | 0 | 3.637 | 10.820 | 3.452 | 25.122 |
| A=1 B=1 C=0 D=0 E=1 | 1 | 5.119 | 11.136 | 5.002 | 20.391 |
| A=1 B=1 C=0 D=1 E=0 | 1 | 6.535 | 11.423 | 6.439 | 20.235 |
| A=1 B=1 C=0 D=1 E=1 | 1 | 6.532 | 10.451 | 6.426 | 19.675 |
| A=1 B=1 C=1 D=0 E=0 | 1 | 3.855 | 12.256 | 3.657 | 29.816 |
| A=1 B=1 C=1 D=0 E=1 | 1 | 6.533 | 10.469 | 6.425 | 19.844 |
| A=1 B=1 C=1 D=1 E=0 | 1 | 7.949 | 10.755 | 7.856 | 19.690 |
| A=1 B=1 C=1 D=1 E=1 | 1 | 7.947 | 10.331 | 7.853 | 19.267 |

### kitnet_tw22111_1 (a21oi_1, nand2_1, o21ai_0, o22ai_1)

Mean per kit cell (the states it sees in the network): u0 a21oi_1 0.86 / 2.16 pA; u1 o22ai_1 1.27 / 2.48 pA; u2 nand2_1 0.83 / 1.70 pA; u3 o21ai_0 1.31 / 0.73 pA (tt / ss).

| state | X | tt | ss | tt extracted | ss extracted |
|---|---|---|---|---|---|
| A=0 B=0 C=0 D=0 E=0 | 0 | 3.153 | 5.620 | 3.028 | 12.047 |
| A=0 B=0 C=0 D=0 E=1 | 0 | 3.413 | 11.504 | 3.292 | 19.371 |
| A=0 B=0 C=0 D=1 E=0 | 0 | 4.511 | 3.394 | 4.413 | 9.980 |
| A=0 B=0 C=0 D=1 E=1 | 0 | 4.680 | 6.844 | 4.573 | 15.380 |
| A=0 B=0 C=1 D=0 E=0 | 0 | 3.408 | 10.843 | 3.268 | 19.631 |
| A=0 B=0 C=1 D=0 E=1 | 0 | 3.327 | 7.039 | 3.196 | 17.844 |
| A=0 B=0 C=1 D=1 E=0 | 0 | 4.680 | 6.844 | 4.573 | 15.380 |
| A=0 B=0 C=1 D=1 E=1 | 0 | 4.682 | 6.681 | 4.573 | 15.404 |
| A=0 B=1 C=0 D=0 E=0 | 0 | 3.425 | 12.921 | 3.338 | 17.235 |
| A=0 B=1 C=0 D=0 E=1 | 0 | 4.958 | 11.046 | 4.872 | 15.336 |
| A=0 B=1 C=0 D=1 E=0 | 0 | 4.782 | 10.695 | 4.723 | 15.168 |
| A=0 B=1 C=0 D=1 E=1 | 1 | 4.761 | 5.148 | 4.685 | 11.715 |
| A=0 B=1 C=1 D=0 E=0 | 0 | 3.537 | 10.099 | 3.418 | 15.788 |
| A=0 B=1 C=1 D=0 E=1 | 1 | 3.404 | 4.921 | 3.302 | 13.885 |
| A=0 B=1 C=1 D=1 E=0 | 1 | 3.345 | 4.861 | 3.254 | 11.908 |
| A=0 B=1 C=1 D=1 E=1 | 1 | 4.760 | 4.563 | 4.679 | 11.444 |
| A=1 B=0 C=0 D=0 E=0 | 0 | 3.420 | 12.261 | 3.314 | 17.415 |
| A=1 B=0 C=0 D=0 E=1 | 0 | 3.537 | 10.099 | 3.413 | 15.672 |
| A=1 B=0 C=0 D=1 E=0 | 0 | 4.778 | 10.035 | 4.698 | 15.348 |
| A=1 B=0 C=0 D=1 E=1 | 1 | 3.341 | 4.201 | 3.226 | 12.051 |
| A=1 B=0 C=1 D=0 E=0 | 0 | 2.117 | 9.152 | 1.959 | 16.121 |
| A=1 B=0 C=1 D=0 E=1 | 1 | 1.984 | 3.974 | 1.843 | 14.221 |
| A=1 B=0 C=1 D=1 E=0 | 1 | 1.925 | 3.914 | 1.795 | 12.240 |
| A=1 B=0 C=1 D=1 E=1 | 1 | 3.339 | 3.617 | 3.220 | 11.780 |
| A=1 B=1 C=0 D=0 E=0 | 1 | 3.482 | 10.406 | 3.399 | 14.256 |
| A=1 B=1 C=0 D=0 E=1 | 1 | 6.353 | 8.278 | 6.281 | 11.848 |
| A=1 B=1 C=0 D=1 E=0 | 1 | 4.838 | 7.892 | 4.779 | 12.025 |
| A=1 B=1 C=0 D=1 E=1 | 1 | 7.603 | 3.267 | 7.531 | 7.686 |
| A=1 B=1 C=1 D=0 E=0 | 1 | 4.932 | 7.331 | 4.827 | 12.301 |
| A=1 B=1 C=1 D=0 E=1 | 1 | 6.246 | 3.041 | 6.147 | 9.856 |
| A=1 B=1 C=1 D=1 E=0 | 1 | 6.187 | 2.981 | 6.100 | 7.879 |
| A=1 B=1 C=1 D=1 E=1 | 1 | 7.602 | 2.683 | 7.524 | 7.415 |

### kitnet_tw2111_1 (a31oi_1, nor2_1, nor3_1)

Mean per kit cell (the states it sees in the network): u0 nor3_1 0.84 / 1.42 pA; u1 a31oi_1 0.86 / 2.19 pA; u2 nor2_1 0.79 / 3.15 pA (tt / ss).

| state | X | tt | ss | tt extracted | ss extracted |
|---|---|---|---|---|---|
| A=0 B=0 C=0 D=0 | 0 | 2.047 | 11.924 | 1.971 | 17.615 |
| A=0 B=0 C=0 D=1 | 0 | 3.190 | 4.642 | 3.139 | 9.640 |
| A=0 B=0 C=1 D=0 | 0 | 1.785 | 4.370 | 1.707 | 10.153 |
| A=0 B=0 C=1 D=1 | 0 | 3.280 | 6.752 | 3.239 | 11.293 |
| A=0 B=1 C=0 D=0 | 0 | 1.803 | 4.376 | 1.698 | 11.438 |
| A=0 B=1 C=0 D=1 | 0 | 3.276 | 6.101 | 3.215 | 11.833 |
| A=0 B=1 C=1 D=0 | 0 | 1.880 | 5.821 | 1.785 | 12.726 |
| A=0 B=1 C=1 D=1 | 1 | 1.978 | 7.188 | 1.905 | 12.878 |
| A=1 B=0 C=0 D=0 | 0 | 1.990 | 9.618 | 1.926 | 15.568 |
| A=1 B=0 C=0 D=1 | 1 | 3.281 | 7.076 | 3.243 | 11.316 |
| A=1 B=0 C=1 D=0 | 1 | 1.865 | 6.790 | 1.811 | 11.604 |
| A=1 B=0 C=1 D=1 | 1 | 3.280 | 6.752 | 3.239 | 11.136 |
| A=1 B=1 C=0 D=0 | 1 | 1.872 | 6.802 | 1.799 | 12.200 |
| A=1 B=1 C=0 D=1 | 1 | 3.280 | 6.761 | 3.239 | 11.192 |
| A=1 B=1 C=1 D=0 | 1 | 1.864 | 6.534 | 1.808 | 11.470 |
| A=1 B=1 C=1 D=1 | 1 | 3.279 | 6.493 | 3.236 | 11.030 |

## DC lowest supply

The lowest supply at which every input state gives the declared levels (within 10 % of the rails), tt 25 C, 25 mV steps from 1.80 V down (`scripts/sim/vmin.tcl`, as `reports/sim.md` measures each cell against its kit cell): ours (R+C extracted) and the network, its kit cells extracted from their own layouts exactly as ours are (`checks/extract_kit_rc.sh`), on one bench. Target: an lp variant at most 25 mV above the reference (`vmin_lp` in `cells/targets.tcl`).

| cell | kit network | network (mV) | ours (mV) | ours - network (mV) |
|---|---|---|---|---|
| ils_hd__th2of4_1 | kitnet_th2of4_1 | 200 | 150 | -50 |
| ils_hd__th3of4_1 | kitnet_th3of4_1 | 150 | 150 | +0 |
| ils_hd__maj5_1 | kitnet_maj5_1 | 200 | 150 | -50 |
| ils_hd__th2of4lp_1 | kitnet_th2of4_1 | 200 | 150 | -50 |
| ils_hd__th3of4lp_1 | kitnet_th3of4_1 | 150 | 175 | +25 |
| ils_hd__maj5lp_1 | kitnet_maj5_1 | 200 | 225 | +25 |
| ils_hd__tw22111_1 | kitnet_tw22111_1 | 150 | 150 | +0 |
| ils_hd__tw2111_1 | kitnet_tw2111_1 | 200 | 150 | -50 |
| ils_hd__tw2111lp_1 | kitnet_tw2111_1 | 200 | 200 | +0 |
| ils_hd__tw22111lp_1 | kitnet_tw22111_1 | 150 | 175 | +25 |
