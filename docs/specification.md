# The specification of the library ils_hd

What the library `ils_hd` is, what it holds and every figure it must
reach, in one place. Each part has a numbered section (`S1`, `S1.2`, ...).
Every target of `cells/targets.tcl` cites its section in its `source`
(`specification S4.1 (...)`), and `tests/unit/test_unmet.tcl` fails when
a target cites a section this document does not have, or a section that
does not name the target. Figures here are bounds: what is required.
What the library measures against them is in `reports/` and the figures
not yet met are the rows of `reports/unmet.md`. How ilsynth builds and
checks a cell is in `docs/guide.md`; what each release brought is in
`docs/history.md`.

## S1 The library and how it is specified

### S1.1 Scope

`ils_hd` is a library of threshold-logic standard cells for SKY130
(sky130A), laid out on the template of the kit's `sky130_fd_sc_hd`
library (S2) and used beside it in an OpenROAD-flow-scripts sky130hd
design. Its cells are built by ilsynth from their xschem schematics. It
serves the always-on domain of sensor-node tiles: the logic that stays
powered while a tile sleeps, where standby leakage decides and the clock
is slow. A cell is judged first on standby leakage (S4), then on area
(S5), delay and drive (S6) and energy, always against the kit's own
cells.

### S1.2 Terms

- **Kit cell**: a cell of `sky130_fd_sc_hd`. The **nearest kit cell** of
  a cell is the one its declaration names (`cells/cells.tcl`, S3): the
  kit cell of the same function and drive, or, where the kit has no cell
  of that function, the kit cell whose pin and drive conventions it
  follows.
- **Kit network**: for a cell whose function no kit cell has, its
  reference is the smallest network of kit cells of the same function
  that `scripts/kitnet.tcl` finds (Yosys and ABC on the kit's tt
  Liberty, ORFS sky130hd's `DONT_USE_CELLS` left out, widths from the
  kit LEF); `reports/kitnet.md` names each network. The cells of
  `reports/kitnet.tsv` are judged against their network, never against
  their named kit cell.
- **Standard cell**: a cell built from its own schematic. **lp variant**:
  a cell built from a standard cell's schematic with longer pfets and
  narrow long nfets (`base` and `size` in its declaration, S3.9).
- **Like for like**: the kit cell, or the kit cells of a network,
  extracted from the kit's own layout exactly as ours are (devices, R and
  C), beside the kit's SPICE netlist, which has no junction areas.
- **Standby leakage**: the supply current of a cell at rest, per input
  state, of the cell extracted with R and C; a cell's figure is the mean
  over its input states.
- **Lowest supply**: the lowest supply, in 25 mV steps from 1.80 V down
  at tt 25 C, from which every higher step keeps every input state's
  output within 10 % of its rail (a DC sweep of the extracted cell).
- **Bound**: a target's figure is met when it is at most (`cmp le`) or
  at least (`cmp ge`) its bound. A figure that cannot be measured is not
  met.

### S1.3 How a figure is declared and judged

Every figure of this specification is one target of `cells/targets.tcl`:
what is measured (`figure`), how `scripts/unmet.tcl` measures it
(`measure`), its comparison and bound (`cmp`, `bound` or one bound per
cell in `bounds`, `unit`), its section here (`source`) and the report
that holds its detail (`report`). `make test` measures every target from
the files it has just written and writes each figure not met as a row of
`reports/unmet.md`; `.ci/run` prints that list, and
`make release VERSION=x.y` refuses while it holds a row. A missed figure
stays a row: no bound, bench or tolerance is changed to make it pass.
Parts of this specification not built yet are rows too (S15).

### S1.4 References

- "Threshold-logic systems consisting of subthreshold MOS circuits": the
  threshold gates (section 2, threshold logic and its circuits), the bias
  of the current-summing gate (section 3, subthreshold supply circuits),
  the current-summing gate (section 4), the majority gates built from
  threshold gates (section 5) and the adders (section 6, Fig. 9: the full
  adder, the 8-bit ripple-carry and carry-lookahead adders).
- "Collision-based fusion gate": the supply against operating frequency
  of a unit gate at low supply, behind the low-supply corners (S7.1).
- The SKY130 process design kit (sky130A), its `sky130_fd_sc_hd` library
  and its design rules; OpenROAD-flow-scripts, platform sky130hd.

## S2 The template

### S2.1 Rows and sites

A cell is one hd row high, 2.72 um, and a whole number of hd sites wide,
each site 0.46 um (`src/tech.tcl`: `cell_h`, `site_w`). Every shape is on
the 0.005 um grid. Cells abut on either side and rows mirror in Y, as
the kit's cells do; a cell is correct between any two cells of the
library or of the kit, in either orientation (S10.1).

### S2.2 Rails, wells, implants and taps

- Rails: met1 0.48 um wide centred on the cell's bottom edge (VGND,
  y = 0) and top edge (VPWR, y = 2.72), over li1 rails the whole width of
  the cell, with an mcon on every hd track, so abutting cells join.
- Bodies: every nfet's body is VNB, every pfet's VPB; VNB is labelled on
  the pwell under the VGND rail and VPB on the nwell under the VPWR rail,
  as in the kit's cells.
- Wells and implants: the nwell starts at y = 1.305 (the kit's hd
  template) and runs 0.19 um past the top edge, where mirrored rows share
  it; the n and p implants run across the full width, 0.19 um past the
  rails.
- Taps: a cell holds no well tap. The wells are tapped by the kit's
  `tapvpwrvgnd_1` in the row (ORFS sky130hd places them in a checkerboard
  14 um apart); every diffusion must lie within 15 um of a tap (LU.2,
  LU.3). Each cell is checked between two taps, and in the abutment
  array (S10.1).
- Poly contacts at a cell edge run their npc to the edge in the band
  where the kit cells run theirs (y 0.975 to 1.345), so it joins any
  neighbour's there.

### S2.3 Devices

- Only two devices: `sky130_fd_pr__nfet_01v8` and
  `sky130_fd_pr__pfet_01v8_hvt`. Any other device (an lvt nfet, a
  resistor) is a bad input.
- W at least 0.42 um; a device wider than one finger allows (nfet
  0.65 um, pfet 1.00 um) is folded into equal fingers.
- L 0.15 um in the standard cells unless the schematic says otherwise;
  the lp variants' lengths are declared (S3.9).
- The contacted gate pitch is 0.43 um; a diffusion break takes 0.52 um
  (difftap.3). Every rule number ilsynth draws with is in `src/tech.tcl`
  beside the kit's rule name.

### S2.4 Routing and pins

