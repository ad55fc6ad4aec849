# Synthesis with ils_hd beside the kit

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `scripts/synthesis.tcl` (`make synthesis`; `tests/checks/47_synthesis.sh` in `make test`); do not edit.

Yosys 0.69+post maps each design of `tests/cases/synthesis` (`synth -flatten`, then `abc -liberty`) twice at every corner: to the kit's `sky130_fd_sc_hd` Liberty alone (**kit**) and to the kit plus `ils_hd` (**ils**), with the same ABC script, both without the 36 cells of ORFS sky130hd's `DONT_USE_CELLS`. Nothing steers ABC towards or away from our cells: no `dont_use` of ours, no techmap, no hand-written instance (the cells that are `dont_use` in their own Liberty, to be instantiated by hand only: the current-summing gate, whose bias must be wired, and the Schmitt triggers, whose functions are a plain inverter's and buffer's). Area is the Liberty `area` summed (sites of 0.46 x 2.72 um); leakage the Liberty `cell_leakage_power` summed (pW); delay is ABC's own timer (`stime -p`, the Liberty tables, `sky130_fd_sc_hd__inv_2` driving every input, 5 fF on every output). Ratios are ils / kit.

## Designs

| design | inputs | outputs | what |
|---|---|---|---|
| `add4` | a[3:0] b[3:0] cin | s[3:0] cout | A 4-bit adder with carry in and out. |
| `det2of4` | a b c d | y | A 2-of-4 detector: Y is 1 when at least 2 of the 4 flags are 1. |
| `sort4` | a b c d | ge[3:0] | A 4-input thermometer (a sorting network of 4 bits): GE[k-1] is 1 when at least k of the 4 flags are 1, k = 1..4. |
| `tmr4` | x0[3:0] x1[3:0] x2[3:0] | y[3:0] | Triple modular redundancy: the bitwise majority of three copies of a 4-bit word. |
| `voter5` | a b c d e | y | A 5-input voter: Y is 1 when at least 3 of the 5 flags are 1 (a threshold gate of weights 1,1,1,1,1 and threshold 3). |
| `wvote5` | a b c d e | y | A weighted 3-of-5 vote: flag A counts twice, Y = [2a + b + c + d + e >= 3]. |

## Corners

Every `lib/ils_hd__*.lib` is a corner. Each is paired with the kit Liberty of the same name, or, where the kit has none, with the kit Liberty of the nearest supply (then the same process, then the nearest temperature). The kit's lowest supply is 1.28 V (`sky130_fd_sc_hd__ss_n40C_1v28.lib`): it has no Liberty at 0.60 V, so a 0.60 V ils_hd corner is mapped beside that one, and its kit cells' delay and leakage are those of 1.28 V, not 0.60 V (area does not depend on the corner).

| ils_hd Liberty | kit Liberty | pairing | Yosys run (s) |
|---|---|---|---|
| `ils_hd__tt_025C_1v80.lib` | `sky130_fd_sc_hd__tt_025C_1v80.lib` | same corner | 53.8 |
| `ils_hd__tt_025C_0v60.lib` | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | none at this corner: nearest supply | 58.0 |
| `ils_hd__ff_n40C_1v95.lib` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | same corner | 8.5 |
| `ils_hd__ss_100C_1v60.lib` | `sky130_fd_sc_hd__ss_100C_1v60.lib` | same corner | 8.5 |
| `ils_hd__ss_n40C_0v60.lib` | `sky130_fd_sc_hd__ss_n40C_1v28.lib` | none at this corner: nearest supply | 8.4 |

## ABC scripts

| script | what | ABC commands (each ended by `stime -p`) |
|---|---|---|
| `nf` | Yosys's default for -liberty: &nf, delay-driven cut mapping with area recovery | `strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; &get -n; &dch -f; &nf; &put` |
| `map` | ABC's delay-oriented mapper (supergates of up to 5 inputs) | `strash; dch -f; map; topo` |
| `map_a` | the same mapper, area-oriented | `strash; dch -f; map -a; topo` |
| `deep_nf_a` | &deepsyn (fixed iterations and seed, no timeout: the same result every run) restructures the logic towards fewer nodes, then &nf -a (as scripts/kitnet.tcl, with fewer steps: -J 4 finds the same networks here as -J 50, in half the time) | `strash; &get -n; &deepsyn -I 1 -J 4 -S 1; &dch -f; &nf -a -R 1000; &put` |

## Summary: the smallest mapping per design and corner

The smallest area over the 4 scripts, kit only and with ils_hd (the script in brackets).

| corner | design | kit: sites | ils: sites | area ratio | ils: cells of ours |
|---|---|---|---|---|---|
| tt_025C_1v80 | `add4` | 88 (nf) | 87 (deep_nf_a) | 0.99 | ils_hd__maji3_1 x2 |
| tt_025C_1v80 | `det2of4` | 15 (nf) | 15 (nf) | 1.00 | ils_hd__th2of4_1 |
| tt_025C_1v80 | `sort4` | 29 (deep_nf_a) | 29 (deep_nf_a) | 1.00 | none |
| tt_025C_1v80 | `tmr4` | 32 (nf) | 32 (nf) | 1.00 | ils_hd__maj3_1 x4 |
| tt_025C_1v80 | `voter5` | 22 (deep_nf_a) | 21 (deep_nf_a) | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 |
| tt_025C_1v80 | `wvote5` | 19 (deep_nf_a) | 19 (deep_nf_a) | 1.00 | none |
| tt_025C_0v60 | `add4` | 88 (nf) | 87 (deep_nf_a) | 0.99 | ils_hd__maji3_1 x2 |
| tt_025C_0v60 | `det2of4` | 15 (nf) | 15 (nf) | 1.00 | ils_hd__th2of4_1 |
| tt_025C_0v60 | `sort4` | 29 (deep_nf_a) | 29 (deep_nf_a) | 1.00 | none |
| tt_025C_0v60 | `tmr4` | 32 (nf) | 32 (nf) | 1.00 | ils_hd__maj3_1 x4 |
| tt_025C_0v60 | `voter5` | 22 (deep_nf_a) | 21 (deep_nf_a) | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 |
| tt_025C_0v60 | `wvote5` | 19 (deep_nf_a) | 19 (deep_nf_a) | 1.00 | none |
| ff_n40C_1v95 | `add4` | 88 (nf) | 87 (deep_nf_a) | 0.99 | ils_hd__maji3_1 x2 |
| ff_n40C_1v95 | `det2of4` | 15 (nf) | 15 (nf) | 1.00 | ils_hd__th2of4_1 |
| ff_n40C_1v95 | `sort4` | 29 (deep_nf_a) | 29 (deep_nf_a) | 1.00 | none |
| ff_n40C_1v95 | `tmr4` | 32 (nf) | 32 (nf) | 1.00 | ils_hd__maj3_1 x4 |
| ff_n40C_1v95 | `voter5` | 22 (deep_nf_a) | 21 (deep_nf_a) | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 |
| ff_n40C_1v95 | `wvote5` | 19 (deep_nf_a) | 19 (deep_nf_a) | 1.00 | none |
| ss_100C_1v60 | `add4` | 88 (nf) | 87 (deep_nf_a) | 0.99 | ils_hd__maji3_1 x2 |
| ss_100C_1v60 | `det2of4` | 15 (nf) | 15 (nf) | 1.00 | ils_hd__th2of4_1 |
| ss_100C_1v60 | `sort4` | 29 (deep_nf_a) | 29 (deep_nf_a) | 1.00 | none |
| ss_100C_1v60 | `tmr4` | 32 (nf) | 32 (nf) | 1.00 | ils_hd__maj3_1 x4 |
| ss_100C_1v60 | `voter5` | 22 (deep_nf_a) | 21 (deep_nf_a) | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 |
| ss_100C_1v60 | `wvote5` | 19 (deep_nf_a) | 19 (deep_nf_a) | 1.00 | none |
| ss_n40C_0v60 | `add4` | 88 (nf) | 88 (nf) | 1.00 | ils_hd__maj3_1 x4 |
| ss_n40C_0v60 | `det2of4` | 15 (nf) | 15 (nf) | 1.00 | ils_hd__th2of4_1 |
| ss_n40C_0v60 | `sort4` | 29 (deep_nf_a) | 29 (deep_nf_a) | 1.00 | none |
| ss_n40C_0v60 | `tmr4` | 32 (nf) | 32 (nf) | 1.00 | ils_hd__maj3_1 x4 |
| ss_n40C_0v60 | `voter5` | 22 (deep_nf_a) | 22 (deep_nf_a) | 1.00 | ils_hd__maj3_1 |
| ss_n40C_0v60 | `wvote5` | 19 (deep_nf_a) | 19 (deep_nf_a) | 1.00 | none |

