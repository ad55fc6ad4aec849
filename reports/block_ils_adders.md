# Block: ils_adders (ORFS, sky130hd + ils_hd)

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `checks/block_check.sh BUILD report ils_adders` from the last
`make block` (`checks/block_flow.sh`, then `checks/block_check.sh BUILD all ils_adders`).

Design: `flow/ils_adders/`: the paper's two 8-bit adders (section 6,
Fig. 9(b)-(d)) and the same two built from lp cells (the
always-on family), four adders side by side in one block, each written by
hand from ils_hd cells only (no synthesised logic, `instances.txt`), each
with its own ports, its own tie cells and its own instance prefix, so that
a bench can drive, load and supply each adder apart from the others.

## Interface (agreed with the transistor-level bench, scripts/adders/)

    module ils_adders (
        input  wire [7:0] a_rca, b_rca,   // ripple-carry adder
        output wire [7:0] s_rca,
        output wire       cout_rca,
        input  wire [7:0] a_cla, b_cla,   // carry-lookahead adder
        output wire [7:0] s_cla,
        output wire       cout_cla,
        input  wire [7:0] a_rcalp, b_rcalp,   // ripple-carry, lp cells
        output wire [7:0] s_rcalp,
        output wire       cout_rcalp,
        input  wire [7:0] a_clalp, b_clalp,   // carry-lookahead, lp cells
        output wire [7:0] s_clalp,
        output wire       cout_clalp
    );

- No carry-in port: every adder adds with carry-in 0 (the paper's vectors).
  Each ripple-carry adder's bit-0 CIN is tied low by its own tielo_1.
- Every instance of the ripple-carry adder is named `u_rca_*`, every
  instance of the lookahead adder `u_cla_*`, and of their lp twins
  `u_rcalp_*` and `u_clalp_*`; no cell is shared between adders (each has
  its own ties).  Nets inside each adder are named `rca_*`, `cla_*`,
  `rcalp_*` and `clalp_*` (carries `rca_c1`..`rca_c7`, `cla_c1`..`cla_c8`,
  and the same with `rcalp_`, `clalp_`).
  A bench that gives each prefix its own VPWR/VPB (and VGND/VNB) measures
  each adder's supply current alone; everything else in the block is
  ORFS's tap and fill cells (kit tapvpwrvgnd_1 and fill_1/2/4/8, no logic:
  every ils_hd instance is dont_touch, the resizer adds no buffer, and the
  instances check fails if the routed netlist holds any ils_hd instance
  other than these).
- Bits: index 0 is the least significant (X0, Y0 of the paper are
  a_*[0], b_*[0]); S7 is s_*[7], the carry out cout_*.

## The lp adders

