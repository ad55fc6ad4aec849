# Originality of the ils_hd layouts

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `checks/originality.py` (KLayout batch). Each ils_hd cell
(`build/gds/CELL.gds`) is compared with every `sky130_fd_sc_hd` cell
of the same width and height in the kit's GDS: boundaries (prBoundary
235/4) aligned, our cell in R0, MX, MY and R180, XOR of diffusion
(65/20), poly (66/20), li1 (67/20) and met1 (68/20). A pair with XOR
area 0 on all four layers would fail the check. The closest kit cell is
the one with the least summed XOR area (best orientation) among the kit
cells that have poly (fill and tap cells are compared but not listed).

| cell | sites | kit cells of that width | closest kit cell | orient | XOR diff um2 | XOR poly um2 | XOR li1 um2 | XOR met1 um2 | XOR total um2 |
|---|---:|---:|---|---|---:|---:|---:|---:|---:|
| ils_hd__inv_1 | 3 | 12 | inv_1 | R0 | 0.544 | 0.761 | 1.047 | 0.000 | 2.353 |
| ils_hd__inv_2 | 3 | 12 | inv_2 | R0 | 0.033 | 0.143 | 1.040 | 0.000 | 1.215 |
| ils_hd__buf_1 | 3 | 12 | clkbuf_1 | MY | 0.000 | 0.059 | 0.666 | 0.000 | 0.726 |
| ils_hd__maj3_1 | 8 | 42 | and4b_1 | R0 | 0.308 | 2.421 | 3.453 | 0.000 | 6.182 |
| ils_hd__maji3_1 | 7 | 46 | clkinv_4 | MX | 2.041 | 0.725 | 3.000 | 0.000 | 5.766 |
| ils_hd__tw211_1 | 6 | 26 | and2b_1 | R0 | 0.354 | 1.192 | 2.588 | 0.000 | 4.135 |
| ils_hd__maj3lp_1 | 10 | 20 | and4bb_1 | R180 | 2.241 | 3.343 | 5.557 | 0.000 | 11.141 |
| ils_hd__maji3lp_1 | 8 | 42 | a221o_1 | MY | 1.649 | 1.786 | 3.679 | 1.083 | 8.197 |
| ils_hd__tw211lp_1 | 8 | 42 | o211a_1 | R0 | 1.465 | 2.300 | 3.719 | 0.671 | 8.155 |
| ils_hd__fa_1 | 32 | 1 | sedfxtp_4 | MY | 7.506 | 14.355 | 16.970 | 6.764 | 45.595 |
| ils_hd__ha_1 | 10 | 20 | ha_1 | MY | 1.613 | 3.045 | 4.747 | 1.807 | 11.211 |
| ils_hd__tiehi_1 | 3 | 12 | clkinv_1 | MY | 0.670 | 0.542 | 1.554 | 0.000 | 2.766 |
| ils_hd__tielo_1 | 3 | 12 | clkinv_1 | R180 | 0.670 | 0.522 | 1.552 | 0.000 | 2.743 |
| ils_hd__th2of4_1 | 15 | 9 | dlclkp_2 | MX | 3.406 | 5.615 | 7.168 | 3.137 | 19.326 |
| ils_hd__th3of4_1 | 14 | 12 | dlclkp_1 | R180 | 3.222 | 5.006 | 6.201 | 3.533 | 17.962 |
| ils_hd__maj5_1 | 25 | 2 | sdfrtp_1 | R0 | 4.367 | 10.044 | 12.841 | 6.117 | 33.370 |
| ils_hd__th2of4lp_1 | 17 | 17 | a2111o_4 | MY | 2.747 | 6.621 | 8.765 | 3.932 | 22.066 |
| ils_hd__th3of4lp_1 | 18 | 10 | xnor3_1 | MY | 4.268 | 5.957 | 9.548 | 3.942 | 23.714 |
| ils_hd__maj5lp_1 | 26 | 6 | dfbbn_1 | R0 | 6.790 | 11.299 | 12.469 | 6.422 | 36.979 |
| ils_hd__inv_4 | 5 | 21 | inv_4 | MY | 0.066 | 0.283 | 2.138 | 0.000 | 2.487 |
| ils_hd__buf_2 | 5 | 21 | nand2b_1 | R0 | 0.687 | 0.780 | 2.081 | 0.681 | 4.229 |
| ils_hd__buf_4 | 6 | 26 | clkbuf_4 | R0 | 0.671 | 0.517 | 2.211 | 0.426 | 3.825 |
| ils_hd__maj3_2 | 10 | 20 | a211oi_2 | R0 | 2.025 | 2.300 | 4.639 | 1.304 | 10.269 |
| ils_hd__maj3_4 | 12 | 21 | o2bb2ai_2 | R0 | 0.654 | 2.114 | 5.713 | 0.000 | 8.481 |
| ils_hd__maji3_2 | 12 | 21 | a311oi_2 | R0 | 2.181 | 3.148 | 5.677 | 0.000 | 11.007 |
| ils_hd__tw211_2 | 7 | 46 | a221oi_1 | R0 | 0.370 | 0.635 | 2.967 | 0.000 | 3.973 |
| ils_hd__tw22111_1 | 14 | 12 | dlrtp_2 | R0 | 2.875 | 6.720 | 6.668 | 2.309 | 18.572 |
| ils_hd__tw2111_1 | 9 | 35 | or3b_4 | R0 | 2.456 | 1.392 | 4.301 | 1.578 | 9.728 |
| ils_hd__invlp_1 | 3 | 12 | inv_1 | R0 | 0.623 | 0.827 | 1.095 | 0.000 | 2.544 |
| ils_hd__buflp_1 | 4 | 15 | clkbuf_2 | R0 | 0.454 | 0.827 | 1.726 | 0.000 | 3.007 |
| ils_hd__halp_1 | 11 | 12 | mux2i_2 | MY | 2.614 | 4.240 | 4.751 | 1.535 | 13.140 |
| ils_hd__falp_1 | 33 | 2 | sedfxbp_2 | R0 | 8.751 | 16.439 | 17.068 | 7.211 | 49.468 |
| ils_hd__tw2111lp_1 | 12 | 21 | o2bb2ai_2 | R0 | 1.326 | 4.175 | 5.898 | 1.658 | 13.057 |
| ils_hd__tw22111lp_1 | 18 | 10 | mux2i_4 | MY | 4.311 | 6.756 | 8.875 | 2.964 | 22.906 |
| ils_hd__fa_2 | 28 | 4 | dfbbn_2 | R0 | 6.251 | 11.793 | 14.630 | 5.325 | 37.999 |
| ils_hd__schmittinv_1 | 9 | 35 | o2111a_1 | MY | 1.855 | 1.737 | 4.494 | 1.060 | 9.146 |
| ils_hd__schmittbuf_1 | 9 | 35 | mux2_1 | R0 | 2.357 | 2.962 | 4.233 | 1.177 | 10.729 |
| ils_hd__csth3_1 | 11 | 12 | lpflow_inputisolatch_1 | MX | 2.983 | 4.575 | 5.230 | 0.565 | 13.353 |

Equal pairs: 0. Pairs compared: 736. Control (kit inv_1 mirrored in Y found equal to itself): ok.