## Corner tt_025C_1v80 (kit: tt_025C_1v80)

| design | script | kit: sites | kit: leakage pW | kit: delay ps | ils: sites | ils: leakage pW | ils: delay ps | area ratio | cells of ours ABC picked | kit cells beside them |
|---|---|---|---|---|---|---|---|---|---|---|
| `add4` | nf | 88 | 24.9 | 1545 | 94 | 41.6 | 1628 | 1.07 | ils_hd__maji3_1 x2, ils_hd__tw22111_1 | nand2_1, nor2_1, o21ai_0, xnor2_1 x6, xor2_1 x2 |
| `add4` | map | 113 | 60.2 | 760 | 113 | 59.6 | 731 | 1.00 | ils_hd__inv_1 x5 | a21oi_1, nand2_1 x8, nor2_1 x4, o211ai_1, o21ai_0, o21bai_1, xnor2_1 x2, xor2_1 x4 |
| `add4` | map_a | 88 | 42.6 | 1464 | 88 | 38.2 | 1527 | 1.00 | none | maj3_1 x4, xnor2_1 x2, xor2_1 x6 |
| `add4` | deep_nf_a | 88 | 24.9 | 1545 | 87 | 38.6 | 1559 | 0.99 | ils_hd__maji3_1 x2 | nand2_1 x2, nor2_1, o21ai_0 x2, xnor2_1 x6, xor2_1 x2 |
| `det2of4` | nf | 15 | 3.9 | 293 | 15 | 4.7 | 759 | 1.00 | ils_hd__th2of4_1 |  |
| `det2of4` | map | 18 | 10.8 | 255 | 18 | 10.8 | 255 | 1.00 | none | a22oi_1, nand2_1 x2, nor2_1 x2 |
| `det2of4` | map_a | 15 | 3.9 | 293 | 15 | 3.9 | 293 | 1.00 | none | a211oi_1 x2, nor2_1 |
| `det2of4` | deep_nf_a | 15 | 3.9 | 293 | 15 | 4.7 | 759 | 1.00 | ils_hd__th2of4_1 |  |
| `sort4` | nf | 51 | 30.1 | 783 | 42 | 15.0 | 773 | 0.82 | ils_hd__th2of4_1, ils_hd__th3of4_1 | and4_1, or4_1 |
| `sort4` | map | 75 | 28.9 | 493 | 75 | 28.4 | 445 | 1.00 | ils_hd__inv_1 x5 | a31oi_1, nand2_1 x4, nand3_1 x3, nand3b_1 x2, nand4_1 x2, nor2_1, o21a_1 |
| `sort4` | map_a | 45 | 26.2 | 662 | 45 | 26.0 | 699 | 1.00 | ils_hd__inv_1 x2 | a21oi_1, nand2_1 x3, nor2_1 x5, nor3_1, xor2_1 |
| `sort4` | deep_nf_a | 29 | 16.1 | 278 | 29 | 16.1 | 278 | 1.00 | none | a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1 |
| `tmr4` | nf | 32 | 8.4 | 360 | 32 | 24.5 | 376 | 1.00 | ils_hd__maj3_1 x4 |  |
| `tmr4` | map | 40 | 21.1 | 216 | 40 | 21.1 | 216 | 1.00 | none | nand2_1 x8, o21ai_0 x4 |
| `tmr4` | map_a | 32 | 8.4 | 360 | 32 | 8.4 | 360 | 1.00 | none | maj3_1 x4 |
| `tmr4` | deep_nf_a | 32 | 8.4 | 360 | 32 | 24.5 | 376 | 1.00 | ils_hd__maj3_1 x4 |  |
| `voter5` | nf | 49 | 27.7 | 859 | 25 | 7.3 | 1072 | 0.51 | ils_hd__maj5_1 |  |
| `voter5` | map | 64 | 30.8 | 708 | 63 | 30.2 | 555 | 0.98 | ils_hd__inv_1 x5 | a21oi_1, a31oi_1, nand2_1 x7, nand3_1, nand3b_1, nand4_1, nor2_1 |
| `voter5` | map_a | 43 | 21.9 | 782 | 25 | 7.3 | 1072 | 0.58 | ils_hd__maj5_1 |  |
| `voter5` | deep_nf_a | 22 | 8.9 | 580 | 21 | 10.0 | 547 | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 | a22oi_1, o22ai_1 |
| `wvote5` | nf | 33 | 13.7 | 594 | 33 | 17.7 | 611 | 1.00 | ils_hd__maj3_1 | a21oi_1 x2, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | map | 49 | 23.9 | 510 | 49 | 23.6 | 495 | 1.00 | ils_hd__inv_1 x3 | a21oi_1 x2, nand2_1 x4, nand3_1, nand3b_1, nor2_1 x2, o21ai_0 |
| `wvote5` | map_a | 33 | 13.7 | 577 | 33 | 13.7 | 577 | 1.00 | none | a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | deep_nf_a | 19 | 8.6 | 250 | 19 | 8.6 | 250 | 1.00 | none | a21oi_1 x2, nor2_1 x2, o22ai_1 |

