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
| ils_hd__inv_1 | 3 | 12 | clkinv_1 | MY | 0.619 | 0.452 | 1.310 | 0.000 | 2.380 |
| ils_hd__inv_2 | 5 | 21 | nand2b_1 | R0 | 0.479 | 0.925 | 2.646 | 0.000 | 4.049 |
| ils_hd__buf_1 | 5 | 21 | nand2b_1 | R0 | 1.069 | 0.994 | 2.817 | 0.000 | 4.879 |
| ils_hd__maj3_1 | 10 | 20 | ha_1 | R0 | 1.174 | 2.511 | 5.066 | 0.000 | 8.750 |
| ils_hd__maji3_1 | 8 | 42 | and4b_1 | MY | 0.986 | 1.874 | 3.999 | 0.000 | 6.859 |
| ils_hd__tw211_1 | 8 | 42 | a2bb2o_1 | R0 | 1.217 | 2.175 | 3.836 | 0.000 | 7.227 |
| ils_hd__maj3lp_1 | 16 | 17 | dlrtn_4 | MY | 2.598 | 6.776 | 8.384 | 0.708 | 18.466 |
| ils_hd__maji3lp_1 | 14 | 12 | dlclkp_1 | MX | 3.177 | 7.283 | 6.917 | 0.802 | 18.179 |
| ils_hd__tw211lp_1 | 12 | 21 | ha_2 | MY | 2.554 | 5.411 | 5.390 | 0.000 | 13.355 |

Equal pairs: 0. Pairs compared: 208. Control (kit inv_1 mirrored in Y found equal to itself): ok.
