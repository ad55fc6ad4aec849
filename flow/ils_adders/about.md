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