- Inside a cell, nets run on li1 (and poly). Where li1 alone cannot
  route a cell, a net may run a met1 strap on one of the hd met1 tracks
  between the rails (y 0.51 to 2.21), through mcons.
- A signal pin is an li1 pad 0.17 um square centred on an hd li1 track
  (x 0.23 + 0.46 i, y 0.17 + 0.34 j), or the net's met1 where the net has
  a met1 strap. Every signal pin must be reachable by the block router
  (S8.6).
- A bias port (not part of the function, S3.8) may be declared on met2:
  a via stack on its hd track and a met2 strip 0.26 um wide along that
  track from y 0.17 to 2.55.
- Ports: the signal ports of the schematic, and VPWR, VGND, VPB, VNB.

### S2.5 What a cell is made of

- Its xschem schematic (`cells/NAME.sch`) is its only source.
- Its declaration in `cells/cells.tcl`, written once and independently of
  the schematic: its outputs and the function of each, its nearest kit
  cell, and where they apply its base cell and sizes (lp variants), its
  hysteresis (`schmitt 1`), its bias ports, their layer, its operating
  points and its bias at each corner.
- ilsynth checks the schematic against the template and the declaration,
  folds the devices, orders each stage along Euler paths, places and
  routes the cell on li1 and writes it through Magic. A bad input is one
  line on stderr, a non-zero exit and no partial cell.
- The search is bounded by a count of tries (`--budget`, default 20000),
  never by seconds: the same schematic gives the same layout and the same
  GDS bytes on every machine.

## S3 The cells

Pins are inputs -> outputs (besides VPWR, VGND, VPB, VNB). In a
function, [sum >= k] is 1 when the weighted sum of the inputs at 1
reaches k, and MAJ is the majority. x1, x2 and x4 are drives as the kit's
`_1`, `_2` and `_4`. The library holds 38 cells.

### S3.1 Release 1

| cell | pins | function | drive | nearest kit cell | from the paper |
|---|---|---|---|---|---|
| `ils_hd__inv_1` | A -> Y | Y = !A | x1 | inv_1 | |
| `ils_hd__inv_2` | A -> Y | Y = !A | x2 | inv_2 | |
| `ils_hd__buf_1` | A -> X | X = A | x1 | buf_1 | |
| `ils_hd__maj3_1` | A B C -> X | X = MAJ(A, B, C) = AB + AC + BC | x1 | maj3_1 | section 5 (k = 1.5) |
| `ils_hd__maji3_1` | A B C -> Y | Y = !MAJ(A, B, C) | x1 | maj3_1 (no inverting kit majority) | sections 5 and 6 (the full adder's gate) |
| `ils_hd__tw211_1` | A B C -> X | X = [2A + B + C >= 1.5] = A + BC | x1 | a21o_1 | section 2 (weights 2, 1, 1) |

The majority cells are the self-dual pairwise form, one CMOS stage and an
output inverter (maj3_1) or the stage alone (maji3_1). Their lp variants,
maj3lp_1, maji3lp_1 and tw211lp_1, are in S3.9.

### S3.2 Release 2: at-least-k-of-N threshold gates

After "Threshold-logic systems consisting of subthreshold MOS circuits",
section 2 (X = 1 when the number of inputs at 1 exceeds k) and section 5
(k = N/2 with N odd is the majority). Each is one complex CMOS stage and
an output inverter. No kit cell has these functions: the reference is the
kit network (S1.2); maj3_1 is named for pin and drive conventions.

| cell | pins | function | drive | kit reference |
|---|---|---|---|---|
| `ils_hd__th2of4_1` | A B C D -> X | X = [A + B + C + D >= 2] | x1 | kit network |
| `ils_hd__th3of4_1` | A B C D -> X | X = [A + B + C + D >= 3] | x1 | kit network |
| `ils_hd__maj5_1` | A B C D E -> X | X = [A + B + C + D + E >= 3] | x1 | kit network |

### S3.3 The weighted gates of the carry-lookahead adder

Two weighted threshold gates the paper's carry-lookahead adder needs
("Threshold-logic systems consisting of subthreshold MOS circuits",
section 6, Fig. 9; the adder is S13). Both are self-dual, so both networks
have one topology. No kit cell has either function: the reference is the
kit network.

| cell | pins | function | drive | kit reference |
|---|---|---|---|---|
| `ils_hd__tw22111_1` | A B C D E -> X | X = [2A + 2B + C + D + E >= 4] = MAJ(A, B, MAJ(C, D, E)): the carry out of two bits | x1 | kit network |
| `ils_hd__tw2111_1` | A B C D -> X | X = [2A + B + C + D >= 3] = A(B + C + D) + BCD: the threshold full adder's sum with both carries known (A = !cout) | x1 | kit network |

### S3.4 Release 2: adders

| cell | pins | function | drive | nearest kit cell | structure |
|---|---|---|---|---|---|
| `ils_hd__fa_1` | A B CIN -> COUT SUM | COUT = [A + B + CIN >= 2], SUM = (A + B + CIN) mod 2 | x1 | fa_1 | the paper's full adder (section 6, Fig. 9(a)): Cb = MAJI(A, B, CIN), COUT = !Cb, Mb = MAJI(A, B, Cb), Cn = !CIN, SUM = MAJI(COUT, Cn, Mb); five stages |
| `ils_hd__ha_1` | A B -> COUT SUM | COUT = AB, SUM = A xor B = [A + B - 2 COUT >= 1] | x1 | ha_1 | NAND2 and inverter for COUT; OAI21 and inverter for SUM, a threshold gate of weights 1, 1, -2 |
| `ils_hd__fa_2` | A B CIN -> COUT SUM | as fa_1 | x2 | fa_2 | a mirror adder, three stages on every path, x2 output inverters |

ABC maps single-output functions only: the adders reach a design through
the adder map `lib/ils_hd_adders.v` (S8.3) or by hand.

### S3.5 Release 2: tie cells

| cell | pins | function | drive | nearest kit cell |
|---|---|---|---|---|
| `ils_hd__tiehi_1` | -> HI | HI = 1 | x1 | conb_1 |
| `ils_hd__tielo_1` | -> LO | LO = 0 | x1 | conb_1 |

Each drives its output through a pfet (tiehi) or nfet (tielo) whose gate
a diode-connected device holds off its rail; no output is wired to a
rail.

### S3.6 Release 2: drives

The output stage twice or four times the x1 cell's (p 2.0 / 4.0 um,
n 1.3 / 2.6 um, folded into 1.0 / 0.65 um fingers, as the kit's x2 and x4
cells), the stage driving it sized for it at the kit cell's middle slew
and load. maji3_2 drives through two inverters after its majority
network.

