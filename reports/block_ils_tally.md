# Block: ils_tally (ORFS, sky130hd + ils_hd)

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `checks/block_check.sh BUILD report ils_tally` from the last
`make block` (`checks/block_flow.sh`, then `checks/block_check.sh BUILD all ils_tally`).

Design: `flow/ils_tally/`: a tally an always-on domain might keep
(`ils_tally.v`), written as plain RTL with no cell named: a 4-bit sum with
carry in, a bitwise majority of three 4-bit words, at least 3 of five
flags, at least 2 of four, a weighted threshold and an inverted majority.
It is the user's path: its `config.mk` sets the design and includes the
README's ORFS lines as they stand ("Using ils_hd in an ORFS sky130hd
design", copied by `checks/block_flow.sh` into
`build/block/ils_tally/readme.mk`), with the adder map
`lib/ils_hd_adders.v`, and nothing else of ils_hd: no
`flow/common/ils.mk`, no `DONT_USE_CELLS` on the library, no dont_touch,
no instance written by hand.  Yosys and ABC choose among the kit's cells
and ours (those `dont_use` in our Liberty aside: the Schmitt triggers and
the current-summing gate).  The instances check lists what synthesis
picked (`1_2_yosys.v`) and what the resizer did by `6_final.v`, and fails
if synthesis picked none of ours, if a `dont_use` cell is in either
netlist, or if the adder map left none of our adders.  The testbench
(`tb.v`) applies all 2^14 input vectors and checks every output against
its function.

## Flow (wall time per stage)

```
[block] ORFS sky130hd ils_tally, WORK_HOME=/work/ci9/build/block/ils_tally/orfs, NUM_CORES=1
        LEF /work/ci9/lib/ils_hd.lef
        LIB /work/ci9/lib/ils_hd__tt_025C_1v80.lib
        README lines: 5 settings (BUILD/block/ils_tally/readme.mk), every file they name present
  synth        2.7 s   1_1_yosys_canonicalize 1_2_yosys 1_synth 
  floorplan    2.6 s   2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 
  place        3.3 s   3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp 
  cts          2.8 s   4_1_cts 
  route       19.7 s   5_1_grt 5_2_route 5_3_fillcell 
  finish       4.0 s   6_1_fill 6_1_merge 6_report 
block flow: 53 s wall to 6_final.gds (NUM_CORES=1)
```

## Sign-off of 6_final.gds

- **netlist**: netlist ils_tally: 557 instances with power pins, 0 unconnected
- **drc**: Magic drc(full) DRC ils_tally: 0 errors
- **klayout**: KLayout DRC ils_tally: 0 items (kit deck sky130A_mr.drc, feol beol offgrid)
- **lvs**: LVS ils_tally: Circuits match uniquely, 0 property errors; 3 ils_hd cells equivalent to their schematic netlists (Circuit 1 contains 69 devices)
- **lvs_cdl**: LVS ils_tally: Circuits match uniquely, 0 property errors; 3 ils_hd cells equivalent to lib/ils_hd.cdl as written (in the kit's CDL + ours, the design's CDL_FILE; lib/netgen_ils_hd.tcl) (Circuit 1 contains 69 devices)
- **sta**: STA ils_tally: worst path b[0] -> sum[3] arrival 6.268 ns, slack 1.732 ns (tt_025C_1v80: ils_hd__tt_025C_1v80.lib + sky130_fd_sc_hd__tt_025C_1v80.lib; routed SPEF, sky130hd's one RC corner)
- **sim**: SIM ils_tally: 16384 vectors, 0 errors (routed netlist, lib/ils_hd.v + kit models; vectors: flow/ils_tally/tb.v)
- **instances**: picked ils_tally: synthesis picked 17 ils_hd instances of 3 cells, routed 17; the resizer swapped 0, removed 0, added 0

## Worst path (OpenSTA, the block's corner)

```
Startpoint: b[0] (input port clocked by vclk)
Endpoint: sum[3] (output port clocked by vclk)
Path Group: vclk
Path Type: max

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    0.000    0.000   clock vclk (rise edge)
                            0.000    0.000   clock network delay (ideal)
                            2.000    2.000 v input external delay
     1    0.004    0.000    0.000    2.000 v b[0] (in)
                   0.000    0.000    2.000 v input5/A (sky130_fd_sc_hd__clkdlybuf4s50_1)
     3    0.016    0.141    0.485    2.485 v input5/X (sky130_fd_sc_hd__clkdlybuf4s50_1)
                   0.141    0.000    2.486 v _74_/B (ils_hd__fa_1)
     1    0.010    0.175    0.689    3.175 v _74_/COUT (ils_hd__fa_1)
                   0.175    0.000    3.175 v _73_/CIN (ils_hd__fa_1)
     1    0.011    0.179    0.709    3.884 v _73_/COUT (ils_hd__fa_1)
                   0.179    0.000    3.884 v _72_/CIN (ils_hd__fa_1)
     1    0.011    0.177    0.707    4.591 v _72_/COUT (ils_hd__fa_1)
                   0.177    0.000    4.591 v _71_/CIN (ils_hd__fa_1)
     1    0.003    0.421    1.090    5.681 ^ _71_/SUM (ils_hd__fa_1)
                   0.421    0.000    5.681 ^ output21/A (sky130_fd_sc_hd__clkdlybuf4s50_1)
     1    0.006    0.076    0.587    6.268 ^ output21/X (sky130_fd_sc_hd__clkdlybuf4s50_1)
                   0.076    0.000    6.268 ^ sum[3] (out)
                                     6.268   data arrival time

                   0.000   10.000   10.000   clock vclk (rise edge)
                            0.000   10.000   clock network delay (ideal)
                            0.000   10.000   clock reconvergence pessimism
                           -2.000    8.000   output external delay
                                     8.000   data required time
---------------------------------------------------------------------------------
                                     8.000   data required time
                                    -6.268   data arrival time
---------------------------------------------------------------------------------
                                     1.732   slack (MET)
```

## The ils_hd cells synthesis picked, and what the resizer did

```
  synthesis picked: fa_1 x5, ha_1 x11, tw211_2 x1
  routed:           fa_1 x5, ha_1 x11, tw211_2 x1
picked ils_tally: synthesis picked 17 ils_hd instances of 3 cells, routed 17; the resizer swapped 0, removed 0, added 0
```

## Cells

```
       42  457.939 cells
        5  200.192   ils_hd__fa_1
       11  137.632   ils_hd__ha_1
        1    8.758   ils_hd__tw211_2
        1    5.005   sky130_fd_sc_hd__a21oi_1
       14    52.55   sky130_fd_sc_hd__inv_1
        4   15.014   sky130_fd_sc_hd__nor2_1
        1    5.005   sky130_fd_sc_hd__o21ai_0
        1    5.005   sky130_fd_sc_hd__o21ai_1
        3   22.522   sky130_fd_sc_hd__o21bai_1
        1    6.256   sky130_fd_sc_hd__or2_1
   Chip area for module '\ils_tally': 457.939200
```