Kit-only cells, per design and script: `add4` nf: maj3_1 x4, xnor2_1 x8; map: a21oi_1, clkinv_1 x5, nand2_1 x8, nor2_1 x4, o211ai_1, o21ai_0, o21bai_1, xnor2_1 x2, xor2_1 x4; map_a: maj3_1 x4, xor2_1 x8; deep_nf_a: maj3_1 x4, xnor2_1 x8. `det2of4` nf: a211oi_1 x2, nor2_1; map: a22oi_1, nand2_1 x2, nor2_1 x2; map_a: a211oi_1 x2, nor2_1; deep_nf_a: a211oi_1 x2, nor2_1. `sort4` nf: a21o_1, and4_1, maj3_1, o21a_1, or3_1, xor3_1; map: a31oi_1, clkinv_1 x5, nand2_1 x4, nand3_1 x3, nand3b_1 x2, nand4_1 x2, nor2_1, o21a_1; map_a: a21oi_1, clkinv_1 x2, nand2_1 x3, nor2_1 x5, nor3_1, xor2_1; deep_nf_a: a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1. `tmr4` nf: maj3_1 x4; map: nand2_1 x8, o21ai_0 x4; map_a: maj3_1 x4; deep_nf_a: maj3_1 x4. `voter5` nf: a21oi_1, and2_0, maj3_1, nand2_1, nor2_1, o22a_1, xor3_1; map: a21oi_1, a31oi_1, clkinv_1 x4, nand2_1 x6, nand3_1, nand3b_1, nand4_1, nor2_1, or2b_2; map_a: a21oi_1, a22oi_1, clkinv_1 x2, nand2_1 x2, nand3_1, nor2_1 x2, o21ai_0, xor2_1; deep_nf_a: a22o_1, maj3_1, o22a_1. `wvote5` nf: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; map: a21oi_1 x2, clkinv_1 x3, nand2_1 x4, nand3_1, nand3b_1, nor2_1 x2, o21ai_0; map_a: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; deep_nf_a: a21oi_1 x2, nor2_1 x2, o22ai_1.

## Corner tt_025C_0v60 (kit: ss_n40C_1v28)

| design | script | kit: sites | kit: leakage pW | kit: delay ps | ils: sites | ils: leakage pW | ils: delay ps | area ratio | cells of ours ABC picked | kit cells beside them |
|---|---|---|---|---|---|---|---|---|---|---|
| `add4` | nf | 88 | 0.6 | 13559 | 94 | 0.5 | 3168962 | 1.07 | ils_hd__maji3_1 x2, ils_hd__tw22111_1 | nand2_1, nor2_1, o21ai_0, xnor2_1 x6, xor2_1 x2 |
| `add4` | map | 110 | 1.4 | 4693 | 115 | 1.5 | 3930 | 1.05 | none | a21o_2, nand2_1 x14, nand3_1 x2, nand3b_1, nor2_1, xnor2_1 x3, xor2_1 x4 |
| `add4` | map_a | 88 | 0.5 | 13558 | 88 | 0.5 | 13566 | 1.00 | none | maj3_1 x4, xnor2_1 x2, xor2_1 x6 |
| `add4` | deep_nf_a | 88 | 0.6 | 13559 | 87 | 0.5 | 2915544 | 0.99 | ils_hd__maji3_1 x2 | nand2_1 x2, nor2_1, o21ai_0 x2, xnor2_1 x6, xor2_1 x2 |
| `det2of4` | nf | 15 | 0.1 | 2196 | 15 | 0.0 | 1574996 | 1.00 | ils_hd__th2of4_1 |  |
| `det2of4` | map | 18 | 0.4 | 1499 | 18 | 0.4 | 1499 | 1.00 | none | a22oi_1, nand2_1 x2, nor2_1 x2 |
| `det2of4` | map_a | 15 | 0.1 | 2196 | 15 | 0.1 | 2196 | 1.00 | none | a211oi_1 x2, nor2_1 |
| `det2of4` | deep_nf_a | 15 | 0.1 | 2196 | 15 | 0.0 | 1574996 | 1.00 | ils_hd__th2of4_1 |  |
| `sort4` | nf | 51 | 1.0 | 7096 | 42 | 0.1 | 1575046 | 0.82 | ils_hd__th2of4_1, ils_hd__th3of4_1 | and4_1, or4_1 |
| `sort4` | map | 66 | 0.3 | 2749 | 57 | 0.3 | 4643 | 0.86 | none | a21oi_1, and2_1, nand2_1 x3, nand3_1, nand3b_1 x2, nor2_1 x3, or2b_2 x2 |
| `sort4` | map_a | 44 | 0.3 | 4513 | 45 | 0.2 | 238293 | 1.02 | ils_hd__inv_1 x2 | a21oi_1, nand2_1 x3, nor2_1 x5, nor3_1, xor2_1 |
| `sort4` | deep_nf_a | 29 | 0.8 | 1747 | 29 | 0.8 | 1747 | 1.00 | none | a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1 |
| `tmr4` | nf | 32 | 0.2 | 3390 | 32 | 0.1 | 781106 | 1.00 | ils_hd__maj3_1 x4 |  |
| `tmr4` | map | 40 | 0.3 | 1413 | 40 | 0.3 | 1413 | 1.00 | none | nand2_1 x8, o21ai_0 x4 |
| `tmr4` | map_a | 32 | 0.2 | 3390 | 32 | 0.2 | 3390 | 1.00 | none | maj3_1 x4 |
| `tmr4` | deep_nf_a | 32 | 0.2 | 3390 | 32 | 0.1 | 781106 | 1.00 | ils_hd__maj3_1 x4 |  |
| `voter5` | nf | 49 | 0.9 | 6252 | 25 | 0.0 | 2113511 | 0.51 | ils_hd__maj5_1 |  |
| `voter5` | map | 61 | 0.3 | 3075 | 59 | 1.2 | 5205 | 0.97 | none | a21o_2, a21oi_1, a31oi_1, nand2_1 x2, nand3b_1 x2, nand4_1, nor2_1 x2, or2b_2 x2 |
| `voter5` | map_a | 48 | 0.8 | 4741 | 25 | 0.0 | 2113511 | 0.52 | ils_hd__maj5_1 |  |
| `voter5` | deep_nf_a | 22 | 0.7 | 4909 | 21 | 0.7 | 866241 | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 | a22oi_1, o22ai_1 |
| `wvote5` | nf | 33 | 0.2 | 4787 | 33 | 0.2 | 856943 | 1.00 | ils_hd__maj3_1 | a21oi_1 x2, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | map | 59 | 0.3 | 2106 | 71 | 1.1 | 4503 | 1.20 | none | and2b_2 x2, nand2_1 x7, nand3_1, nand3b_1 x2, o21bai_1, or2b_2 x2 |
| `wvote5` | map_a | 33 | 0.2 | 4745 | 33 | 0.2 | 4732 | 1.00 | none | a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | deep_nf_a | 19 | 0.4 | 1631 | 19 | 0.4 | 1631 | 1.00 | none | a21oi_1 x2, nor2_1 x2, o22ai_1 |

Kit-only cells, per design and script: `add4` nf: maj3_1 x4, xnor2_1 x8; map: a21o_2, clkinv_1 x4, nand2_1 x13, nand3_1 x2, nor2_1 x4, o21ai_0, xnor2_1, xor2_1 x3; map_a: maj3_1 x4, xor2_1 x8; deep_nf_a: maj3_1 x4, xnor2_1 x8. `det2of4` nf: a211oi_1 x2, nor2_1; map: a22oi_1, nand2_1 x2, nor2_1 x2; map_a: a211oi_1 x2, nor2_1; deep_nf_a: a211oi_1 x2, nor2_1. `sort4` nf: a21o_1, and4_1, maj3_1, o21a_1, or3_1, xor3_1; map: a32oi_1, clkinv_1 x5, nand2_1 x6, nand3_1 x4, nand4_1 x2; map_a: clkinv_1, nand2_1 x4, nor2_1 x3, o21a_1, xnor2_1 x2; deep_nf_a: a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1. `tmr4` nf: maj3_1 x4; map: nand2_1 x8, o21ai_0 x4; map_a: maj3_1 x4; deep_nf_a: maj3_1 x4. `voter5` nf: a21oi_1, and2_0, maj3_1, nand2_1, nor2_1, o22a_1, xor3_1; map: a21oi_1, a31oi_1, clkinv_1 x5, nand2_1 x8, nand3_1 x2, nand4_1; map_a: a21oi_1, a22oi_1, clkinv_1 x3, nand2_1, nor2_1 x3, o211ai_1, o21ai_0, xor2_1; deep_nf_a: a22o_1, maj3_1, o22a_1. `wvote5` nf: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; map: clkinv_1 x5, nand2_1 x8, nand3_1 x5; map_a: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; deep_nf_a: a21oi_1 x2, nor2_1 x2, o22ai_1.