| cell | pins | function | drive | nearest kit cell |
|---|---|---|---|---|
| `ils_hd__inv_4` | A -> Y | Y = !A | x4 | inv_4 |
| `ils_hd__buf_2` | A -> X | X = A | x2 | buf_2 |
| `ils_hd__buf_4` | A -> X | X = A | x4 | buf_4 |
| `ils_hd__maj3_2` | A B C -> X | X = MAJ(A, B, C) | x2 | maj3_2 |
| `ils_hd__maj3_4` | A B C -> X | X = MAJ(A, B, C) | x4 | maj3_4 |
| `ils_hd__maji3_2` | A B C -> Y | Y = !MAJ(A, B, C) | x2 | maj3_2 |
| `ils_hd__tw211_2` | A B C -> X | X = [2A + B + C >= 1.5] | x2 | a21o_2 |

inv_2 (S3.1) and fa_2 (S3.4) are judged with the drives (S6).

### S3.7 Release 3: Schmitt triggers

The six-transistor static CMOS Schmitt stage: two pfets in series from
VPWR to the stage output, two nfets in series from the output to VGND,
all gated by A; a feedback nfet from the nfet stack's middle node to
VPWR and a feedback pfet from the pfet stack's middle node to VGND, both
gated by the stage output. Declared `schmitt 1`.

| cell | pins | function | drive | nearest kit cell | structure |
|---|---|---|---|---|---|
| `ils_hd__schmittinv_1` | A -> Y | Y = !A, with hysteresis | x1 | inv_1 | the stage drives Y; its stacks twice inv_1's widths |
| `ils_hd__schmittbuf_1` | A -> X | X = A, with hysteresis | x1 | buf_1 | a minimum-width stage, then an inverter of inv_1's size |

Their hysteresis is S12.1. Their functions are a plain inverter's and
buffer's, so synthesis must not pick them (S3.10).

### S3.8 Release 3: the current-summing gate

`ils_hd__csth3_1`, A B C VGG -> X, X = MAJ(A, B, C), x1, nearest kit cell
maj3_1: the current-summing threshold gate of "Threshold-logic systems
consisting of subthreshold MOS circuits", section 4 (Fig. 7), at k = 1.5
as section 5 builds the three-input majority. Inputs A, B, C switch unit
current sources (pfet_01v8_hvt W 0.42 L 0.15, on when the input is 0)
into the summing line S; the threshold device (nfet_01v8, gate VGG,
W 0.63 = 1.5 times the unit 0.42, L 0.5) draws 1.5 I0 out of it; a
pseudo-nMOS inverter (load pfet W 0.42 L 0.15, its gate held low by a
diode-connected nfet as in tiehi_1; driver nfet W 0.42 L 0.5) gives X.

- VGG is a bias input, not part of the function, on met2 (S2.4). At
  "unit" it is the paper's rule (section 3: the supply circuit sets VGG
  so that a unit nfet carries the unit source's current I0).
- Operating points (`operating` in `cells/cells.tcl`), each a bound its
  bench (S12.2) holds in every input state:

| point | corner | supply | VGG | X low at most | X high at least | S low where X = 1 at most | static current at most | unit current |
|---|---|---|---|---|---|---|---|---|
| tt_0v625 | tt 25 C | 0.625 V | unit | 0.1 VDD | 0.9 VDD | 0.2 V | 3 I0 | 9 to 11 nA |
| ss_100C_0v625 | ss 100 C | 0.625 V | unit | 0.1 VDD | 0.9 VDD | 0.2 V | 3 I0 | |
| tt_1v80 | tt 25 C | 1.8 V | 1.25 V (stated) | 0.4 VDD (reduced swing) | 0.9 VDD | 1.0 V | 3 I0 | |

- Bias at each Liberty corner (`bias_v`): VGG 1.25 V at tt_025C_1v80
  (stated), and the unit-match level elsewhere: 1.3275 V at
  ss_100C_1v60, 1.4195 V at ff_n40C_1v95, 0.464 V at tt_025C_0v60,
  0.3635 V at ss_n40C_0v60.
- Synthesis must not pick it (its bias must be wired by hand, S3.10).

### S3.9 The lp variants: the always-on family

Each lp variant is its base cell's schematic built with the declared
sizes, named with the kit's `lp` suffix (as in `clkinvlp`), with the base
cell's pins, function, drive (x1) and kit reference. Every nfet is
W 0.42 L 0.18; the pfets are as below. With the always-on family a block
can be built from lp cells alone.

