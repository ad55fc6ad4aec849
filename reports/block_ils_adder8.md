# Block: ils_adder8 (ORFS, sky130hd + ils_hd)

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `checks/block_check.sh BUILD report ils_adder8` from the last
`make block` (`checks/block_flow.sh`, then `checks/block_check.sh BUILD all ils_adder8`).

Design: `flow/ils_adder8/`: an 8-bit ripple-carry adder with carry-in
whose carry chain is hand-written from ils_hd cells (instances.txt): bit 0
from a half adder (ha_1: generate and XOR propagate) and tw211_1, g6 and p6
from two maj3_1 with their third input tied by tielo_1 and tiehi_1 (AND
and OR); sum bits are synthesised from kit cells.  The testbench (`tb.v`) applies
every a, b and cin (2^17 vectors), 11111111 + 00000001 first.

Notes:

- Every ils_hd instance is dont_touch in the database from floorplan on
  (flow/common/ils_touch.tcl), except for the PDN stage: global_connect
  skips dont_touch instances (ODB-0383), which left their VPWR/VGND/VPB/VNB
  unconnected in the database (`_noconnect_` in write_verilog
  -include_pwr_gnd, LVS failing on the power nets).
- ILS_PAD_SITES (config.mk, 0 today) would keep empty sites each side of
  our cells; it worked around an npc.2 fault at the cells' left edge (npc
  0.075 um inside the boundary against a kit cell's npc at the boundary),
  since fixed in the generator, which runs edge npc to the boundary.
- Stage times are the sum of the steps' own "Elapsed time"; the wall time
  also holds ORFS's make overhead (each step re-reads its variables).

## Flow (wall time per stage)

```
[block] ORFS sky130hd ils_adder8, WORK_HOME=/work/ci9/build/block/ils_adder8/orfs, NUM_CORES=1
        LEF /work/ci9/lib/ils_hd.lef
        LIB /work/ci9/lib/ils_hd__tt_025C_1v80.lib
  synth        2.4 s   1_1_yosys_canonicalize 1_2_yosys 1_synth 
  floorplan    2.4 s   2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 
  place        3.1 s   3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp 
  cts          2.7 s   4_1_cts 
  route        9.1 s   5_1_grt 5_2_route 5_3_fillcell 
  finish       4.2 s   6_1_fill 6_1_merge 6_report 
  ils: dont_touch 0 on 17 ils_hd instances: u_c1 u_c2 u_c3 u_c4 u_c5 u_c6 u_c7 u_c8 u_co u_g6 u_h0 u_hi u_lo u_na2 u_nb2 u_nc5 u_p6
  ils: dont_touch 0 on u_nc5 for repair_design
  ils: dont_touch 1 on 17 ils_hd instances: u_c1 u_c2 u_c3 u_c4 u_c5 u_c6 u_c7 u_c8 u_co u_g6 u_h0 u_hi u_lo u_na2 u_nb2 u_nc5 u_p6
block flow: 42 s wall to 6_final.gds (NUM_CORES=1)
```

## Sign-off of 6_final.gds