## Corner ff_n40C_1v95 (kit: ff_n40C_1v95)

| design | script | kit: sites | kit: leakage pW | kit: delay ps | ils: sites | ils: leakage pW | ils: delay ps | area ratio | cells of ours ABC picked | kit cells beside them |
|---|---|---|---|---|---|---|---|---|---|---|
| `add4` | nf | 88 | 75.9 | 815 | 94 | 105.7 | 1087 | 1.07 | ils_hd__maji3_1 x2, ils_hd__tw22111_1 | nand2_1, nor2_1, o21ai_0, xnor2_1 x6, xor2_1 x2 |
| `add4` | map | 143 | 133.5 | 545 | 147 | 161.3 | 502 | 1.03 | ils_hd__inv_1 x7 | a21boi_0, a22oi_1, and2b_2, nand2_1 x9, nor2_1 x6, o21ai_0 x3, o221ai_1, o22ai_1 x2, or2_2, xnor2_1 x2, xor2_1 x2 |
| `add4` | map_a | 95 | 76.4 | 610 | 93 | 92.0 | 792 | 0.98 | ils_hd__inv_1 x3, ils_hd__maji3_1 | a21oi_1, nand2_1 x2, nor2_1, o21ai_0 x2, xnor2_1, xor2_1 x7 |
| `add4` | deep_nf_a | 88 | 75.9 | 815 | 87 | 98.2 | 1024 | 0.99 | ils_hd__maji3_1 x2 | nand2_1 x2, nor2_1, o21ai_0 x2, xnor2_1 x6, xor2_1 x2 |
| `det2of4` | nf | 15 | 9.8 | 183 | 15 | 11.4 | 493 | 1.00 | ils_hd__th2of4_1 |  |
| `det2of4` | map | 18 | 17.6 | 142 | 18 | 17.6 | 142 | 1.00 | none | a22oi_1, nand2_1 x2, nor2_1 x2 |
| `det2of4` | map_a | 15 | 9.8 | 183 | 15 | 9.8 | 183 | 1.00 | none | a211oi_1 x2, nor2_1 |
| `det2of4` | deep_nf_a | 15 | 9.8 | 183 | 15 | 11.4 | 493 | 1.00 | ils_hd__th2of4_1 |  |
| `sort4` | nf | 51 | 52.8 | 443 | 42 | 33.9 | 503 | 0.82 | ils_hd__th2of4_1, ils_hd__th3of4_1 | and4_1, or4_1 |
| `sort4` | map | 79 | 50.3 | 340 | 79 | 63.5 | 338 | 1.00 | ils_hd__inv_1 x5 | a21boi_0, a31oi_1, nand2_1 x3, nand3_1 x5, nand4_1 x2, or2b_2 x2 |
| `sort4` | map_a | 44 | 45.4 | 403 | 44 | 48.0 | 403 | 1.00 | ils_hd__inv_1 | nand2_1 x4, nor2_1 x3, o21a_1, xnor2_1, xor2_1 |
| `sort4` | deep_nf_a | 29 | 29.6 | 171 | 29 | 29.6 | 171 | 1.00 | none | a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1 |
| `tmr4` | nf | 32 | 12.9 | 199 | 32 | 62.0 | 249 | 1.00 | ils_hd__maj3_1 x4 |  |
| `tmr4` | map | 40 | 45.2 | 130 | 40 | 45.2 | 130 | 1.00 | none | nand2_1 x8, o21ai_0 x4 |
| `tmr4` | map_a | 32 | 12.9 | 199 | 32 | 12.9 | 199 | 1.00 | none | maj3_1 x4 |
| `tmr4` | deep_nf_a | 32 | 12.9 | 199 | 32 | 62.0 | 249 | 1.00 | ils_hd__maj3_1 x4 |  |
| `voter5` | nf | 49 | 56.8 | 508 | 25 | 18.0 | 696 | 0.51 | ils_hd__maj5_1 |  |
| `voter5` | map | 73 | 77.8 | 401 | 73 | 88.3 | 399 | 1.00 | ils_hd__inv_1 x4 | a32oi_1, nand2_1 x4, nand3_1 x3, nand4_1, o21ai_0, xnor3_4 |
| `voter5` | map_a | 45 | 36.5 | 479 | 25 | 18.0 | 696 | 0.56 | ils_hd__maj5_1 |  |
| `voter5` | deep_nf_a | 22 | 19.4 | 292 | 21 | 25.9 | 358 | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 | a22oi_1, o22ai_1 |
| `wvote5` | nf | 33 | 26.0 | 351 | 33 | 38.2 | 402 | 1.00 | ils_hd__maj3_1 | a21oi_1 x2, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | map | 55 | 59.9 | 349 | 52 | 52.2 | 263 | 0.95 | ils_hd__inv_1 x4 | a21oi_1, a32oi_1, nand2_1 x4, nand3_1, nand3b_1, nor2_1, o21ai_0 |
| `wvote5` | map_a | 33 | 26.0 | 338 | 33 | 26.0 | 338 | 1.00 | none | a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | deep_nf_a | 19 | 18.6 | 158 | 19 | 18.6 | 158 | 1.00 | none | a21oi_1 x2, nor2_1 x2, o22ai_1 |

Kit-only cells, per design and script: `add4` nf: maj3_1 x4, xnor2_1 x8; map: a21boi_0, a22oi_1, and2b_2 x2, clkinv_1 x5, maj3_1, nand2_1 x8, nor2_1 x4, o21ai_0 x2, o221ai_1, o22ai_1 x2, or2_2, xnor2_1, xor2_1 x3; map_a: a21boi_0, a21oi_1 x2, clkinv_1 x3, nand2_1 x2, nor2_1 x2, o21ai_0, xor2_1 x8; deep_nf_a: maj3_1 x4, xnor2_1 x8. `det2of4` nf: a211oi_1 x2, nor2_1; map: a22oi_1, nand2_1 x2, nor2_1 x2; map_a: a211oi_1 x2, nor2_1; deep_nf_a: a211oi_1 x2, nor2_1. `sort4` nf: a21o_1, and4_1, maj3_1, o21a_1, or3_1, xor3_1; map: a21boi_0, a31oi_1, clkinv_1 x5, nand2_1 x3, nand3_1 x5, nand4_1 x2, or2b_2 x2; map_a: clkinv_1, nand2_1 x4, nor2_1 x3, o21a_1, xnor2_1, xor2_1; deep_nf_a: a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1. `tmr4` nf: maj3_1 x4; map: nand2_1 x8, o21ai_0 x4; map_a: maj3_1 x4; deep_nf_a: maj3_1 x4. `voter5` nf: a21oi_1, and2_0, maj3_1, nand2_1, nor2_1, o22a_1, xor3_1; map: a32oi_1, clkinv_1 x4, nand2_1 x4, nand3_1 x3, nand4_1, o21ai_0, xnor3_4; map_a: a32oi_1, clkinv_1 x2, nand2_1 x4, nand3_1, o21ai_0, or2_2, xor2_1; deep_nf_a: a22o_1, maj3_1, o22a_1. `wvote5` nf: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; map: a21oi_1, a32oi_1, clkinv_1, maj3_1, nand2_1, nand3_1, or2_2, xnor3_4; map_a: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; deep_nf_a: a21oi_1 x2, nor2_1 x2, o22ai_1.