| cell | base | pfets W / L um | kit reference |
|---|---|---|---|
| `ils_hd__maj3lp_1` | maj3_1 | 0.79 / 0.25 | maj3_1 |
| `ils_hd__maji3lp_1` | maji3_1 | 1.0 / 0.18 | maj3_1 |
| `ils_hd__tw211lp_1` | tw211_1 | 1.0 / 0.22 | a21o_1 |
| `ils_hd__th2of4lp_1` | th2of4_1 | 1.0 / 0.18 | kit network |
| `ils_hd__th3of4lp_1` | th3of4_1 | 1.0 / 0.22 | kit network |
| `ils_hd__maj5lp_1` | maj5_1 | 1.0 / 0.22 | kit network |
| `ils_hd__invlp_1` | inv_1 | 1.0 / 0.22 | inv_1 |
| `ils_hd__buflp_1` | buf_1 | 1.0 / 0.22 | buf_1 |
| `ils_hd__halp_1` | ha_1 | 0.9 / 0.25 | ha_1 |
| `ils_hd__falp_1` | fa_1 (the paper's 40-device full adder) | 1.0 / 0.22 | fa_1 |
| `ils_hd__tw2111lp_1` | tw2111_1 | 1.0 / 0.25 | kit network |
| `ils_hd__tw22111lp_1` | tw22111_1 | output pfet XM19 1.0 / 0.25, network pfets XM10 to XM18 0.9 / 0.20 | kit network |

An lp cell is for the always-on domain; everywhere else its standard twin
is faster and smaller. Its gains at tt rest partly on particular model
bins (pfet_01v8_hvt W 0.79 to 1.0 at L 0.18 to 0.25, nfet_01v8 W 0.42 at
L 0.18): a modelling risk the datasheets and `reports/lp_always_on.md`
state. Its goals are S4.3, S4.4, S4.6, S4.7 and S5.2.

### S3.10 Swap families and cells synthesis must not pick

- Each cell's `cell_footprint` and `user_function_class` are its swap
  family (`ils_maj3` for maj3_1 and its drives); an lp variant has its
  own (`ils_maj3lp`), so the resizer never swaps an lp cell for its
  leakier twin.
- schmittinv_1, schmittbuf_1 and csth3_1 carry `dont_use : true` in every
  Liberty: they are instantiated by name.

## S4 Standby leakage and lowest supply

Leakage is measured at tt 25 C 1.8 V and at ss 100 C 1.6 V, per input
state of each cell extracted with R and C, the mean over the states
against the same mean of the reference (`reports/leakage.csv`).

### S4.1 Standard cells against the kit's netlist

Targets `leak_tt_standard`, `leak_ss_standard`.

- Figure: standby leakage, ours / the nearest kit cell from the kit's
  SPICE netlist, per standard cell with a kit counterpart.
- Bound: at most 0.5x at tt and at most 0.5x at ss 100 C.
- Reason: the user's first criterion; a cell of the always-on domain must
  leak at most half the kit cell it replaces.
- Report: `reports/sim.md`.

### S4.2 Standby leakage of the standard cells, like for like

Targets `leakx_tt_standard`, `leakx_ss_standard`.

- Figure: standby leakage, ours / the nearest kit cell extracted from
  its own layout like ours.
- Bound: at most 0.5x at tt; at most 1.0x at ss 100 C.
- Reason: the kit's netlist has no junction areas and reads low at ss
  against any extracted cell; like for like, a standard cell must still
  halve the kit's leakage at tt and never exceed it at ss.
- Report: `reports/sim.md`.

### S4.3 lp variants against the kit's netlist

Targets `leak_tt_lp`, `leak_ss_lp`.

- Figure: standby leakage, lp variant / the nearest kit cell from the
  kit's SPICE netlist.
- Bound: at most 0.25x at tt and at most 0.25x at ss 100 C.
- Reason: an lp variant exists only to leak less; it must leak a quarter
  of the kit cell at both corners.
- Report: `reports/longl.md`.

### S4.4 Standby leakage of the always-on family, like for like

Targets `leakx_tt_lp`, `leakx_ss_lp`.

- Figure: standby leakage, lp variant / the nearest kit cell extracted
  from its own layout like ours.
- Bound: at most 0.1x at tt; at most 0.5x at ss 100 C.
- Reason: a user of the always-on domain judges every cell first on
  standby leakage against the kit's own cell extracted the same way; the
  always-on family's goals (the first like-for-like goals were 0.25x and
  1.0x).
- Report: `reports/longl.md`.

### S4.5 Cells with no kit counterpart, against the kit network

Targets `kitnet_leak_tt_standard`, `kitnet_leak_ss_standard`,
`kitnet_leak_tt_lp`, `kitnet_leak_ss_lp`.

- Figure: standby leakage of a cell of `reports/kitnet.tsv` / its kit
  network's, the network simulated as a whole from the kit's SPICE
  netlist.
- Bound: standard cells at most 0.5x at tt and at ss 100 C; lp variants
  at most 0.25x at tt and at ss 100 C.
- Reason: the library's leakage bounds (S4.1, S4.3) applied to a cell no
  kit cell matches, against the smallest kit network of its function.
- Report: `reports/kitnet.md`.

### S4.6 The always-on family against the kit network, like for like

Targets `kitnet_leakx_tt_lp`, `kitnet_leakx_ss_lp`.

- Figure: standby leakage, lp variant / its kit network with the network's
  kit cells extracted from their own layouts like ours.
- Bound: at most 0.1x at tt; at most 0.5x at ss 100 C.
- Reason: the always-on family's goals (S4.4) for a cell no kit cell
  matches.
- Report: `reports/kitnet.md`.

### S4.7 Lowest supply of the lp variants

Target `vmin_lp`.

- Figure: the lp variant's DC lowest supply (S1.2) minus its kit cell's,
  or its kit network's, both extracted.
- Bound: at most 25 mV.
- Reason: the long-L devices that cut leakage raise the lowest supply; an
  lp cell must still work wherever its kit reference does, within one
  step of the sweep.
- Report: `reports/sim.md`.

## S5 Area

### S5.1 Width of the standard cells

Target `width_standard`.

- Figure: cell width / the nearest kit cell's width (kit LEF), per
  standard cell with a kit counterpart.
- Bound: at most 1.0x.
- Reason: a cell that replaces a kit cell must fit its place.
- Report: `reports/cells.md`.

### S5.2 Area of the lp variants

Target `area_lp`.

- Figure: lp variant area / the nearest kit cell's area (kit LEF).
- Bound: at most 1.25x.
- Reason: the always-on family's area goal (first 1.5x): long gates cost
  width, but an always-on block must not grow much.
- Report: `reports/cells.md`.

### S5.3 Area against the kit network

Targets `kitnet_area_standard`, `kitnet_area_lp`.

- Figure: cell area / its kit network's (the network's kit LEF widths
  summed; both one row high).
- Bound: standard cells at most 0.7x; lp variants at most 1.25x.
- Reason: a threshold gate must be clearly smaller than the kit cells
  that would build its function; an lp variant keeps the always-on
  family's area goal (S5.2) against the same reference.
- Report: `reports/kitnet.md`.

### S5.4 The release-1 cells keep their widths

Target `sites_release1`.

- Figure: sites of each release-1 cell and of its lp variant.
- Bound, in sites: inv_1 3, inv_2 3, buf_1 3, maj3_1 8, maji3_1 7,
  tw211_1 6, maj3lp_1 15, maji3lp_1 13, tw211lp_1 10.
- Reason: no regression: a change of the generator must never widen a
  cell of release 1.
- Report: `reports/cells.md`.

### S5.5 The release-2 adders and tie cells

Target `sites_release2`.

- Figure: sites of fa_1, ha_1, tiehi_1 and tielo_1.
- Bound, in sites: fa_1 20, ha_1 10, tiehi_1 3, tielo_1 3.
- Reason: the adders a block is built from must be dense, and the ties
  as small as the kit's conb_1.
- Report: `reports/cells.md`.

## S6 Drive strength

The drives of S3.6 with inv_2 and fa_2, against their kit cell's tt
Liberty at the middle point of the kit cell's slew and load tables, worst
arc and edge (`lib/ils_hd__tt_025C_1v80.lib`).

### S6.1 Delay of the drives

Target `drive_delay`.

- Figure: delay, ours / the kit cell's.
- Bound: at most 1.1x.
- Reason: a drive swapped in for the kit's must be as fast, within 10 %.
- Report: `lib/ils_hd__tt_025C_1v80.lib`.

### S6.2 Output transition of the drives

Target `drive_transition`.