- **netlist**: netlist ils_adder8: 543 instances with power pins, 0 unconnected
- **drc**: Magic drc(full) DRC ils_adder8: 0 errors
- **klayout**: KLayout DRC ils_adder8: 0 items (kit deck sky130A_mr.drc, feol beol offgrid)
- **lvs**: LVS ils_adder8: Circuits match uniquely, 0 property errors; 12 ils_hd cells equivalent to their schematic netlists (Circuit 1 contains 27 devices)
- **lvs_cdl**: LVS ils_adder8: Circuits match uniquely, 0 property errors; 12 ils_hd cells equivalent to lib/ils_hd.cdl as written (in the kit's CDL + ours, the design's CDL_FILE; lib/netgen_ils_hd.tcl) (Circuit 1 contains 27 devices)
- **sta**: STA ils_adder8: worst path b[0] -> cout arrival 5.588 ns, slack 2.412 ns (tt_025C_1v80: ils_hd__tt_025C_1v80.lib + sky130_fd_sc_hd__tt_025C_1v80.lib; routed SPEF, sky130hd's one RC corner)
- **sim**: SIM ils_adder8: 131078 vectors, 0 errors (routed netlist, lib/ils_hd.v + kit models; vectors: flow/ils_adder8/tb.v)
- **instances**: instances ils_adder8: 17 of 17 hand-written ils_hd instances in the routed netlist, 17 as written (12 cell types written), none added

## Worst path (OpenSTA, the block's corner)

```
Startpoint: b[0] (input port clocked by vclk)
Endpoint: cout (output port clocked by vclk)
Path Group: vclk
Path Type: max

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    0.000    0.000   clock vclk (rise edge)
                            0.000    0.000   clock network delay (ideal)
                            2.000    2.000 ^ input external delay
     1    0.006    0.000    0.000    2.000 ^ b[0] (in)
                   0.000    0.000    2.000 ^ u_h0/B (ils_hd__ha_1)
     2    0.007    0.075    0.287    2.287 v u_h0/SUM (ils_hd__ha_1)
                   0.075    0.000    2.287 v u_c1/B (ils_hd__tw211_1)
     2    0.010    0.082    0.294    2.581 v u_c1/X (ils_hd__tw211_1)
                   0.082    0.000    2.582 v u_c2/C (ils_hd__maji3_1)
     2    0.009    0.654    0.554    3.135 ^ u_c2/Y (ils_hd__maji3_1)
                   0.654    0.000    3.136 ^ u_c3/C (ils_hd__maji3_1)
     2    0.011    0.270    0.340    3.475 v u_c3/Y (ils_hd__maji3_1)
                   0.270    0.000    3.476 v u_c4/C (ils_hd__maj3lp_1)
     2    0.012    0.169    0.550    4.025 v u_c4/X (ils_hd__maj3lp_1)
                   0.169    0.000    4.026 v u_c5/C (ils_hd__maji3lp_1)
     1    0.008    0.345    0.324    4.350 ^ u_c5/Y (ils_hd__maji3lp_1)
                   0.345    0.000    4.350 ^ u_nc5/A (ils_hd__inv_1)
     2    0.010    0.106    0.131    4.481 v u_nc5/Y (ils_hd__inv_1)
                   0.106    0.000    4.481 v u_c6/C (ils_hd__maj3_1)
     2    0.009    0.105    0.386    4.868 v u_c6/X (ils_hd__maj3_1)
                   0.105    0.000    4.868 v u_c7/C (ils_hd__tw211_1)
     2    0.008    0.074    0.330    5.198 v u_c7/X (ils_hd__tw211_1)
                   0.074    0.000    5.198 v u_c8/C (ils_hd__tw211lp_1)
     1    0.003    0.052    0.277    5.475 v u_c8/X (ils_hd__tw211lp_1)
                   0.052    0.000    5.475 v u_co/A (ils_hd__buf_1)
     1    0.007    0.047    0.112    5.588 v u_co/X (ils_hd__buf_1)
                   0.047    0.000    5.588 v cout (out)
                                     5.588   data arrival time

                   0.000   10.000   10.000   clock vclk (rise edge)
                            0.000   10.000   clock network delay (ideal)
                            0.000   10.000   clock reconvergence pessimism
                           -2.000    8.000   output external delay
                                     8.000   data required time
---------------------------------------------------------------------------------
                                     8.000   data required time
                                    -5.588   data arrival time
---------------------------------------------------------------------------------
                                     2.412   slack (MET)
```

## Cells

```
       27  317.805 cells
        1    3.754   ils_hd__buf_1
        1   12.512   ils_hd__ha_1
        2    7.507   ils_hd__inv_1
        1    3.754   ils_hd__inv_2
        3   30.029   ils_hd__maj3_1
        1   12.512   ils_hd__maj3lp_1
        2   17.517   ils_hd__maji3_1
        1    10.01   ils_hd__maji3lp_1
        1    3.754   ils_hd__tiehi_1
        1    3.754   ils_hd__tielo_1
        2   15.014   ils_hd__tw211_1
        1    10.01   ils_hd__tw211lp_1
        1    7.507   sky130_fd_sc_hd__and2_2
        1    6.256   sky130_fd_sc_hd__or2_1
        1   22.522   sky130_fd_sc_hd__xnor3_1
        1    8.758   sky130_fd_sc_hd__xor2_1
        6  142.637   sky130_fd_sc_hd__xor3_1
   Chip area for module '\ils_adder8': 317.804800
```