## Corner ss_100C_1v60 (kit: ss_100C_1v60)

| design | script | kit: sites | kit: leakage pW | kit: delay ps | ils: sites | ils: leakage pW | ils: delay ps | area ratio | cells of ours ABC picked | kit cells beside them |
|---|---|---|---|---|---|---|---|---|---|---|
| `add4` | nf | 88 | 39722.4 | 3392 | 94 | 34681.5 | 2817 | 1.07 | ils_hd__maji3_1 x2, ils_hd__tw22111_1 | nand2_1, nor2_1, o21ai_0, xnor2_1 x6, xor2_1 x2 |
| `add4` | map | 113 | 81748.5 | 1521 | 113 | 60374.3 | 1458 | 1.00 | ils_hd__inv_1 x5 | a21oi_1, nand2_1 x8, nor2_1 x4, o211ai_1, o21ai_0, o21bai_1, xnor2_1 x2, xor2_1 x4 |
| `add4` | map_a | 94 | 65234.0 | 2297 | 91 | 48449.3 | 2804 | 0.97 | ils_hd__inv_1 x2, ils_hd__maji3_1 | maj3_1, nand2_1 x2, o21ai_0 x2, xnor2_1, xor2_1 x7 |
| `add4` | deep_nf_a | 88 | 39722.4 | 3392 | 87 | 39054.4 | 2805 | 0.99 | ils_hd__maji3_1 x2 | nand2_1 x2, nor2_1, o21ai_0 x2, xnor2_1 x6, xor2_1 x2 |
| `det2of4` | nf | 15 | 4815.6 | 553 | 15 | 11.9 | 1344 | 1.00 | ils_hd__th2of4_1 |  |
| `det2of4` | map | 18 | 11614.7 | 452 | 18 | 11614.7 | 452 | 1.00 | none | a22oi_1, nand2_1 x2, nor2_1 x2 |
| `det2of4` | map_a | 15 | 4815.6 | 553 | 15 | 4815.6 | 553 | 1.00 | none | a211oi_1 x2, nor2_1 |
| `det2of4` | deep_nf_a | 15 | 4815.6 | 553 | 15 | 11.9 | 1344 | 1.00 | ils_hd__th2of4_1 |  |
| `sort4` | nf | 51 | 38041.6 | 1705 | 42 | 5657.2 | 1375 | 0.82 | ils_hd__th2of4_1, ils_hd__th3of4_1 | and4_1, or4_1 |
| `sort4` | map | 75 | 48891.4 | 888 | 71 | 26972.8 | 936 | 0.95 | ils_hd__inv_1 x5 | a21boi_0, a31oi_1, nand2_1 x5, nand3_1 x5, nand4_1 x2 |
| `sort4` | map_a | 45 | 33872.7 | 1242 | 44 | 26324.5 | 1124 | 0.98 | ils_hd__inv_1 | nand2_1 x4, nor2_1 x3, o21a_1, xnor2_1, xor2_1 |
| `sort4` | deep_nf_a | 29 | 17874.4 | 525 | 29 | 17874.4 | 525 | 1.00 | none | a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1 |
| `tmr4` | nf | 32 | 14695.9 | 792 | 32 | 40.5 | 652 | 1.00 | ils_hd__maj3_1 x4 |  |
| `tmr4` | map | 40 | 26608.8 | 446 | 40 | 26608.8 | 446 | 1.00 | none | nand2_1 x8, o21ai_0 x4 |
| `tmr4` | map_a | 32 | 14695.9 | 792 | 32 | 14695.9 | 792 | 1.00 | none | maj3_1 x4 |
| `tmr4` | deep_nf_a | 32 | 14695.9 | 792 | 32 | 40.5 | 652 | 1.00 | ils_hd__maj3_1 x4 |  |
| `voter5` | nf | 49 | 36891.1 | 1710 | 25 | 17.0 | 1894 | 0.51 | ils_hd__maj5_1 |  |
| `voter5` | map | 73 | 48413.0 | 1196 | 73 | 31313.6 | 1190 | 1.00 | ils_hd__inv_1 x4 | a21oi_1 x2, a22oi_1, nand2_1 x5, nand3_1 x3, nand4_1, nor2_1, nor3b_1, o21bai_1 |
| `voter5` | map_a | 45 | 29779.9 | 1741 | 25 | 17.0 | 1894 | 0.56 | ils_hd__maj5_1 |  |
| `voter5` | deep_nf_a | 22 | 11222.2 | 1198 | 21 | 4729.4 | 978 | 0.95 | ils_hd__inv_1, ils_hd__maji3_1 | a22oi_1, o22ai_1 |
| `wvote5` | nf | 33 | 17724.2 | 1248 | 33 | 14060.4 | 1095 | 1.00 | ils_hd__maj3_1 | a21oi_1 x2, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | map | 57 | 42677.0 | 897 | 54 | 22510.0 | 970 | 0.95 | ils_hd__inv_1 x5 | a21oi_1, a22oi_1, nand2_1 x4, nand3_1, nand3b_1, nor2_1, o21ai_0 |
| `wvote5` | map_a | 37 | 25295.4 | 1277 | 33 | 10408.6 | 2401 | 0.89 | ils_hd__tw22111_1 | or2_2, xnor2_1 x2 |
| `wvote5` | deep_nf_a | 19 | 10218.7 | 462 | 19 | 10218.7 | 462 | 1.00 | none | a21oi_1 x2, nor2_1 x2, o22ai_1 |