- Figure: |ours / the kit cell's - 1| for the rise and fall transitions.
- Bound: at most 10 %.
- Reason: a drive must shape its edges as the kit's does, neither weaker
  nor needlessly stronger.
- Report: `lib/ils_hd__tt_025C_1v80.lib`.

## S7 Corners and supplies

### S7.1 The five corners

| corner (Liberty) | process | temperature | supply | use |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 25 C | 1.80 V | the nominal corner: blocks, the Verilog delays, the drives (S6) |
| ss_100C_1v60 | ss | 100 C | 1.60 V | slow nominal |
| ff_n40C_1v95 | ff | -40 C | 1.95 V | fast nominal |
| tt_025C_0v60 | tt | 25 C | 0.60 V | the always-on domain's low supply; csth3_1; STA of the adders at low supply (S13.7) |
| ss_n40C_0v60 | ss | -40 C | 0.60 V | the slow corner at low supply |

Models: the kit's `sky130.lib.spice` sections tt, ss and ff. The kit's
hd Liberty reaches down to 1.28 V only: the two 0.6 V corners have no kit
counterpart. The low supply serves the always-on domain, where a slow
clock lets the supply fall (the supply against operating frequency of a
unit gate at low supply: "Collision-based fusion gate"). The benches
besides the Liberty take: leakage at tt 25 C 1.8 V and ss 100 C 1.6 V
(S4); the lowest supply at tt 25 C (S1.2); hysteresis at the first four
corners (S12.1); the current-summing gate at 0.625 V and 1.8 V (S3.8).

### S7.2 Every cell at the nominal-supply corners

Targets `liberty_nominal_cells_tt`, `liberty_nominal_cells_ss`,
`liberty_nominal_cells_ff`.