`u_rcalp_*` and `u_clalp_*` are the two adders below, netlist for netlist,
with every logic cell replaced by its lp twin (cells/cells.tcl: the base
cell's schematic with long-L devices, the always-on family):

| standard cell | lp twin | in |
|---|---|---|
| fa_1 | falp_1 | `u_rcalp_fa0`..`u_rcalp_fa7` |
| ha_1 | halp_1 | `u_clalp_h0` |
| tw22111_1 | tw22111lp_1 | `u_clalp_g*`, `u_clalp_p*`, `u_clalp_c5`, `u_clalp_c6`, `u_clalp_c8` |
| maj3_1 | maj3lp_1 | `u_clalp_c3`, `u_clalp_c7` |
| tw211_1 | tw211lp_1 | `u_clalp_c4` |
| inv_1 | invlp_1 | `u_clalp_n2`..`u_clalp_n8` |
| tw2111_1 | tw2111lp_1 | `u_clalp_s1`..`u_clalp_s7` |

The tie cells stay the standard tielo_1 and tiehi_1 (`u_rcalp_lo`,
`u_clalp_lo`, `u_clalp_hi`): the library has no lp tie cell.  A tie
drives its output through a pfet or nfet whose gate a diode-connected
device holds off its rail (cells/cells.tcl); its leakage is counted in its
adder's supply like every other cell's.  The equations, the gate levels and the ports' meaning are those of
the two sections below.  The four adders fit the die and core every block
shares (flow/common/ils.mk: core 64.4 x 62.56 um): 1399 um^2 of cells
(1118 sites; the standard pair 521, the lp pair 597), 35 % of the core
against the placement density of 0.45, so config.mk keeps them; and the
12 ns period (constraint.sdc) holds the lp ripple-carry adder, the block's
worst path (routed: b_rcalp[0] -> s_rcalp[7] 6.2 ns, slack 0.97 ns;
make block-ils_adders, 2026-12-17).

## The ripple-carry adder (Fig. 9(c))

Eight ils_hd__fa_1 in a chain, `u_rca_fa0` .. `u_rca_fa7`:
`rca_c{i+1}, s_rca[i] = FA(a_rca[i], b_rca[i], rca_c{i})`, `rca_c0` from
`u_rca_lo` (tielo_1), `cout_rca = rca_c8`.

## The carry-lookahead adder

Its carries come from weighted threshold gates.  The carry out of a group
of bits is a threshold function of the bits themselves: out of bits 0..k-1
with carry-in c, `cout = [sum_i 2^i (a_i + b_i) + c >= 2^k]`.  For two
bits that is the weighted gate `ils_hd__tw22111_1`,
`X = [2A + 2B + C + D + E >= 4]`, i.e. `2 a1 + 2 b1 + a0 + b0 + c >= 4`.
With its carry input tied the same gate gives a 2-bit group's generate
G (E = 0: the group carries by itself) and its carry-if-carry-in P
(E = 1: the group carries when a carry comes in).  A group then acts on
the carries above it like one bit position with a = G and b = P (G + P is
2 for generate, 1 for propagate, 0 for kill), so the same gate combines
groups: the carry out of group j with the carry c into group j-1 is
`[2 G_j + 2 P_j + G_{j-1} + P_{j-1} + c >= 4]`, and the carry into the
bit above a group is `[2 a + 2 b + G + P + c >= 4]`.

Sum bits use the threshold full adder's sum, with both carries around the
bit known: `S_i = [a_i + b_i + c_i - 2 c_{i+1} >= 1]
= [2 !c_{i+1} + a_i + b_i + c_i >= 3]`, the weighted gate
`ils_hd__tw2111_1`, `X = [2A + B + C + D >= 3]` with A = !c_{i+1}
(an ils_hd__inv_1).

Groups j = 0..3 are bits (2j, 2j+1); carry-in 0:

| net | equation | cell | gate level |
|---|---|---|---|
| c1, s[0] | a0 & b0, a0 ^ b0 | ha_1 `u_cla_h0` | 1 (s0: 2) |
| G_j (j=0..3) | tw22111(a_{2j+1}, b_{2j+1}, a_{2j}, b_{2j}, 0) | tw22111_1 `u_cla_g{j}` | 1 |
| P_j (j=1..3) | tw22111(a_{2j+1}, b_{2j+1}, a_{2j}, b_{2j}, 1) | tw22111_1 `u_cla_p{j}` | 1 |
| c2 | G_0 | (net of `u_cla_g0`) | 1 |
| c3 | maj(a2, b2, c2) | maj3_1 `u_cla_c3` | 2 |
| c4 | G_1 or (P_1 and c2) = [2 G_1 + P_1 + c2 >= 2] | tw211_1 `u_cla_c4` | 2 |
| c5 | tw22111(a4, b4, G_1, P_1, G_0) | tw22111_1 `u_cla_c5` | 2 |
| c6 | tw22111(G_2, P_2, G_1, P_1, G_0) | tw22111_1 `u_cla_c6` | 2 |
| c7 | maj(a6, b6, c6) | maj3_1 `u_cla_c7` | 3 |
| c8 = cout | tw22111(G_3, P_3, G_2, P_2, c4) | tw22111_1 `u_cla_c8` | 3 |
| s[i] (i=1..7) | tw2111(!c_{i+1}, a_i, b_i, c_i) | inv_1 `u_cla_n{i+1}`, tw2111_1 `u_cla_s{i}` | s7: 4 |

(G_0's fourth and fifth inputs: with carry-in 0 the carry into bit 0 is a
tied 0.)  The equations are checked over all 65536 input pairs before the
cells exist (the gate-level simulation of the routed block checks them
again, `tb.v`).

## Threshold-gate levels from X0, Y0 to S7

Counted as the paper counts gates (section 6: "the number of threshold
gates from the least significant inputs X0, Y0 to the most significant
output S7": 9 for its ripple-carry adder, 5 for its lookahead adder);
inverters are not counted.

The lp twins have the same levels (the same netlists).

- Ripple-carry, ours: **10**.  Each fa_1 carries through one majority gate
  (Cb = MAJI(A, B, CIN), then an inverter), bits 0..6: 7 gates to the carry
  into bit 7; bit 7's SUM is three majority gates after its CIN
  (Cb, Mb = MAJI(A, B, Cb), SUM = MAJI(COUT, !CIN, Mb)): 7 + 3 = 10.  The
  paper's 9 implies a sum two gate levels after the carry-in; our fa_1
  (cells/cells.tcl) takes its sum through Mb.
- Carry-lookahead, ours: **4** (G_3, P_3, G_1, P_1, G_0 at 1; c4 and c6
  at 2; c8 and c7 at 3; S7 at 4), against the paper's 5.

## Flow (wall time per stage)

```
[block] ORFS sky130hd ils_adders, WORK_HOME=/work/ci9/build/block/ils_adders/orfs, NUM_CORES=1
        LEF /work/ci9/lib/ils_hd.lef
        LIB /work/ci9/lib/ils_hd__tt_025C_1v80.lib
  synth        2.1 s   1_1_yosys_canonicalize 1_2_yosys 1_synth 
  floorplan    2.6 s   2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 
  place        3.4 s   3_1_place_gp_skip_io 3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp 
  cts          2.8 s   4_1_cts 
  route       44.8 s   5_1_grt 5_2_route 5_3_fillcell 
  finish       4.1 s   6_1_fill 6_1_merge 6_report 
  ils: dont_touch 0 on 78 ils_hd instances: u_cla_c3 u_cla_c4 u_cla_c5 u_cla_c6 u_cla_c7 u_cla_c8 u_cla_g0 u_cla_g1 u_cla_g2 u_cla_g3 u_cla_h0 u_cla_hi u_cla_lo u_cla_n2 u_cla_n3 u_cla_n4 u_cla_n5 u_cla_n6 u_cla_n7 u_cla_n8 u_cla_p1 u_cla_p2 u_cla_p3 u_cla_s1 u_cla_s2 u_cla_s3 u_cla_s4 u_cla_s5 u_cla_s6 u_cla_s7 u_clalp_c3 u_clalp_c4 u_clalp_c5 u_clalp_c6 u_clalp_c7 u_clalp_c8 u_clalp_g0 u_clalp_g1 u_clalp_g2 u_clalp_g3 u_clalp_h0 u_clalp_hi u_clalp_lo u_clalp_n2 u_clalp_n3 u_clalp_n4 u_clalp_n5 u_clalp_n6 u_clalp_n7 u_clalp_n8 u_clalp_p1 u_clalp_p2 u_clalp_p3 u_clalp_s1 u_clalp_s2 u_clalp_s3 u_clalp_s4 u_clalp_s5 u_clalp_s6 u_clalp_s7 u_rca_fa0 u_rca_fa1 u_rca_fa2 u_rca_fa3 u_rca_fa4 u_rca_fa5 u_rca_fa6 u_rca_fa7 u_rca_lo u_rcalp_fa0 u_rcalp_fa1 u_rcalp_fa2 u_rcalp_fa3 u_rcalp_fa4 u_rcalp_fa5 u_rcalp_fa6 u_rcalp_fa7 u_rcalp_lo
  ils: dont_touch 1 on 78 ils_hd instances: u_cla_c3 u_cla_c4 u_cla_c5 u_cla_c6 u_cla_c7 u_cla_c8 u_cla_g0 u_cla_g1 u_cla_g2 u_cla_g3 u_cla_h0 u_cla_hi u_cla_lo u_cla_n2 u_cla_n3 u_cla_n4 u_cla_n5 u_cla_n6 u_cla_n7 u_cla_n8 u_cla_p1 u_cla_p2 u_cla_p3 u_cla_s1 u_cla_s2 u_cla_s3 u_cla_s4 u_cla_s5 u_cla_s6 u_cla_s7 u_clalp_c3 u_clalp_c4 u_clalp_c5 u_clalp_c6 u_clalp_c7 u_clalp_c8 u_clalp_g0 u_clalp_g1 u_clalp_g2 u_clalp_g3 u_clalp_h0 u_clalp_hi u_clalp_lo u_clalp_n2 u_clalp_n3 u_clalp_n4 u_clalp_n5 u_clalp_n6 u_clalp_n7 u_clalp_n8 u_clalp_p1 u_clalp_p2 u_clalp_p3 u_clalp_s1 u_clalp_s2 u_clalp_s3 u_clalp_s4 u_clalp_s5 u_clalp_s6 u_clalp_s7 u_rca_fa0 u_rca_fa1 u_rca_fa2 u_rca_fa3 u_rca_fa4 u_rca_fa5 u_rca_fa6 u_rca_fa7 u_rca_lo u_rcalp_fa0 u_rcalp_fa1 u_rcalp_fa2 u_rcalp_fa3 u_rcalp_fa4 u_rcalp_fa5 u_rcalp_fa6 u_rcalp_fa7 u_rcalp_lo
block flow: 78 s wall to 6_final.gds (NUM_CORES=1)
```

## Sign-off of 6_final.gds

- **netlist**: netlist ils_adders: 516 instances with power pins, 0 unconnected
- **drc**: Magic drc(full) DRC ils_adders: 0 errors
- **klayout**: KLayout DRC ils_adders: 0 items (kit deck sky130A_mr.drc, feol beol offgrid)
- **lvs**: LVS ils_adders: Circuits match uniquely, 0 property errors; 16 ils_hd cells equivalent to their schematic netlists (Circuit 1 contains 78 devices)
- **lvs_cdl**: LVS ils_adders: Circuits match uniquely, 0 property errors; 16 ils_hd cells equivalent to lib/ils_hd.cdl as written (in the kit's CDL + ours, the design's CDL_FILE; lib/netgen_ils_hd.tcl) (Circuit 1 contains 78 devices)
- **sta**: STA ils_adders: worst path b_rcalp[0] -> s_rcalp[7] arrival 8.635 ns, slack 0.965 ns (tt_025C_1v80: ils_hd__tt_025C_1v80.lib + sky130_fd_sc_hd__tt_025C_1v80.lib; routed SPEF, sky130hd's one RC corner)
- **sim**: SIM ils_adders: 65543 vectors (rca 0 errors, cla 0, rcalp 0, clalp 0), 0 errors (routed netlist, lib/ils_hd.v + kit models; vectors: flow/ils_adders/tb.v)
- **instances**: instances ils_adders: 78 of 78 hand-written ils_hd instances in the routed netlist, 78 as written (16 cell types written), none added

## Worst path (OpenSTA, the block's corner)

```
Startpoint: b_rcalp[0] (input port clocked by vclk)
Endpoint: s_rcalp[7] (output port clocked by vclk)
Path Group: vclk
Path Type: max

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                   0.000    0.000    0.000   clock vclk (rise edge)
                            0.000    0.000   clock network delay (ideal)
                            2.400    2.400 v input external delay
     1    0.015    0.000    0.000    2.400 v b_rcalp[0] (in)
                   0.000    0.000    2.400 v u_rcalp_fa0/B (ils_hd__falp_1)
     1    0.012    0.235    0.642    3.042 v u_rcalp_fa0/COUT (ils_hd__falp_1)
                   0.235    0.000    3.043 v u_rcalp_fa1/CIN (ils_hd__falp_1)
     1    0.012    0.236    0.748    3.791 v u_rcalp_fa1/COUT (ils_hd__falp_1)
                   0.236    0.000    3.791 v u_rcalp_fa2/CIN (ils_hd__falp_1)
     1    0.012    0.237    0.749    4.541 v u_rcalp_fa2/COUT (ils_hd__falp_1)
                   0.237    0.000    4.541 v u_rcalp_fa3/CIN (ils_hd__falp_1)
     1    0.011    0.234    0.747    5.288 v u_rcalp_fa3/COUT (ils_hd__falp_1)
                   0.234    0.000    5.288 v u_rcalp_fa4/CIN (ils_hd__falp_1)
     1    0.011    0.234    0.746    6.034 v u_rcalp_fa4/COUT (ils_hd__falp_1)
                   0.234    0.000    6.034 v u_rcalp_fa5/CIN (ils_hd__falp_1)
     1    0.012    0.236    0.748    6.783 v u_rcalp_fa5/COUT (ils_hd__falp_1)
                   0.236    0.000    6.783 v u_rcalp_fa6/CIN (ils_hd__falp_1)
     1    0.011    0.234    0.746    7.529 v u_rcalp_fa6/COUT (ils_hd__falp_1)
                   0.234    0.000    7.529 v u_rcalp_fa7/CIN (ils_hd__falp_1)
     1    0.007    0.433    1.106    8.635 ^ u_rcalp_fa7/SUM (ils_hd__falp_1)
                   0.433    0.000    8.635 ^ s_rcalp[7] (out)
                                     8.635   data arrival time

                   0.000   12.000   12.000   clock vclk (rise edge)
                            0.000   12.000   clock network delay (ideal)
                            0.000   12.000   clock reconvergence pessimism
                           -2.400    9.600   output external delay
                                     9.600   data required time
---------------------------------------------------------------------------------
                                     9.600   data required time
                                    -8.635   data arrival time
---------------------------------------------------------------------------------
                                     0.965   slack (MET)
```

## Cells

```
       78  1.4E+03 cells
        8  320.307   ils_hd__fa_1
        8  330.317   ils_hd__falp_1
        1   12.512   ils_hd__ha_1
        1   13.763   ils_hd__halp_1
        7   26.275   ils_hd__inv_1
        7   26.275   ils_hd__invlp_1
        2   20.019   ils_hd__maj3_1
        2   25.024   ils_hd__maj3lp_1
        2    7.507   ils_hd__tiehi_1
        4   15.014   ils_hd__tielo_1
        7   78.826   ils_hd__tw2111_1
        7  105.101   ils_hd__tw2111lp_1
        1    7.507   ils_hd__tw211_1
        1    10.01   ils_hd__tw211lp_1
       10  175.168   ils_hd__tw22111_1
       10  225.216   ils_hd__tw22111lp_1
   Chip area for module '\ils_adders': 1398.841600
```
