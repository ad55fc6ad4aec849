# Originality of the ils_hd layouts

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
| ils_hd__maj3lp_1 | 15 | 9 | dlclkp_2 | R0 | 2.983 | 7.291 | 7.604 | 0.801 | 18.679 |
| ils_hd__maji3lp_1 | 13 | 21 | clkinv_8 | R0 | 3.871 | 5.920 | 5.963 | 0.000 | 15.755 |
| ils_hd__tw211lp_1 | 10 | 20 | and4bb_2 | MY | 1.279 | 4.939 | 5.130 | 0.000 | 11.348 |
| ils_hd__ha_1 | 12 | 21 | dlxtp_1 | R180 | 2.908 | 2.327 | 4.781 | 2.034 | 12.048 |
| ils_hd__tiehi_1 | 3 | 12 | clkinv_1 | MY | 0.670 | 0.542 | 1.554 | 0.000 | 2.766 |
| ils_hd__tielo_1 | 3 | 12 | clkinv_1 | R180 | 0.670 | 0.522 | 1.552 | 0.000 | 2.743 |

Equal pairs: 0. Pairs compared: 245. Control (kit inv_1 mirrored in Y found equal to itself): ok.