- Figure: per cell, 1 when the tt_025C_1v80, ss_100C_1v60 or
  ff_n40C_1v95 Liberty leaves it out (a cell that cannot work there,
  named with its reason in the file's header), else 0.
- Bound: 0 (every cell in every nominal-supply Liberty).
- Reason: every new cell passes every gate the release-1 cells pass,
  among them a Liberty at tt, ss and ff at nominal supply.
- Report: `reports/characterisation.md`.

### S7.3 Every cell at the low-supply corners

Targets `liberty_lv_cells_tt`, `liberty_lv_cells_ss`.

- Figure: per cell, 1 when the tt_025C_0v60 or ss_n40C_0v60 Liberty
  leaves it out (at tt: it cannot drive even the smallest load within the
  corner's max_transition; at ss: its output does not settle within 1 %
  of the rail), else 0.
- Bound: 0 (every cell in both low-supply Liberty files).
- Reason: the always-on domain runs at low supply, which the kit's
  Liberty does not reach; each cell must be timed there.
- Report: `reports/characterisation.md`.

## S8 The views

All committed in `lib/`, regenerated by `make views` from the built cells
and equal to the regenerated files (S10.2).

### S8.1 LEF

`lib/ils_hd.lef`: one MACRO per cell, site unithd, written from the
layouts; a signal pin on li1, or on met1 where its net runs a met1 strap,
the li1 under it an obstruction; a bias pin on met2 (`USE ANALOG`). It
agrees with Magic's `lef write` and reads in OpenROAD without a warning.

### S8.2 Liberty

`lib/ils_hd__CORNER.lib` at the five corners of S7.1: NLDM 7x7 tables
(at nominal supply the kit's indices for the nearest kit cell; at 0.6 V a
slew index from our inv_1's fastest to slowest edge at that corner, 7
points geometric, and the kit's loads), pin capacitance, internal power
and leakage per state, characterised with ngspice from the extracted
cells. max_transition 1.5 ns at nominal supply (the top of the slew
index at 0.6 V); an output's max_capacitance the load at which its
slowest transition reaches max_transition. The group without `when`
holds the worst sensitising side-input state; a state more than 5 %
under it gets its own group with `when` and `sdf_cond`. Multi-output
cells carry every input-to-output arc with its `timing_sense`; tie cells
`function : "1"` or `"0"` and no arc; a bias pin is an input without arcs.
Swap families and `dont_use` as S3.10. A cell that cannot work at a
corner is named with its reason in that file's header (S7.2, S7.3).

### S8.3 Verilog models and the adder map

`lib/ils_hd.v`: a behavioural model of every cell from its declared
function, with specify delays from the tt Liberty (the 0.6 V Liberty for
a cell only characterised there); a bias pin is ignored.
`lib/ils_hd_adders.v`: the adder map with which Yosys builds its full and
half adders from `ils_hd__fa_1` and `ils_hd__ha_1`.

### S8.4 CDL and the LVS files

`lib/ils_hd.cdl`: every cell's schematic netlist in the conventions of
the kit's CDL (`*.PININFO`, `M` devices named by model, W and L in um).
`lib/netgen_ils_hd_fets.spice` and `lib/netgen_ils_hd.tcl` let netgen
compare a routed block's extraction with that CDL as it is written.

### S8.5 GDS

`build/gds/ils_hd.gds`, written by `make` (not committed): every cell,
the same bytes from the same schematics.

### S8.6 Pin access

Target `pin_access`.

- Figure: signal pins without an access point for the block router
  (OpenROAD `pin_access` on each cell alone, met1 to met5).
- Bound: 0 pins.
- Reason: every cell must be usable in a routed block; ORFS's global
  route stops at the first pin without access (DRT-0073).
- Report: the `make test` log (views_pin_access); `docs/guide.md`.

## S9 Accuracy of the Liberty

### S9.1 The characteriser on the kit's own cells

Targets `char_mean`, `char_worst`.

- Figure: the characteriser run on the kit's own cells (their layouts
  extracted as ours) against the kit's Liberty: |delay error| over the
  cell_rise and cell_fall tables, the mean and the worst.
- Bound: mean at most 5 %; worst at most 20 %.
- Reason: a Liberty of ours is only as good as the characteriser; on
  cells whose Liberty the kit gives, it must agree with it.
- Report: `reports/characterisation.md`.

### S9.2 Timing that holds in every input state

Target `liberty_states`.

- Figure: the group without `when` under the worst side-input state run
  in full (maj3_1, tw211_1, th2of4_1, maj5_1 at tt_025C_1v80): the largest
  shortfall over the table, per cell and entry type.
- Bound: at most 5 %.
- Reason: STA reads a group that names no state as every state; it must
  hold the worst (5 % is the spread past which a state gets its own
  group).
- Report: `reports/characterisation.md`.

### S9.3 The Liberty against an independent bench

Target `liberty_vs_bench`.

- Figure: Liberty entries outside the limits of a bench sharing no code
  with the characteriser (cell_rise and cell_fall, transitions, internal
  power, leakage per state, pin capacitance, timing_sense, function,
  max_capacitance, max_transition; the worst side state governs), points
  per cell, corner and entry, at the five corners; and planted Liberty
  copies the bench fails to reject.
- Bound: 0 points.
- Reason: a Liberty is checked entry by entry by a second, independent
  simulation; the bench's limits are in its header
  (`scripts/libcheck/bench.tcl`) and never widened to close a row.
- Report: `reports/libcheck.md`.

### S9.4 The reports' figures simulated a second time

Target `reports_vs_bench`.

- Figure: figures the reports state (the lowest supply; VT+, VT- and the
  hysteresis and its least over the corners; the static current per
  state and mean; the adders' longest-carry delays and lowest supply with
  right static levels) outside the independent bench's limits, rows per
  cell and figure; and planted report copies it fails to reject.
- Bound: 0 rows.
- Reason: every figure a report states is checked against a second
  simulation, as the Liberty is.
- Report: `reports/libcheck.md`.

## S10 Sign-off

### S10.1 Sign-off of a cell

A cell is signed off when every check of `make test` on it passes:

- its schematic within the template and its declaration (S2.5);
- Magic drc(full) with the cell placed between two `tapvpwrvgnd_1`;
- the abutment array: every cell between taps, every ordered pair of
  cells and of the kit's neighbours in normal and X-flipped orientation,
  two rows the second mirrored in Y, checked with Magic drc(full) and the
  kit's KLayout deck (feol, beol, offgrid);
- Magic extraction and netgen LVS against the schematic: "match
  uniquely", no property error (W and L within 1 %), and the port order
  of layout and schematic the same;
- its Euler ordering against the exhaustive minimum (S10.5);
- its R and C extraction simulated at tt and ss: its function in every
  input state, its leakage per state (S4) and its lowest supply (S4.7);
  the Schmitt triggers' hysteresis (S12.1) and a bias cell's own bench
  (S12.2);
- originality: its layout XORed against the kit cells of its width;
- its views (S10.2).

### S10.2 Sign-off of the views

- Each view regenerated from the build equals the committed file (LEF,
  the five Liberty files, CDL).
- The LEF agrees with Magic's `lef write` and reads in OpenROAD without a
  warning; every signal pin has an access point (S8.6).
- Yosys and OpenSTA read every Liberty; OpenSTA times a path through
  every cell; every Liberty function equals the declared one; one arc per
  cell re-simulated between grid points agrees with the table within
  10 %; no lp cell shares a swap family with a cell of another family.
- The Verilog models agree with the declared functions (Icarus, every
  input state).
- The independent bench (S9.3, S9.4).

### S10.3 Sign-off of a block

Every design under `flow/` (`flow/DESIGN/config.mk`: ils_adder8,
ils_adders, ils_csth, ils_tally, ils_vote) runs ORFS sky130hd to its
final GDS, then:

- Magic drc(full) and the kit's KLayout deck on the merged GDS;
- netgen LVS against the cells' schematics, and again against the CDL the
  design gives ORFS, unchanged;
- OpenSTA with the routed SPEF at the design's corner (S10.4), the
  constraints its entry of `flow/spec.tcl` declares;
- Icarus over every input vector of the design's testbench;
- the hand-written ils_hd instances present in the routed netlist;
- a bias net (ils_csth's VGG) on met2 alone.

`flow/spec.tcl` declares each block's clock, delays, loads, derates,
margins, Liberty limits and corner triple; `checks/flow_spec.tcl` fails
on any difference with what the flow runs.

### S10.4 The blocks' corners

Target `flow_kit_corner`.

- Figure: corner triples of a block (`flow/spec.tcl`) with no kit
  Liberty at its corner (kit none).
- Bound: 0.
- Reason: a block is signed off only with corner pairs that exist for
  every cell in it; at 0.6 V the kit has no Liberty, so its cells in such
  a block cannot be timed.
- Report: `reports/block_DESIGN.md`.

### S10.5 The Euler ordering proven minimal

Target `euler_proven`.

- Figure: per cell, 1 when the diffusion breaks of ilsynth's Euler
  ordering are not proven minimal (neither the exhaustive search nor the
  networks' lower bound reached), else 0.
- Bound: 0.
- Reason: checks fail closed: an undecided proof is not a pass.
- Report: `reports/euler.csv`.

### S10.6 Checks that fail closed: damaged inputs

Target `garble`.

- Figure: 1 for each gate of the damaged-input harness
  (`tests/garble/run.sh`) that passes a damaged copy of its input
  (missing, empty, truncated, one line garbled).
- Bound: 0.
- Reason: every gate must fail on an input it cannot read, never pass by
  default.
- Report: `tests/garble/run.sh`.

### S10.7 Runs that depend only on their inputs

Every ngspice run is single-threaded and reads no file of the user's
home; every search is bounded by a count, never by the clock; parallel
stages write no common file. A run of `make test` gives the same figures
on every machine, apart from wall times (S14).

## S11 The fixed fault campaign

### S11.1 The rule

`make faults` (`faults/run.sh`, in `make test`) damages a copy of a
built cell, view or block and runs the check that must catch it on the
damaged copy and on an undamaged copy written the same way. A fault is
caught only when every named check fails on the damaged copy with the
expected rule or message and passes on the undamaged one; where a fault
sits just past a limit, the undamaged copy is a control just inside it.
The campaign is fixed: twenty-four faults, each with its check
(`reports/faults.md`).

### S11.2 The faults

| fault | damage | cell or design | caught by |
|---|---|---|---|
| 1 | li1 spacing cut to 0.165 um, one grid step under li.3's 0.17 (control at 0.17) | inv_1 | Magic drc(full) and the KLayout deck |
| 2 | the only licon of input A removed | inv_1 | LVS |
| 3 | the weight-2 input A swapped with the weight-1 input B | tw211_1 | LVS and simulation |
| 4 | the inner series node of the majority network cut | maj3_1 | LVS and simulation |
| 5 | one fold finger of the output left unconnected | inv_4 | LVS (device count and W) |
| 6 | the Euler order broken at a shared net boundary | maj3_1 | breaks against the exhaustive minimum |
| 7 | a LEF pin moved off its layout shape by one grid step | inv_1 | the LEF against Magic's `lef write` |
| 8 | a Liberty delay halved (cell_rise of A->Y) | inv_1 | the regenerated Liberty against the committed, and its re-simulation within 5 % |
| 9 | one pfet of an lp variant built with L 0.18 instead of 0.22 um | tw211lp_1 | LVS property error |
| 10 | the inner series node of the network cut | maj5_1 | LVS and simulation |
| 11 | the inner series node of the network cut | th3of4_1 | LVS and simulation |
| 12 | SUM and COUT swapped in the layout | fa_1 | LVS and simulation |
| 13 | a lookahead carry gate's weight-2 input swapped with a weight-1 input in the routed netlist | ils_adders (u_cla_c6) | gate-level simulation, the longest carry |
| 14 | the feedback devices removed from a copy of the schematic | schmittinv_1 | the hysteresis bench |
| 15 | the threshold device at the unit width (k = 1) in a copy of the schematic | csth3_1 | its own bench over every input state |
| 16 | one device's W one grid step past netgen's 1 % (W 0.65 to 0.66 um; control 0.655) | inv_1 | LVS property error |
| 17 | one device's L one grid step past netgen's 1 % (L 0.15 to 0.155 um; control 0.1501) | inv_1 | LVS property error |
| 18 | two ports (COUT, SUM) swapped in the schematic's `.subckt` line: netgen alone matches pins by name | fa_1 | LVS's port-order check |
| 19 | an li1 sliver 0.165 um wide, one grid step under li.1's 0.17 (control 0.17 wide) | maj5_1 | Magic drc(full) and the KLayout deck |
| 20 | the cell_rise table scaled so the interpolation is 10.3 % above and below the re-simulation (controls at 9.7 %) | inv_1 | the interpolation check (views_interp, 10 %) |
| 21 | one routed block of several damaged: an li1 sliver 0.165 um wide in ils_tally's merged GDS | ils_tally | the block's Magic drc(full) and the KLayout deck |
| 22 | a logic level just outside 10 % of the rail: inv_1's low output pulled to 11 % of VDD by a resistor (control at 9 %) | inv_1 | the library bench's levels at tt (scripts/sim/sim.tcl) |
| 23 | one routed block of several damaged for LVS: COUT and SUM of ils_tally's first fa_1 exchanged in its power-aware routed netlist | ils_tally | the block's LVS |
| 24 | one corner of two failing: inv_1's low output pulled up by one resistor to 8 % of VDD at tt (passes) and over 10 % at ss 100 C (fails) | inv_1 | the library bench's levels at tt and ss |

## S12 The Schmitt triggers and the current-summing gate

### S12.1 Hysteresis of the Schmitt triggers

Target `schmitt_hysteresis`.

- Figure: for each cell declared `schmitt 1`, the smallest VT+ - VT- over
  the corners tt 25 C 1.8 V, ss 100 C 1.6 V, ff -40 C 1.95 V and tt 25 C
  0.6 V, in VDD, from a slow DC sweep up and down of the extracted cell.
- Bound: at least 0.10 VDD.
- Reason: a useful hysteresis: a ripple of a tenth of the supply on a
  slow input gives one output edge at every corner. The bench fails
  outright on a hysteresis that is not positive, on kit controls with
  more than 1 % of VDD, and on its noisy ramp.
- Report: `reports/hysteresis.md`.

### S12.2 The current-summing gate's bench

`scripts/sim/csth.tcl` runs csth3_1, extracted with R and C, in every
input state at each operating point of S3.8 and fails on any bound of
that table (output levels against the stated swing, the summing line's
low level where X = 1 and its high level, at least VGG, where X = 0, the
static current, the unit current where stated). The unit-match VGG is
found by a DC sweep of the unit nfet against the unit pfet, and the
Liberty's bias must agree with it within 5 mV.

### S12.3 Static current of the current-summing gate

Targets `csth_static_tt`, `csth_static_ss`.

- Figure: the static current of a cell with a bias pin, mean over input
  states, at VDD 0.625 V (I0 = 10 nA at tt), over the standby leakage of
  the kit's maj3_1 extracted like ours at the same supply.
- Bound: at most 0.5x at tt 25 C and at ss 100 C.
- Reason: the library's standby goal for standard cells (S4.1) applied
  to the current-summing style, whose static current the paper states
  as the cost of the style ("Threshold-logic systems consisting of
  subthreshold MOS circuits", sections 4 and 5).
- Report: `reports/csth_ils_hd__csth3_1.md`.

## S13 The paper's 8-bit adders

### S13.1 The adders

The block `flow/ils_adders` holds the two 8-bit adders of
"Threshold-logic systems consisting of subthreshold MOS circuits",
section 6, Fig. 9, written by hand from ils_hd cells: the ripple-carry
adder (eight fa_1) and the carry-lookahead adder (tw22111_1, tw2111_1,
maj3_1, tw211_1, ha_1, inv_1), each with its own ports and ties, and the
same two with every logic cell replaced by its lp twin (the lp adders;
the tie cells stay the standard ones). Each is benched at transistor
level, the routed block extracted with devices and C
(`scripts/adders/bench.tcl`), against the kit RCA: eight kit fa_1.

### S13.2 Lowest supply of the adders

Targets `adders_vmin_tt`, `adders_lp_vmin_tt`.

- Figure: the lowest supply at tt 25 C at which the adder is correct
  (every vector within 10 % of the rails, the settling time scaled with
  the supply, 25 mV steps), for the ripple-carry and lookahead adders and
  for their lp twins.
- Bound: at most 175 mV.
- Reason: subthreshold operation is what the paper's adders are for; the
  always-on domain needs them at the lowest supply.
- Report: `reports/adders.md`.

### S13.3 Standby leakage of the adders

Targets `adders_leak_tt`, `adders_leak_ss`.

- Figure: adder standby leakage, mean over the bench's input states, /
  the kit RCA's from the kit's SPICE netlist, at tt 25 C 1.8 V and at
  ss 100 C 1.6 V.
- Bound: at most 0.5x at both corners.
- Reason: the library's leakage bound (S4.1) for a whole adder.
- Report: `reports/adders.md`.

### S13.4 Standby leakage of the lp adders, like for like

Targets `adders_lp_leak_tt`, `adders_lp_leak_ss`.

- Figure: lp adder standby leakage, mean over the bench's input states, /
  the kit RCA's extracted like ours (eight kit fa_1 from the kit's
  layout, devices and C), at tt 25 C 1.8 V and at ss 100 C 1.6 V.
- Bound: at most 0.25x at tt; at most 0.5x at ss 100 C.
- Reason: the always-on family's adders, against the reference its own
  cells take (S4.4).
- Report: `reports/adders.md`.

### S13.5 The lookahead adder is faster

Target `adders_cla_faster`.

- Figure: the longest-carry S7 delay of the lookahead adder over the
  ripple-carry adder's, worst over every supply measured.
- Bound: at most 1.0x.
- Reason: the lookahead adder earns its cells only if it is faster at
  every supply.
- Report: `reports/adders.md`.

### S13.6 The adders with wiring resistance

Target `adders_rc_lowest`.

- Figure: the longest carry (11111111 + 00000001) with the block's
  wiring R at each adder's stated lowest supply at tt: 1 when every
  output is within 10 % of its rail at the end of its window, else 0.
- Bound: at least 1 (passes).
- Reason: each adder must be correct at its stated lowest supply with R
  as without.
- Report: `reports/adders.md`.

### S13.7 Timing of the adders at low supply

Target `adders_sta_lv`.

- Figure: OpenSTA with `lib/ils_hd__tt_025C_0v60.lib` and the routed
  SPEF against the transistor-level delay at tt 0.6 V, longest carry (S7
  and COUT), |difference|.
- Bound: at most 15 %.
- Reason: the low-supply Liberty must be good enough to sign a block off
  at 0.6 V.
- Report: `reports/adders.md`.

## S14 Synthesis time and CI time

Synthesis time is judged by figures that are the same on every machine,
never by wall seconds alone (printed beside): a build's time over
inv_1's, both measured in the same `make bench` run on the same core
(column `ratio_inv1`). Each ratio bound is the specification's seconds
over inv_1's 0.35 s in the bench the seconds were last judged by (one
core, the release-2 library), taken down to a whole number. The scaling
series is built with `--budget BENCH_BUDGET` (the library's default
count of tries); a cell not finished in that count is a row.

### S14.1 Synthesis of maj3_1

Target `synth_maj3_1`.

- Figure: synthesis of `ils_hd__maj3_1`, one core, time over inv_1's.
- Bound: at most 42x inv_1 (15 s).
- Reason: the library's reference three-input cell must build in
  seconds.
- Report: `reports/bench.md`.

### S14.2 Synthesis of every cell

Target `synth_cell`.

- Figure: synthesis of each library cell, one core, time over inv_1's.
- Bound: at most 171x inv_1 (60 s).
- Reason: every cell, multi-stage ones included, within a minute.
- Report: `reports/bench.md`.

### S14.3 Synthesis of the whole library

Target `synth_library`.

- Figure: the whole make of the library on 2 cores, wall time over
  inv_1's one-core time.
- Bound: at most 857x inv_1 (5 minutes).
- Reason: rebuilding the library must stay quick.
- Report: `reports/bench.md`.

### S14.4 The scaling series

Target `synth_scaling`.

- Figure: each cell of the scaling series (`tests/cases/scaling`, 2 to 62
  devices) placed and routed within the bench's budget of tries, one
  core, time over inv_1's.
- Bound: at most 342x inv_1 (120 s).
- Reason: a generator that scales to 20- to 50-device and multi-stage
  cells.
- Report: `reports/bench.md`.

### S14.5 CI time

Targets `ci_time`, `ci_time_goal`.

- Figure: the wall time of `.ci/run` (a clean `make test`) on 2 cores.
- Bound: at most 3600 s (60 minutes); the goal that leaves room to grow,
  at most 2100 s (35 minutes) on 2 cores of an otherwise idle machine.
- Reason: every change is checked in full within the hour.
- Report: the CI log (`.ci/run`); README.

## S15 Parts not built yet

Each target here is of kind `not_built`: one row per part ("not built")
until the part is built, when its own target and check replace it.
Bound: 0 parts not built.

### S15.1 The gates of the damaged-input harness

Built: every gate is in the harness (`tests/garble/run.sh`): the cell's
DRC, extraction, KLayout and LVS, the abutment array, the views' checks,
the characteriser and its validation against the kit's cells, the
benches, the eight block checks, the unmet list's consistency;
views_states has its own damaged-input cases in
`tests/checks/40_views.sh`. A gate that passes a damaged input is a row
of target `garble` (S10.6). No target remains for it.

### S15.2 Liberty that holds in every input state

Target `todo_every_state`.

- Part: a second simulation of every figure the reports state: the
  adders' lowest passing supply as a transient figure, their delays below
  the nominal supply, energy and leakage (S9.4 covers the rest).
- Reason: every figure a report states is checked twice.
- Report: `reports/unmet.md`.

### S15.3 Checks that fail closed

Built: the sweep for silent defaults (a default of 0, `|| true`, going on
past a missing input, warnings), every bench proving that its simulation
ran (the library bench, the lowest supply, the hysteresis, the
current-summing gate's, the adders', the independent Liberty bench and
the kit networks' bench fail on a measured value missing, short or not a
number), the damaged-input harness (S15.1), an undecided Euler proof as a
row (S10.5), and every planted bug a patch on a copy whose first line says
so (S11). No target remains for it.

### S15.4 A case just past every limit, port order, one bad item among good ones

Target `todo_limits`.

- Parts not built: a case one step past and one step inside an
  enclosure rule, the hysteresis bound and the array's tap reach; ss
  failing while tt passes in the hysteresis bench.
- Built: the port order (the cell LVS holds the layout's to the
  schematic's, a unit test the CDL's to the Verilog's; LEF and Liberty
  name their pins), the spacing and width rules, the LEF pin, W and L,
  views_interp's 10 %, the independent bench's limits, a logic level at
  10 % of the rail, and one bad item among good ones: a Liberty corner of
  five, one block of several with a planted DRC, LVS or STA failure, ss
  failing while tt passes in the library bench.
- Reason: a check is trusted only where a case just past its limit fails
  and one just inside passes.
- Report: `reports/unmet.md`.

### S15.5 The specification in one place

Built: this specification, every target citing its section
(`tests/unit/test_unmet.tcl`); no tracked file naming the project's past
requests by number (`tests/unit/test_docs.tcl`); the README a user's
guide under 400 lines, the two commands first (`tests/unit/test_docs.tcl`);
every Markdown report naming the commit, date and command of its run
and every generated table naming it in a last column `run`
(`scripts/report_stamp.sh`, both checked by `tests/unit/test_docs.tcl`).
No target remains for it.

### S15.6 Cells as dense as the kit's

Target `todo_density`.

- Parts: a proved lower bound of each cell's width in `reports/cells.md`;
  each cell within 1.1x of that bound.
- Reason: density is judged against what is possible, not only against
  the kit.
- Report: `reports/cells.md`.

### S15.7 The folders show the architecture

Target `todo_folders`.

- Parts: folders by kind of work (views, benches, sign-off and tools are
  side by side in `scripts/` and `checks/`). (A `make` target that signs
  off one cell alone, `make cell`, is built.)
- Reason: a new reader finds each part where its kind says, and a cell
  can be signed off by itself.
- Report: `reports/unmet.md`.
