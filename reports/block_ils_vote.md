# Block: ils_vote (ORFS, sky130hd + ils_hd)

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `checks/block_check.sh BUILD report ils_vote` from the last
`make block` (`checks/block_flow.sh`, then `checks/block_check.sh BUILD all ils_vote`).

Design: `flow/ils_vote/`: detection over five sensor flags
(`ils_vote.v`): the release-2 threshold cells (th2of4_1, th3of4_1,
maj5_1 and their lp variants; an lp output drives one invlp_1, and maj5lp_1 also a buflp_1: the always-on path lp end to end), the paper's full adder in both drives (fa_1, fa_2) and the
x2/x4 drives (inv_4, buf_2, buf_4, maj3_2, maj3_4, maji3_2, tw211_2) written by
hand (instances.txt),
beside a parity bit synthesised from kit cells, and the Schmitt-trigger
cells of release 3 cleaning two sensor flags (u_sbuf: schmittbuf_1 on v[4]
-> v4_st; u_sinv: schmittinv_1 on v[0] -> v0_st_n).  The testbench (`tb.v`)
applies all 32 input vectors and checks every output against its function.
The hooks (dont_touch, placement padding) are flow/common's, as for
ils_adder8.

**The resizer's swap (specification S3.10).** `u_wake` drives `wake_n`, the tile's
wake line: 80 fF off the block (under inv_1's max_capacitance, 110 fF) that
must settle within 1.1 ns of `v` (`constraint.sdc`).  It is written as
`ils_hd__inv_1`, which cannot meet that (tt, before wires: th3of4_1 and
inv_1 1.25 ns; with inv_2 0.96, with inv_4 0.82), and marked `sized` in
`instances.txt`.  For repair_design and repair_timing after global route
(ORFS `global_route.tcl`), `hook_size_pre.tcl` releases dont_touch on it
alone and dont_use on its family alone (the ils_hd cells of its `cell_footprint`, `ils_inv`: inv_1,
inv_2, inv_4; every other ils_hd cell stays dont_use); `hook_size_post.tcl`
sets dont_touch again.  repair_timing sizes to 0.1 ns of slack
(`SETUP_SLACK_MARGIN`; at 0 it stopped at inv_2 and the routed path met by
0.08 ns); it takes `u_wake` to inv_2, then inv_4.  The instances check then requires `u_wake` in the
routed netlist as another drive of `ils_inv` (not inv_1 itself, not a kit
cell, not another family) and every other instance as written.

## Flow (wall time per stage)

```
[block] ORFS sky130hd ils_vote, WORK_HOME=/work/ci9/build/block/ils_vote/orfs, NUM_CORES=1
        LEF /work/ci9/lib/ils_hd.lef
        LIB /work/ci9/lib/ils_hd__tt_025C_1v80.lib
  synth        2.2 s   1_1_yosys_canonicalize 1_2_yosys 1_synth 
  floorplan    2.5 s   2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 
  place        3.2 s   3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp 
  cts          2.7 s   4_1_cts 
  route      179.8 s   5_1_grt 5_2_route 5_3_fillcell 
  finish       4.0 s   6_1_fill 6_1_merge 6_report 
  ils: dont_touch 0 on 22 ils_hd instances: u_b5lp u_ball3 u_bfaco u_fa u_fa2 u_i2lp u_i3lp u_i5lp u_iany2 u_m2 u_m4 u_maj5 u_maj5lp u_mi2 u_sbuf u_sinv u_th2 u_th2lp u_th3 u_th3lp u_tw2 u_wake
  ils: dont_touch 1 on 22 ils_hd instances: u_b5lp u_ball3 u_bfaco u_fa u_fa2 u_i2lp u_i3lp u_i5lp u_iany2 u_m2 u_m4 u_maj5 u_maj5lp u_mi2 u_sbuf u_sinv u_th2 u_th2lp u_th3 u_th3lp u_tw2 u_wake
block flow: 212 s wall to 6_final.gds (NUM_CORES=1)
```

## Sign-off of 6_final.gds

- **netlist**: netlist ils_vote: 541 instances with power pins, 0 unconnected
- **drc**: Magic drc(full) DRC ils_vote: 0 errors
- **klayout**: KLayout DRC ils_vote: 0 items (kit deck sky130A_mr.drc, feol beol offgrid)
- **lvs**: LVS ils_vote: Circuits match uniquely, 0 property errors; 20 ils_hd cells equivalent to their schematic netlists (Circuit 1 contains 25 devices)
- **lvs_cdl**: LVS ils_vote: Circuits match uniquely, 0 property errors; 20 ils_hd cells equivalent to lib/ils_hd.cdl as written (in the kit's CDL + ours, the design's CDL_FILE; lib/netgen_ils_hd.tcl) (Circuit 1 contains 25 devices)
- **sta**: STA ils_vote: worst path v[0] -> wake_n arrival 2.874 ns, slack 0.226 ns (tt_025C_1v80: ils_hd__tt_025C_1v80.lib + sky130_fd_sc_hd__tt_025C_1v80.lib; routed SPEF, sky130hd's one RC corner)
- **sim**: SIM ils_vote: 32 vectors, 0 errors (routed netlist, lib/ils_hd.v + kit models; vectors: flow/ils_vote/tb.v)
- **instances**: instances ils_vote: 22 of 22 hand-written ils_hd instances in the routed netlist, 21 as written (20 cell types written), 1 sized by the resizer within its family as expected (u_wake ils_hd__inv_1 -> ils_hd__inv_2), none added

## Worst path (OpenSTA, the block's corner)

```
Startpoint: v[0] (input port clocked by vclk)
Endpoint: wake_n (output port clocked by vclk)
Path Group: vclk
Path Type: max

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    0.000    0.000   clock vclk (rise edge)
                            0.000    0.000   clock network delay (ideal)
                            2.000    2.000 v input external delay
     9    0.062    0.000    0.000    2.000 v v[0] (in)
                   0.007    0.003    2.003 v u_th3/A (ils_hd__th3of4_1)
     2    0.009    0.119    0.496    2.499 v u_th3/X (ils_hd__th3of4_1)
                   0.119    0.000    2.500 v u_wake/A (ils_hd__inv_2)
     1    0.081    0.440    0.373    2.872 ^ u_wake/Y (ils_hd__inv_2)
                   0.440    0.002    2.874 ^ wake_n (out)
                                     2.874   data arrival time

                   0.000   10.000   10.000   clock vclk (rise edge)
                            0.000   10.000   clock network delay (ideal)
                            0.000   10.000   clock reconvergence pessimism
                           -6.900    3.100   output external delay
                                     3.100   data required time
---------------------------------------------------------------------------------
                                     3.100   data required time
                                    -2.874   data arrival time
---------------------------------------------------------------------------------
                                     0.226   slack (MET)
```

## Cells

```
       25  372.858 cells
        1    6.256   ils_hd__buf_2
        1    7.507   ils_hd__buf_4
        1    5.005   ils_hd__buflp_1
        1   40.038   ils_hd__fa_1
        1   35.034   ils_hd__fa_2
        1    3.754   ils_hd__inv_1
        1    6.256   ils_hd__inv_4
        3   11.261   ils_hd__invlp_1
        1   12.512   ils_hd__maj3_2
        1   15.014   ils_hd__maj3_4
        1    31.28   ils_hd__maj5_1
        1   32.531   ils_hd__maj5lp_1
        1   15.014   ils_hd__maji3_2
        1   11.261   ils_hd__schmittbuf_1
        1   11.261   ils_hd__schmittinv_1
        1   18.768   ils_hd__th2of4_1
        1    21.27   ils_hd__th2of4lp_1
        1   17.517   ils_hd__th3of4_1
        1   22.522   ils_hd__th3of4lp_1
        1    8.758   ils_hd__tw211_2
        1    8.758   sky130_fd_sc_hd__xnor2_1
        1   22.522   sky130_fd_sc_hd__xnor3_1
        1    8.758   sky130_fd_sc_hd__xor2_1
   Chip area for module '\ils_vote': 372.857600
```