Kit-only cells, per design and script: `add4` nf: maj3_1 x4, xnor2_1 x8; map: a21oi_1, clkinv_1 x5, nand2_1 x8, nor2_1 x4, o211ai_1, o21ai_0, o21bai_1, xnor2_1 x2, xor2_1 x4; map_a: a21oi_1 x2, clkinv_1 x3, maj3_1, nand2_1, nor2_1 x2, o21ai_0, xnor2_1, xor2_1 x7; deep_nf_a: maj3_1 x4, xnor2_1 x8. `det2of4` nf: a211oi_1 x2, nor2_1; map: a22oi_1, nand2_1 x2, nor2_1 x2; map_a: a211oi_1 x2, nor2_1; deep_nf_a: a211oi_1 x2, nor2_1. `sort4` nf: a21o_1, and4_1, maj3_1, o21a_1, or3_1, xor3_1; map: a31oi_1, clkinv_1 x5, nand2_1 x4, nand3_1 x3, nand3b_1 x2, nand4_1 x2, nor2_1, o21a_1; map_a: a21oi_1, clkinv_1 x2, nand2_1 x3, nor2_1 x5, nor3_1, xor2_1; deep_nf_a: a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1. `tmr4` nf: maj3_1 x4; map: nand2_1 x8, o21ai_0 x4; map_a: maj3_1 x4; deep_nf_a: maj3_1 x4. `voter5` nf: a21oi_1, and2_0, maj3_1, nand2_1, nor2_1, o22a_1, xor3_1; map: a21oi_1 x2, a22oi_1, clkinv_1 x4, nand2_1 x5, nand3_1 x3, nand4_1, nor2_1, nor3b_1, o21bai_1; map_a: a21oi_1 x2, a2bb2oi_1, and2_2, nand2_1, nand3_1, nor2_1 x4, or2_2; deep_nf_a: a22o_1, maj3_1, o22a_1. `wvote5` nf: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; map: a21oi_1, a22oi_1, clkinv_1 x4, nand2_1 x4, nand3_1, nand3b_1, nor2_1, o21a_1, o21ai_0; map_a: a21oi_1 x3, and2_2, clkinv_1, nor2_1 x3, xnor2_1; deep_nf_a: a21oi_1 x2, nor2_1 x2, o22ai_1.

## Corner ss_n40C_0v60 (kit: ss_n40C_1v28)

| design | script | kit: sites | kit: leakage pW | kit: delay ps | ils: sites | ils: leakage pW | ils: delay ps | area ratio | cells of ours ABC picked | kit cells beside them |
|---|---|---|---|---|---|---|---|---|---|---|
| `add4` | nf | 88 | 0.6 | 13559 | 88 | 0.4 | 1938234752 | 1.00 | ils_hd__maj3_1 x4 | xnor2_1 x8 |
| `add4` | map | 110 | 1.4 | 4693 | 102 | 1.4 | 8868 | 0.93 | none | a21oi_1 x2, and2_1 x3, nand2_1 x3, nor2_1 x3, o21ai_0, o21bai_1, or2_1, xnor2_1 x2, xnor3_1, xor2_1 x2 |
| `add4` | map_a | 88 | 0.5 | 13558 | 99 | 1.2 | 215480512 | 1.12 | ils_hd__inv_1 x2 | a21boi_0, nand2_1 x4, nor2_1, o21a_1 x2, o21ai_0, xnor2_1 x2, xor2_1 x6 |
| `add4` | deep_nf_a | 88 | 0.6 | 13559 | 88 | 0.4 | 1938234752 | 1.00 | ils_hd__maj3_1 x4 | xnor2_1 x8 |
| `det2of4` | nf | 15 | 0.1 | 2196 | 15 | 0.0 | 1363369728 | 1.00 | ils_hd__th2of4_1 |  |
| `det2of4` | map | 18 | 0.4 | 1499 | 16 | 0.1 | 2169 | 0.89 | none | a211oi_1, a21oi_1, nand2_1, nor2_1 |
| `det2of4` | map_a | 15 | 0.1 | 2196 | 15 | 0.1 | 2196 | 1.00 | none | a211oi_1 x2, nor2_1 |
| `det2of4` | deep_nf_a | 15 | 0.1 | 2196 | 15 | 0.0 | 1363369728 | 1.00 | ils_hd__th2of4_1 |  |
| `sort4` | nf | 51 | 1.0 | 7096 | 42 | 0.1 | 1363369728 | 0.82 | ils_hd__th2of4_1, ils_hd__th3of4_1 | and4_1, or4_1 |
| `sort4` | map | 66 | 0.3 | 2749 | 75 | 0.6 | 7593 | 1.14 | none | a211o_2, a2bb2oi_1, and2_1, and3_2, and3b_2, nand2_1, nand3b_1, nor2_1, or4_2, xor3_4 |
| `sort4` | map_a | 44 | 0.3 | 4513 | 48 | 0.2 | 153923392 | 1.09 | ils_hd__inv_1 x2 | and2_1, nand2_1 x3, nor2_1 x8, nor3_1 |
| `sort4` | deep_nf_a | 29 | 0.8 | 1747 | 29 | 0.8 | 1747 | 1.00 | none | a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1 |
| `tmr4` | nf | 32 | 0.2 | 3390 | 32 | 0.0 | 499125120 | 1.00 | ils_hd__maj3_1 x4 |  |
| `tmr4` | map | 40 | 0.3 | 1413 | 40 | 0.3 | 1413 | 1.00 | none | nand2_1 x8, o21ai_0 x4 |
| `tmr4` | map_a | 32 | 0.2 | 3390 | 40 | 0.3 | 1413 | 1.25 | none | nand2_1 x8, o21ai_0 x4 |
| `tmr4` | deep_nf_a | 32 | 0.2 | 3390 | 32 | 0.0 | 499125120 | 1.00 | ils_hd__maj3_1 x4 |  |
| `voter5` | nf | 49 | 0.9 | 6252 | 52 | 0.4 | 909177472 | 1.06 | ils_hd__maj3_1, ils_hd__tw211_1 | nand2_1, nand3_1, o21a_1 x2, xor3_1 |
| `voter5` | map | 61 | 0.3 | 3075 | 76 | 0.7 | 6506 | 1.25 | none | a21oi_1, a2bb2oi_1, and2_1, nand2_1, nor2_1 x2, nor3b_1, or2_1, xnor3_1, xor3_4 |
| `voter5` | map_a | 48 | 0.8 | 4741 | 48 | 0.5 | 204287424 | 1.00 | ils_hd__inv_1 x2 | a21oi_1, and2_1 x2, nor2_1 x5, nor3_1, o32a_2 |
| `voter5` | deep_nf_a | 22 | 0.7 | 4909 | 22 | 0.7 | 499126656 | 1.00 | ils_hd__maj3_1 | a22o_1, o22a_1 |
| `wvote5` | nf | 33 | 0.2 | 4787 | 33 | 0.1 | 555544896 | 1.00 | ils_hd__maj3_1 | a21oi_1 x2, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | map | 59 | 0.3 | 2106 | 59 | 1.5 | 5657 | 1.00 | none | a211oi_1, a21bo_2, and2_1, nand2_1 x2, nor2_1, o21ai_0, or2_1, xor3_4 |
| `wvote5` | map_a | 33 | 0.2 | 4745 | 34 | 0.2 | 3719 | 1.03 | none | a21oi_1 x2, nand2_1 x3, nor2_1, xnor2_1, xor2_1 |
| `wvote5` | deep_nf_a | 19 | 0.4 | 1631 | 19 | 0.4 | 1631 | 1.00 | none | a21oi_1 x2, nor2_1 x2, o22ai_1 |

