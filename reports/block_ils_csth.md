# Block: ils_csth (ORFS, sky130hd + ils_hd)

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `checks/block_check.sh BUILD report ils_csth` from the last
`make block` (`checks/block_flow.sh`, then `checks/block_check.sh BUILD all ils_csth`).

Design: `flow/ils_csth/`: a two-level vote over nine sensor flags
(`ils_csth.v`) with the paper's current-summing threshold gate alone
(`ils_hd__csth3_1`, section 5: k = 1.5, the three-input majority): three
first-level majorities (`u_m0`..`u_m2`, outputs `m[2:0]`) and their
majority (`u_top`, output `vote`), written by hand (instances.txt).  The
testbench (`tb.v`) applies all 512 input vectors and checks every output
against its function (the Verilog model ignores the bias).

**The bias VGG on met2.** Every instance's VGG is the top-level port `vgg`.
The router has no per-net layer range, so the net is laid out by
`flow/common/ils_bias.tcl` (ILS_BIAS_NET in config.mk): before global
placement the four instances are stacked in one column of neighbouring
rows (FIRM), their VGG pins (met2 strips, LEF) on one met2 track, the
column clear of the tap cells and 2 um from the power grid's met4 straps
(whose via stacks put met2 pads on the rails), and the port is placed on
met2 on the bottom edge below that track; before detailed routing one
met2 wire is drawn from the port up the track over every pin as the net's
own FIXED wiring, which the detailed router keeps (a special net would
too, but the placement checks count a special wire over a cell with a
met2 pin as a blocked layer, DPL-0010).  The `bias` check
(`checks/block_bias.tcl`) reads the routed database and requires every
wire, pin and port of `vgg` on met2 and no via: 1 met2 segment, 0 vias.

**Timing corner.** csth3_1 works only at a low supply (its pseudo-nMOS
output reaches neither rail at 1.6 to 1.95 V with any VGG that keeps the
function: docs/guide.md, "The current-summing gate"), so it is characterised at
0.6 V only; this block is built and timed with `lib/ils_hd__tt_025C_0v60.lib`
(`ILS_CORNER` in config.mk), VGG 0.464 V there.

**No kit Liberty at 0.6 V.** The kit ships sky130_fd_sc_hd Liberty from
1.28 V up only (tt 1.80 V, ss 1.28 to 1.76 V, ff 1.56 to 1.95 V): no kit
corner pairs with ours here (`ILS_KIT_CORNER = none`; the flows'
specification, its entry for this design).  The sign-off STA therefore
reads our 0.6 V Liberty alone, with the routed SPEF of sky130hd's one RC
corner, and requires every instance of the routed netlist to have a
Liberty cell at that corner: it does, since the block's only logic is its
four csth3_1.  The kit cells ORFS places (50 tapvpwrvgnd_1 and 485 fill
cells) are physical only, with no timing arc, and are left untimed; a kit
cell with arcs (a buffer or tie the resizer might insert) would fail the
check rather than be timed at 1.8 V beside our 0.6 V cells, the pair
checked before (that pair does not exist).  What stays open: ORFS's own
repair steps still read the platform's tt 1.8 V kit Liberty beside ours
for this block, and no kit logic can be used in it until the kit cells it
needs have a Liberty at 0.6 V; the list of figures not yet met keeps that
as a row (target flow_kit_corner).

## Flow (wall time per stage)

```
[block] ORFS sky130hd ils_csth, WORK_HOME=/work/ci9/build/block/ils_csth/orfs, NUM_CORES=1
        LEF /work/ci9/lib/ils_hd.lef
        LIB /work/ci9/lib/ils_hd__tt_025C_0v60.lib
  synth        2.6 s   1_1_yosys_canonicalize 1_2_yosys 1_synth 
  floorplan    2.5 s   2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 
  place        3.2 s   3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp 
  cts          2.8 s   4_1_cts 
  route        3.6 s   5_1_grt 5_2_route 5_3_fillcell 
  finish       4.1 s   6_1_fill 6_1_merge 6_report 
  ils: dont_touch 0 on 4 ils_hd instances: u_m0 u_m1 u_m2 u_top
  ils: dont_touch 1 on 4 ils_hd instances: u_m0 u_m1 u_m2 u_top
block flow: 37 s wall to 6_final.gds (NUM_CORES=1)
```

## Sign-off of 6_final.gds

- **netlist**: netlist ils_csth: 539 instances with power pins, 0 unconnected
- **drc**: Magic drc(full) DRC ils_csth: 0 errors
- **klayout**: KLayout DRC ils_csth: 0 items (kit deck sky130A_mr.drc, feol beol offgrid)
- **lvs**: LVS ils_csth: Circuits match uniquely, 0 property errors; 1 ils_hd cells equivalent to their schematic netlists (Circuit 1 contains 4 devices)
- **lvs_cdl**: LVS ils_csth: Circuits match uniquely, 0 property errors; 1 ils_hd cells equivalent to lib/ils_hd.cdl as written (in the kit's CDL + ours, the design's CDL_FILE; lib/netgen_ils_hd.tcl) (Circuit 1 contains 4 devices)
- **sta**: STA ils_csth: worst path v[8] -> vote arrival 3221.319 ns, slack 4778.681 ns (tt_025C_0v60: ils_hd__tt_025C_0v60.lib alone: the kit has no Liberty at tt_025C_0v60, so its cells are not timed (in the block: 54 fill_1, 46 fill_2, 25 fill_4, 360 fill_8, 50 tapvpwrvgnd_1, physical only); routed SPEF, sky130hd's one RC corner)
- **sim**: SIM ils_csth: 512 vectors, 0 errors (routed netlist, lib/ils_hd.v + kit models; vectors: flow/ils_csth/tb.v)
- **instances**: instances ils_csth: 4 of 4 hand-written ils_hd instances in the routed netlist, 4 as written (1 cell types written), none added
- **bias**: BIAS vgg: met2 only, 0 vias (1 on met2; 4 instance pins and 1 port shapes on met2)

## Worst path (OpenSTA, the block's corner)

```
Startpoint: v[8] (input port clocked by vclk)
Endpoint: vote (output port clocked by vclk)
Path Group: vclk
Path Type: max

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    0.000    0.000   clock vclk (rise edge)
                            0.000    0.000   clock network delay (ideal)
                         2000.000 2000.000 v input external delay
     1    0.008    0.000    0.000 2000.000 v v[8] (in)
                   0.001    0.000 2000.000 v u_m2/C (ils_hd__csth3_1)
     2    0.016  195.549  536.011 2536.011 v u_m2/X (ils_hd__csth3_1)
                 195.549    0.000 2536.011 v u_top/C (ils_hd__csth3_1)
     1    0.018  211.001  685.306 3221.318 v u_top/X (ils_hd__csth3_1)
                 211.001    0.001 3221.319 v vote (out)
                                  3221.319   data arrival time

                   0.000 10000.000 10000.000   clock vclk (rise edge)
                            0.000 10000.000   clock network delay (ideal)
                            0.000 10000.000   clock reconvergence pessimism
                         -2000.000 8000.000   output external delay
                                  8000.000   data required time
---------------------------------------------------------------------------------
                                  8000.000   data required time
                                  -3221.319   data arrival time
---------------------------------------------------------------------------------
                                  4778.681   slack (MET)
```

## Cells

```
        4   55.053 cells
        4   55.053   ils_hd__csth3_1
   Chip area for module '\ils_csth': 55.052800
```
