# ilsynth library: each cell's function, declared once.
# declare_cell NAME OUTPUT FUNCTION NEAREST_KIT_CELL
declare_cell ils_hd__inv_1   Y {!$A}                          inv_1
declare_cell ils_hd__inv_2   Y {!$A}                          inv_2
declare_cell ils_hd__buf_1   X {$A}                           buf_1
declare_cell ils_hd__maj3_1  X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1
declare_cell ils_hd__maji3_1 Y {!(($A&&$B)||($A&&$C)||($B&&$C))} maj3_1
# threshold gate: weights A=2, B=1, C=1, threshold 1.5
declare_cell ils_hd__tw211_1 X {2*$A + $B + $C >= 1.5}        a21o_1
# lp variants (kit style: the "lp" suffix, as in clkinvlp): the base cell's
# schematic built with the size option, W and L per device type, at the best
# point of the leakage study's size sweep (reports/leakage_study.md, "The lp
# sizes"; specification S3.9).  The gains live in particular model bins (pfet_01v8_hvt
# W 0.79 to 1.0 at L 0.18 to 0.25, nfet_01v8 W 0.42 at L 0.18): a modelling
# risk, see docs/guide.md
declare_cell ils_hd__maj3lp_1  X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1 base ils_hd__maj3_1  size {pfet {w 0.79 l 0.25} nfet {w 0.42 l 0.18}}
declare_cell ils_hd__maji3lp_1 Y {!(($A&&$B)||($A&&$C)||($B&&$C))} maj3_1 base ils_hd__maji3_1 size {pfet {w 1.0 l 0.18} nfet {w 0.42 l 0.18}}
declare_cell ils_hd__tw211lp_1 X {2*$A + $B + $C >= 1.5}        a21o_1 base ils_hd__tw211_1 size {pfet {w 1.0 l 0.22} nfet {w 0.42 l 0.18}}
# release 2 (specification S3.4, S3.5): a half adder (NAND2 -> Cb,
# inverter -> COUT; OAI21 (A+B)·Cb -> Sb, inverter -> SUM: SUM =
# [A + B - 2·COUT >= 1], a threshold gate of weights 1, 1, -2) and the tie
# cells (the output driven through a pfet or nfet whose gate a
# diode-connected device holds off its rail)
# the full adder as the paper builds it (section 6, Fig. 9(a)): three
# majority gates and two inverters, five stages: Cb = MAJI(A, B, CIN),
# COUT = !Cb, Mb = MAJI(A, B, Cb), Cn = !CIN, SUM = MAJI(COUT, Cn, Mb)
# (MAJ is self-dual: SUM = MAJ(Cb, CIN, MAJ(A, B, Cb)), odd parity)
declare_cell ils_hd__fa_1 {COUT SUM} {{$A + $B + $CIN >= 2} {($A + $B + $CIN) % 2 == 1}} fa_1
declare_cell ils_hd__ha_1 {COUT SUM} {{$A && $B} {($A + $B) % 2 == 1}} ha_1
declare_cell ils_hd__tiehi_1 HI 1 conb_1
declare_cell ils_hd__tielo_1 LO 0 conb_1
# release 2: at-least-k-of-N gates after "Threshold-logic systems
# consisting of subthreshold MOS circuits" (section 2: X = 1 when the number of
# inputs at 1 exceeds k; k = 1.5 is at least 2 of 4, k = 2.5 at least 3 of
# 4, and k = N/2 with N odd is the majority).  No kit cell has these
# functions: the nearest kit reference is the smallest kit network
# (reports/kitnet.md); maj3_1 is named for pin and drive conventions.
declare_cell ils_hd__th2of4_1 X {$A + $B + $C + $D >= 2}      maj3_1
declare_cell ils_hd__th3of4_1 X {$A + $B + $C + $D >= 3}      maj3_1
declare_cell ils_hd__maj5_1   X {$A + $B + $C + $D + $E >= 3} maj3_1
declare_cell ils_hd__th2of4lp_1 X {$A + $B + $C + $D >= 2}      maj3_1 base ils_hd__th2of4_1 size {pfet {w 1.0 l 0.18} nfet {w 0.42 l 0.18}}
# th3of4lp_1: its family swept again on today's generator (2026-12-17):
# the old point (pfets W 0.79 L 0.25) now lowest supply 200 mV against its
# kit network's 150; pfets W 1.0 L 0.22 give 175 mV, tt 0.12 pA, 18 sites
declare_cell ils_hd__th3of4lp_1 X {$A + $B + $C + $D >= 3}      maj3_1 base ils_hd__th3of4_1 size {pfet {w 1.0 l 0.22} nfet {w 0.42 l 0.18}}
# maj5lp_1: its family swept (2026-12-17, scripts/study/lp_sweep.sh):
# pfets W 1.0 L 0.22 give tt 0.13 pA mean (L 0.18: 0.64), ss 8.55 pA, 26
# sites, lowest supply 225 mV against its kit network's 200 (L 0.18: 150)
declare_cell ils_hd__maj5lp_1   X {$A + $B + $C + $D + $E >= 3} maj3_1 base ils_hd__maj5_1   size {pfet {w 1.0 l 0.22} nfet {w 0.42 l 0.18}}
# release-2 drives (specification S3.6): the output stage two and four times the
# _1 cell's (p 2.0/4.0 um, n 1.3/2.6 um, folded into 1.0/0.65 um fingers,
# as the kit's x2/x4 cells), and the stage driving it sized for it at the
# kit cell's middle slew and load (scripts/study/drive_bench.tcl; the
# history of the work, "Status (release 2: drive sizing)"): buf_2's
# inverter p 0.79/n 0.42; maj3_2's majority network p 0.75/n 0.42, maj3_4's p 1.0/n 0.65; tw211_2 p 0.85/n 0.65,
# its A pfet next to Xb (as A + BC's dual wants: A's own arc leaves the
# B||C node out of its edge); maji3_2 drives through two inverters after
# its majority network (an inverting network cannot be widened without
# doubling every device): network p 1.0/n 0.42, middle inverter p 0.42/
# n 0.65 (only its fall is on the slow edge), output n 0.84 (two 0.42
# fingers: its input edge is sharp, so the kit's n would fall 50 % faster).
# pfet_01v8_hvt leaks less at tt from W 0.55 up than at 0.42 (GIDL into
# VPB, a model bin: 2.26 vs 1.45 pA), nfet_01v8 more at ss (0.11 pA at
# W 0.42, 2.83 at 0.65): widths chosen with both in view
declare_cell ils_hd__inv_4   Y {!$A}                             inv_4
declare_cell ils_hd__buf_2   X {$A}                              buf_2
declare_cell ils_hd__buf_4   X {$A}                              buf_4
declare_cell ils_hd__maj3_2  X {($A&&$B)||($A&&$C)||($B&&$C)}    maj3_2
declare_cell ils_hd__maj3_4  X {($A&&$B)||($A&&$C)||($B&&$C)}    maj3_4
declare_cell ils_hd__maji3_2 Y {!(($A&&$B)||($A&&$C)||($B&&$C))} maj3_2
declare_cell ils_hd__tw211_2 X {2*$A + $B + $C >= 1.5}           a21o_2
# the carry-lookahead adder's weighted threshold gates (specification S3.3)
# (flow/ils_adders/about.md).  tw22111: the carry out of two bits,
# 2*a1 + 2*b1 + a0 + b0 + c >= 4, i.e. MAJ(A, B, MAJ(C, D, E)); self-dual
# (weights sum to 7), so both networks have one topology, 9 devices each.
# tw2111: the threshold full adder's sum with both carries known,
# [a + b + c - 2*cout >= 1] = [2*!cout + a + b + c >= 3], i.e.
# A(B + C + D) + BCD; self-dual, 7 devices a network.  No kit cell has
# either function: the reference is the kit network (reports/kitnet.md).
declare_cell ils_hd__tw22111_1 X {2*$A + 2*$B + $C + $D + $E >= 4} maj3_1
declare_cell ils_hd__tw2111_1  X {2*$A + $B + $C + $D >= 3}       maj3_1
# The always-on family: lp variants of the cells a block needs (inverter,
# buffer, adders, the carry-lookahead gates), so a block can be built from
# lp cells alone.  Each at the point of its family's lp sweep
# (scripts/study/lp_sweep.sh build 2 FAMILY, 2026-12-17: tt 25 C 1.8 V and
# ss 100 C 1.6 V leakage, mean over input states, against the kit cell
# extracted like ours, or for a cell no kit cell matches its kit network
# extracted like ours, scripts/kitnet.tcl; the DC lowest supply; sites) or
# of the levers beyond it (scripts/study/lp_levers.sh, stacks, pfet widths,
# per-stage sizes: reports/lp_always_on.md), judged by the lp goals of
# cells/targets.tcl: tt <= 0.1x, ss <= 0.5x, lowest supply <= the
# reference's + 25 mV, area <= 1.25x.  The rule: the most goals met; then
# the lowest max(tt/0.1, ss/0.5), points within 5 % of it taken as equal;
# then the lowest supply; then the area.  At ss junctions dominate: a
# reverse-biased drain leaks about 0.7 pA per um of its extracted
# perimeter at ss 100 C (an nfet's of W 0.42 1.04 pA, a pfet's of W 1.0
# 1.69 pA; the off devices themselves 0.01 to 0.04 pA), the same drains
# as the kit's at the widths that keep tt low.
# invlp_1: pfet W 1.0 L 0.22, nfet W 0.42 L 0.18: tt 0.034 pA (0.042x),
# ss 1.385 pA (0.427x), 150 mV (kit 150), 3 sites (1.0x): all four goals,
# as do four other points (pfet W 0.9 L 0.25, a lever, is 3 % lower on the
# rule's figure, 0.053x and 0.414x, but needs 175 mV and 1.14x the delay).
# Its nfet at L 0.15 (off the nfet's bin edge) meets them too (0.059x,
# 0.448x, 175 mV): the goals do not rest on that bin.
declare_cell ils_hd__invlp_1 Y {!$A}                              inv_1  base ils_hd__inv_1  size {pfet {w 1.0 l 0.22} nfet {w 0.42 l 0.18}}
# buflp_1: pfet W 1.0 L 0.22, nfet W 0.42 L 0.18: tt 0.069 pA (0.045x),
# ss 2.770 pA (0.651x), 150 mV (kit 125), 4 sites (1.33x): tt and lowest
# supply met, the sweep's best.  ss missed at every point: each state
# reverse-biases one pfet drain and one nfet drain (2.6 pA at the least,
# pfets W 0.79: then tt 0.13x to 0.22x); the levers give 0.61x to 0.63x (pfets
# W 0.84 to 0.9 at L 0.25, the first stage's pfet at W 0.79).  Area
# missed: no long-L pfet fits the kit's 3 sites (only the schematic's
# L 0.15 pfets do).
declare_cell ils_hd__buflp_1 X {$A}                               buf_1  base ils_hd__buf_1  size {pfet {w 1.0 l 0.22} nfet {w 0.42 l 0.18}}
# halp_1: pfet W 0.9 L 0.25, nfet W 0.42 L 0.18 (a lever): tt 0.215 pA
# (0.044x), ss 5.467 pA (0.579x), 175 mV (kit 150), 11 sites (1.1x): tt,
# lowest supply and area met; ss missed at every point (the sweep's best,
# pfet W 1.0 L 0.22: 0.035x, 0.666x, 150 mV, 12 sites; the inner stages'
# pfets at W 0.79: 0.596x).
declare_cell ils_hd__halp_1 {COUT SUM} {{$A && $B} {($A + $B) % 2 == 1}} ha_1 base ils_hd__ha_1 size {pfet {w 0.9 l 0.25} nfet {w 0.42 l 0.18}}
# falp_1: the paper's 40-device structure (fa_1's schematic), pfet W 1.0
# L 0.22, nfet W 0.42 L 0.18: tt 0.274 pA (0.057x), ss 13.51 pA (1.29x),
# 200 mV (kit 150), 33 sites (2.06x): tt met, as at every point with W 1.0
# pfets from L 0.22 (one goal at best); within 2 % of the lowest leakage
# (pfet L 0.25: 0.020x, 1.27x) and 25 mV lower.  Its five stages have about
# twice the kit fa_1's reverse-biased drains (ss 1.27x at best) and area
# (fa_1 itself is 32 sites, 2.0x; 27 sites at the least, pfet L 0.20 with
# the drawn nfets); 150 mV only with its pfets at L 0.18, where tt is
# 0.29x.
declare_cell ils_hd__falp_1 {COUT SUM} {{$A + $B + $CIN >= 2} {($A + $B + $CIN) % 2 == 1}} fa_1 base ils_hd__fa_1 size {pfet {w 1.0 l 0.22} nfet {w 0.42 l 0.18}}
# tw2111lp_1: pfet W 1.0 L 0.25, nfet W 0.42 L 0.18: tt 0.040 pA (0.016x
# its kit network extracted, 2.44 pA), ss 3.543 pA (0.294x of 12.07 pA),
# 200 mV (network 200), 12 sites (1.0x the network's): all four goals,
# the sweep's best; pfet W 0.9 L 0.25 (a lever) 0.046x, 0.290x, 13 sites.
declare_cell ils_hd__tw2111lp_1 X {2*$A + $B + $C + $D >= 3}      maj3_1 base ils_hd__tw2111_1 size {pfet {w 1.0 l 0.25} nfet {w 0.42 l 0.18}}
# tw22111lp_1: the output pfet XM19 W 1.0 L 0.25, the network's pfets
# XM10 to XM18 (three in series on its longest path) W 0.9 L 0.20, nfets
# W 0.42 L 0.18 (a per-stage lever, scripts/study/lp_levers_vmin.tcl): tt
# 0.350 pA (0.084x its kit network extracted, 4.16 pA), ss 6.633 pA
# (0.487x of 13.61 pA), 175 mV (network 150), 18 sites (1.12x): all four
# goals, by thin margins, the only point of 28 that meets them.  With
# every pfet at one size each point misses one (W 1.0 L 0.25, the sweep's
# best, 20 sites: 225 mV; L 0.20: ss 0.505x); of the other per-stage
# points, the network's pfets at W 0.79 L 0.25 need 225 mV, at W 0.79
# L 0.20 give tt 0.142x.
declare_cell ils_hd__tw22111lp_1 X {2*$A + 2*$B + $C + $D + $E >= 4} maj3_1 base ils_hd__tw22111_1 size {pfet {w 1.0 l 0.25} nfet {w 0.42 l 0.18} {XM10 XM11 XM12 XM13 XM14 XM15 XM16 XM17 XM18} {w 0.9 l 0.20}}
# fa_2 (specification S3.4): a mirror adder, three stages on every path: Cb =
# MAJI(A, B, CIN) (A B in series, CIN in series with A||B; p 0.79,
# n 0.65), Sb = !(Cb (A + B + CIN) + A B CIN) (p 0.79, n 0.42), COUT = !Cb
# and SUM = !Sb through x2 inverters (p 2.0 um, n 1.3 um, folded into
# 1.0/0.65 um fingers).  fa_1's threshold form (Fig. 9(a)) at x2 needed six
# stages on SUM's path (CIN->SUM 2.2x the kit's fa_2 on the same bench)
declare_cell ils_hd__fa_2 {COUT SUM} {{$A + $B + $CIN >= 2} {($A + $B + $CIN) % 2 == 1}} fa_2
# release 3 (specification S3.7): Schmitt triggers, the six-transistor static CMOS
# stage (two pfets in series VPWR to the output, two nfets output to VGND,
# all gated by A; a feedback nfet from the nfet stack's middle node to VPWR
# and a feedback pfet from the pfet stack's middle node to VGND, both gated
# by the stage output).  schmittinv_1 drives Y straight from the stage, its
# stacks twice inv_1's widths (the lower leakage of the two ways to drive
# like inv_1, docs/history.md, "the Schmitt-trigger cells"); schmittbuf_1 is a minimum-width stage then an inverter
# of inv_1's size.
# `schmitt 1`: the hysteresis bench (scripts/sim/hysteresis.tcl) takes it
declare_cell ils_hd__schmittinv_1 Y {!$A} inv_1 schmitt 1
declare_cell ils_hd__schmittbuf_1 X {$A}  buf_1 schmitt 1
# release 3, the paper's current-summing threshold gate (section 4, Fig. 7;
# section 5, k = 1.5: the three-input majority).  Inputs A B C switch
# unit current sources (pfet_01v8_hvt W 0.42 L 0.15, on when the input is
# 0) into the summing line S; the threshold device (nfet_01v8, gate VGG,
# W 0.63 = 1.5 x the unit 0.42, L 0.5) draws 1.5 I0 out of it; a
# pseudo-nMOS inverter (load pfet W 0.42 L 0.15, its gate held low by a
# diode-connected nfet as in tiehi_1; driver nfet W 0.42 L 0.5, so its
# inversion voltage is VGG) gives X.  VGG is a bias input, not part of the
# function, and enters on met2 on its own track (docs/guide.md, "The
# current-summing gate").
# Operating points (scripts/sim/csth.tcl, make test): VGG "unit" is the
# paper's rule (the unit nfet carries the unit source's current I0); VDD
# 0.625 V gives I0 = 10 nA (the paper: 600 mV, 390 mV in its 0.35 um
# process).  At 1.8 V the unit-match VGG (1.42 V) fails (the summing line
# cannot rise above it with one source on); VGG 1.25 V works with the
# reduced swing stated here.  bias_v: VGG at each Liberty corner (unit
# match, checked by the bench, but tt_025C_1v80: stated).
declare_cell ils_hd__csth3_1 X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1 bias {VGG} pin_layer {VGG met2} \
    operating {
        tt_0v625 {corner tt temp 25 vdd 0.625 vgg unit i0 {9e-9 11e-9} xlow 0.1 xhigh 0.9 slow 0.2 imax 3}
        ss_100C_0v625 {corner ss temp 100 vdd 0.625 vgg unit xlow 0.1 xhigh 0.9 slow 0.2 imax 3}
        tt_1v80 {corner tt temp 25 vdd 1.8 vgg 1.25 xlow 0.4 xhigh 0.9 slow 1.0 imax 3}
    } \
    bias_v {
        tt_025C_1v80 {VGG 1.25} ss_100C_1v60 {VGG 1.3275} ff_n40C_1v95 {VGG 1.4195}
        tt_025C_0v60 {VGG 0.464} ss_n40C_0v60 {VGG 0.3635}
    } bias_rule {tt_025C_1v80 stated}