Kit-only cells, per design and script: `add4` nf: maj3_1 x4, xnor2_1 x8; map: a21o_2, clkinv_1 x4, nand2_1 x13, nand3_1 x2, nor2_1 x4, o21ai_0, xnor2_1, xor2_1 x3; map_a: maj3_1 x4, xor2_1 x8; deep_nf_a: maj3_1 x4, xnor2_1 x8. `det2of4` nf: a211oi_1 x2, nor2_1; map: a22oi_1, nand2_1 x2, nor2_1 x2; map_a: a211oi_1 x2, nor2_1; deep_nf_a: a211oi_1 x2, nor2_1. `sort4` nf: a21o_1, and4_1, maj3_1, o21a_1, or3_1, xor3_1; map: a32oi_1, clkinv_1 x5, nand2_1 x6, nand3_1 x4, nand4_1 x2; map_a: clkinv_1, nand2_1 x4, nor2_1 x3, o21a_1, xnor2_1 x2; deep_nf_a: a22oi_1, nand2_1 x3, nor2_1 x3, o22ai_1. `tmr4` nf: maj3_1 x4; map: nand2_1 x8, o21ai_0 x4; map_a: maj3_1 x4; deep_nf_a: maj3_1 x4. `voter5` nf: a21oi_1, and2_0, maj3_1, nand2_1, nor2_1, o22a_1, xor3_1; map: a21oi_1, a31oi_1, clkinv_1 x5, nand2_1 x8, nand3_1 x2, nand4_1; map_a: a21oi_1, a22oi_1, clkinv_1 x3, nand2_1, nor2_1 x3, o211ai_1, o21ai_0, xor2_1; deep_nf_a: a22o_1, maj3_1, o22a_1. `wvote5` nf: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; map: clkinv_1 x5, nand2_1 x8, nand3_1 x5; map_a: a21oi_1 x2, maj3_1, nor2_1, xnor2_1, xor2_1; deep_nf_a: a21oi_1 x2, nor2_1 x2, o22ai_1.

## ils_hd cells: how often ABC picked each

Instances over every design and script (ils mappings only). Nearest kit cell: the manifest's (`cells/cells.tcl`); same function: its tt Liberty function equals ours (pins mapped as `scripts/sim/kitmap.tcl`); where none does, the smallest kit network of the function (`reports/kitnet.tsv`, specification S1.2). Areas and leakage from `ils_hd__tt_025C_1v80.lib` and `sky130_fd_sc_hd__tt_025C_1v80.lib`.

| cell | outputs | sites | leakage pW | nearest kit cell | same function | kit sites | kit leakage pW | picked at tt_025C_1v80 | picked at tt_025C_0v60 | picked at ff_n40C_1v95 | picked at ss_100C_1v60 | picked at ss_n40C_0v60 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `ils_hd__buf_1` | 1 | 3 | 2.76 | buf_1 | yes | 3 | 1.18 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__buf_2` | 1 | 5 | 4.26 | buf_2 | yes | 4 | 3.93 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__buf_4` | 1 | 6 | 7.29 | buf_4 | yes | 6 | 4.80 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__buflp_1` | 1 | 4 | 0.12 | buf_1 | yes | 3 | 1.18 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__fa_1` | 2 | 32 | 17.05 | fa_1 | yes | 16 | 7.30 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__fa_2` | 2 | 28 | 9.79 | fa_2 | yes | 18 | 6.48 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__falp_1` | 2 | 33 | 0.55 | fa_1 | yes | 16 | 7.30 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__ha_1` | 2 | 10 | 8.73 | ha_1 | yes | 10 | 7.81 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__halp_1` | 2 | 11 | 0.39 | ha_1 | yes | 10 | 7.81 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__inv_1` | 1 | 3 | 1.46 | inv_1 | yes | 3 | 5.33 | 21 | 3 | 25 | 23 | 6 |
| `ils_hd__inv_2` | 1 | 3 | 2.92 | inv_2 | yes | 3 | 4.25 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__inv_4` | 1 | 5 | 5.84 | inv_4 | yes | 5 | 4.46 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__invlp_1` | 1 | 3 | 0.06 | inv_1 | yes | 3 | 5.33 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__maj3_1` | 1 | 8 | 6.12 | maj3_1 | yes | 8 | 2.09 | 9 | 9 | 9 | 9 | 19 |
| `ils_hd__maj3_2` | 1 | 10 | 5.96 | maj3_2 | yes | 9 | 3.18 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__maj3_4` | 1 | 12 | 9.08 | maj3_4 | yes | 11 | 3.77 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__maj3lp_1` | 1 | 10 | 0.60 | maj3_1 | yes | 8 | 2.09 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__maj5_1` | 1 | 25 | 7.25 | network a222oi_1 + nor2_1 + nor2_1 + o22a_1 | no | 21 | - | 2 | 2 | 2 | 2 | 0 |
| `ils_hd__maj5lp_1` | 1 | 26 | 0.25 | network a222oi_1 + nor2_1 + nor2_1 + o22a_1 | no | 21 | - | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__maji3_1` | 1 | 7 | 4.67 | maj3_1 | yes | 8 | 2.09 | 5 | 5 | 6 | 6 | 0 |
| `ils_hd__maji3_2` | 1 | 12 | 8.04 | maj3_2 | yes | 9 | 3.18 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__maji3lp_1` | 1 | 8 | 0.70 | maj3_1 | yes | 8 | 2.09 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__schmittbuf_1` | 1 | 9 | 5.70 | buf_1 | yes | 3 | 1.18 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__schmittinv_1` | 1 | 9 | 5.09 | inv_1 | yes | 3 | 5.33 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__th2of4_1` | 1 | 15 | 4.67 | network a211oi_1 + a211oi_1 + nor2_1 | no | 15 | - | 3 | 3 | 3 | 3 | 3 |
| `ils_hd__th2of4lp_1` | 1 | 17 | 0.74 | network a211oi_1 + a211oi_1 + nor2_1 | no | 15 | - | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__th3of4_1` | 1 | 14 | 6.09 | network nand2_1 + o211ai_1 + o211ai_1 | no | 15 | - | 1 | 1 | 1 | 1 | 1 |
| `ils_hd__th3of4lp_1` | 1 | 18 | 0.21 | network nand2_1 + o211ai_1 + o211ai_1 | no | 15 | - | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__tiehi_1` | 1 | 3 | 0.00 | conb_1 | yes | 3 | 3.24 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__tielo_1` | 1 | 3 | 0.00 | conb_1 | yes | 3 | 3.24 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__tw2111_1` | 1 | 9 | 4.59 | network a31oi_1 + nor2_1 + nor3_1 | no | 12 | - | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__tw2111lp_1` | 1 | 12 | 0.07 | network a31oi_1 + nor2_1 + nor3_1 | no | 12 | - | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__tw211_1` | 1 | 6 | 3.24 | a21o_1 | yes | 6 | 5.90 | 0 | 0 | 0 | 0 | 1 |
| `ils_hd__tw211_2` | 1 | 7 | 3.78 | a21o_2 | yes | 7 | 5.10 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__tw211lp_1` | 1 | 8 | 0.11 | a21o_1 | yes | 6 | 5.90 | 0 | 0 | 0 | 0 | 0 |
| `ils_hd__tw22111_1` | 1 | 14 | 6.19 | network a21oi_1 + nand2_1 + o21ai_0 + o22ai_1 | no | 16 | - | 1 | 1 | 1 | 2 | 0 |
| `ils_hd__tw22111lp_1` | 1 | 18 | 0.64 | network a21oi_1 + nand2_1 + o21ai_0 + o22ai_1 | no | 16 | - | 0 | 0 | 0 | 0 | 0 |

## Equivalence

One Icarus run (86.1 s): per design a testbench (`build/synthesis/sim/tb_*.v`) drives every input state into the RTL and every mapping (kit cells: the kit's functional models, `-DFUNCTIONAL -DUNIT_DELAY=#1`; ours: `lib/ils_hd.v`) and counts the states where an output differs, x included. 240 of 240 mappings equal their RTL in all 188160 input states simulated. That the simulation sees a wrong cell is shown by its control, run beside this by `make test` on a copy: `tests/synthesis_control.tcl` (a mapping with one of our cells' outputs inverted must differ from its RTL).

