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
| ils_hd__inv_1 | 3 | 12 | inv_2 | R0 | 0.710 | 0.496 | 1.264 | 0.000 | 2.469 |
| ils_hd__inv_2 | 3 | 12 | inv_2 | R0 | 0.033 | 0.052 | 0.941 | 0.000 | 1.026 |
| ils_hd__buf_1 | 3 | 12 | clkbuf_1 | MY | 0.000 | 0.059 | 0.388 | 0.000 | 0.447 |
| ils_hd__maj3_1 | 8 | 42 | and4b_1 | R0 | 0.308 | 2.421 | 3.466 | 0.000 | 6.195 |
| ils_hd__maji3_1 | 7 | 46 | lpflow_isobufsrc_2 | MX | 2.138 | 1.219 | 2.793 | 0.000 | 6.150 |
| ils_hd__tw211_1 | 6 | 26 | a21o_1 | R0 | 1.440 | 0.234 | 2.267 | 0.000 | 3.941 |
| ils_hd__maj3lp_1 | 15 | 9 | dlxbn_1 | MY | 2.716 | 7.144 | 7.231 | 0.713 | 17.805 |
| ils_hd__maji3lp_1 | 13 | 21 | dlxtn_2 | R180 | 2.530 | 6.106 | 6.199 | 0.712 | 15.547 |
| ils_hd__tw211lp_1 | 10 | 20 | and4bb_1 | MY | 1.545 | 4.909 | 4.941 | 0.000 | 11.394 |

Equal pairs: 0. Pairs compared: 200. Control (kit inv_1 mirrored in Y found equal to itself): ok.