## Why ABC picks what it picks

- **Ties.** inv_1 (3 sites, as the kit's inv_1; by deep_nf_a, map, map_a); maj3_1 (8 sites, as the kit's maj3_1; by deep_nf_a, nf); tw211_1 (6 sites, as the kit's a21o_1; by nf): each has the area of the kit cell of its function, so an area-driven pick between the two saves nothing; which one ABC takes is how it breaks the tie (or a few ps of Liberty delay).
- **Cells with no kit cell of the same area and function.** maj5_1 (25 sites; no kit cell of its function; by map_a, nf); maji3_1 (7 sites; the kit's maj3_1 has 8; by deep_nf_a, map_a, nf); th2of4_1 (15 sites; no kit cell of its function; by deep_nf_a, nf); th3of4_1 (14 sites; no kit cell of its function; by nf); tw22111_1 (14 sites; no kit cell of its function; by map_a, nf). ABC takes a 4- or 5-input threshold cell only where one cut of its mapper holds the whole function: `nf` and `deep_nf_a` (cut-based Boolean matching, cuts of up to 6 inputs) and `map`/`map_a` (supergates of up to 5 inputs) can; how often they do depends on the structure `synth` hands over (an adder tree for the voter, a comparison for the detector). With the same script, the mapping with ils_hd was smaller than kit-only in 33 cases and larger in 15 (add4 nf at tt_025C_1v80 (94 sites, kit 88); add4 nf at tt_025C_0v60 (94 sites, kit 88); add4 map at tt_025C_0v60 (115 sites, kit 110); sort4 map_a at tt_025C_0v60 (45 sites, kit 44); wvote5 map at tt_025C_0v60 (71 sites, kit 59); add4 nf at ff_n40C_1v95 (94 sites, kit 88); add4 map at ff_n40C_1v95 (147 sites, kit 143); add4 nf at ss_100C_1v60 (94 sites, kit 88); add4 map_a at ss_n40C_0v60 (99 sites, kit 88); sort4 map at ss_n40C_0v60 (75 sites, kit 66); sort4 map_a at ss_n40C_0v60 (48 sites, kit 44); tmr4 map_a at ss_n40C_0v60 (40 sites, kit 32); voter5 nf at ss_n40C_0v60 (52 sites, kit 49); voter5 map at ss_n40C_0v60 (76 sites, kit 61); wvote5 map_a at ss_n40C_0v60 (34 sites, kit 33)): ABC's area recovery is a heuristic, and more cells to choose from can lead it to a larger cover. Over the scripts, the smallest kit-only mapping is within a few sites of the smallest with ils_hd (summary above): where ABC first restructures the logic (`deep_nf_a`), small kit networks come close to or beat a single threshold cell (reports/kitnet.md: the smallest kit network of maj5 is 21 sites, our maj5_1 23).
- **Speed.** In the 76 mappings holding an ils_hd cell, ABC's delay was lower than the kit-only mapping's with the same script in 20, higher in 55 and equal in 1. Our threshold cells are one complex stage and an inverter with tall series stacks: slower in the Liberty than a shallow network of small kit cells, faster than a deep one. Against the kit-only mapping of the same script at tt_025C_1v80: add4 nf with tw22111_1 1628 ps against 1545 ps kit-only; det2of4 nf with th2of4_1 759 ps against 293 ps kit-only; det2of4 deep_nf_a with th2of4_1 759 ps against 293 ps kit-only; sort4 nf with th2of4_1 and th3of4_1 773 ps against 783 ps kit-only; voter5 nf with maj5_1 1072 ps against 859 ps kit-only; voter5 map_a with maj5_1 1072 ps against 782 ps kit-only. The delay-oriented `map` took a threshold cell in 0 of its 30 mappings; elsewhere it takes our inv_1 where its Liberty delay is a little below clkinv_1's.
- **Multi-output cells.** The libraries hold 15 combinational multi-output cells (ils_hd__fa_1, ils_hd__fa_2, ils_hd__falp_1, ils_hd__ha_1, ils_hd__halp_1, sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__fa_2, sky130_fd_sc_hd__fa_4, sky130_fd_sc_hd__fah_1, sky130_fd_sc_hd__fahcin_1, sky130_fd_sc_hd__fahcon_1, sky130_fd_sc_hd__ha_1, sky130_fd_sc_hd__ha_2, sky130_fd_sc_hd__ha_4), which ABC reads ("Detected 14 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").") but its mappers cover one output per gate: in the probe, a full adder mapped at tt_025C_1v80 (Yosys's default script) with every cell but nand2, the inverters, the buffers and the multi-output cells dont_use (`*xor* *xnor* *maj* *th* *tw* *__a2* *__a3* *__a4* *__o2* *__o3* *__o4* *__and* *__or* *__nor* *mux* *nand3* *nand4* *nand2b* *lpflow*`), ABC built it from ils_hd__inv_1 x5, nand2_1 x7 (36 sites) and took no fa or ha, where the kit's fa_1 alone (16 sites) gives both outputs. Using fa_1 or ha_1 takes an explicit techmap (Yosys `extract_fa`, then a map of `$fa` to a cell), which would be choosing for ABC, so it is not done here.
- **Never picked:** buf_1, buf_2, buf_4, buflp_1, fa_1, fa_2, falp_1, ha_1, halp_1, inv_2, inv_4, invlp_1, maj3_2, maj3_4, maj3lp_1, maj5lp_1, maji3_2, maji3lp_1, schmittbuf_1, schmittinv_1, th2of4lp_1, th3of4lp_1, tiehi_1, tielo_1, tw2111_1, tw2111lp_1, tw211_2, tw211lp_1, tw22111lp_1. The lp variants and the x2/x4 drives are larger (and the lp slower) than the x1 cell of the same function; these scripts neither size nor buffer; the tie cells are for constants, which these designs do not need; fa_1 and ha_1 are multi-output (above).
- **Leakage** is summed from each Liberty, ours characterised by ngspice from our extracted layouts, the kit's from its own characterisation; they are not like for like. For the kit's maj3_1, tt_025C_1v80: Liberty 2.09 pW, ngspice 6.23 pW; ss_100C_1v60: Liberty 3673.97 pW, ngspice 4.24 pW on the kit's own netlist (reports/leakage.csv, mean over states): at ss 100 C the kit's Liberty leakage is orders of magnitude above what the same models give, so every ss leakage ratio here says more about the two Liberty files than about the cells. reports/leakage.csv compares them like for like.
- **Nothing forced, nothing forbidden.** No ils_hd cell is dont_use but those with a bias pin (their Liberty says so), none is instantiated by hand; ABC's choice is its own.

## Time

5 Yosys runs, at most 2 at once: tt_025C_1v80 53.8 s, tt_025C_0v60 58.0 s, ff_n40C_1v95 8.5 s, ss_100C_1v60 8.5 s, ss_n40C_0v60 8.4 s; the Yosys runs 70.7 s from the start; Liberty and log reading 2.2 s; Icarus 86.1 s; the whole script 159.9 s.
