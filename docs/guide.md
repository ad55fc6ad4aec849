# ilsynth: how it works, and its checks

The reference behind the README: how a cell is built, its options, the views, every check of `make test`, the block flows' specification, the kit networks, synthesis with the library, the current-summing gate and the list of figures not yet met.

## Tools (the EDA tools of a `chip` machine; `.ci/run` installs Debian's when missing)
| tool | version found | used for |
|---|---|---|
| xschem | 3.4.7 | batch netlist (`lvs_netlist 1`, `top_subckt 1`) |
| Magic | 8.3.629 | painting, drc(full), extraction, GDS |
| netgen | 1.5.321 | LVS, with the kit's `sky130A_setup.tcl` |
| KLayout | 0.30.8 | the kit's `sky130A_mr.drc` deck with feol, beol and offgrid |
| ngspice | 45 | post-extraction simulation, leakage, Liberty sweeps |
| OpenROAD / ORFS | 26Q2 | LEF read check, the routed block (`make block`) |
| OpenSTA (`sta`) | 3.1.0 | Liberty timing checks, block sign-off |
| Yosys | 0.69 | reads the Verilog models and the Liberty files |
| Icarus Verilog | 13.0 | truth-table and block gate-level simulation |
| tclsh | 8.6 | ilsynth itself |

The kit is `$PDK_ROOT/sky130A` (default `/opt/pdk`).

## How it works
A cell is a Tcl dict of ports and devices. Each stage is a proc that takes
plain data and returns plain data. Only the tool calls (xschem, Magic) touch
files.

1. **netlist** (`src/netlist.tcl`): runs xschem in batch and parses the SPICE
   into a dict. `check_cell` rejects anything outside the template with a
   one-line error: other devices, floating or undriven nets, and ports that
   don't match the cell's declared function.
2. **fold** (`src/fold.tcl`): splits any device wider than the template
   allows (nfet 0.65 um, pfet 1.00 um) into equal fingers.
3. **order** (`src/order.tcl`, `src/stages.tcl`): a cell is a sequence of
   CMOS stages (`cell_stages`: the channel-connected components, devices
   joined by a source or drain net other than a rail). Each stage gets its
   own Euler order: `euler_order` puts its pull-up and pull-down along
   shared Euler trails with one common gate order (Uehara–van Cleemput).
   It tries every pair of start nets until a cover reaches the odd-degree
   lower bound, and stops after 30000 search steps over all pairs
   (`euler_step_cap`, counted, not timed), keeping the best cover found:
   the 40-device stage of atleast_2of5 never reaches the bound and spent
   minutes ordering; every library cell needs at most 1547 steps.
   `stage_order` puts the stages in signal order (a stage after those
   driving its gates, so internal nets stay short) and turns each one
   round, or turns a device alone in its diffusion, so that neighbours
   share a rail slot: a Viterbi pass over the joins, which finds the
   fewest breaks for the chosen sequence. Its cost grows with the stages,
   not with the cell: a 30-inverter chain orders in 11 ms, where the
   whole-cell Euler search took 3 s. `flow_order` is a second order for a
   multi-stage cell: each stage with its inputs on its left and outputs on
   its right, more breaks but no rail slot wanted by two gates' contacts.
   `exhaustive_order` is an exact branch and bound over every ordering,
   pairing and orientation, for cells of up to 16 devices (the Euler
   report checks ilsynth's order against it); `cell_order` takes it
   instead of the stage order where it has fewer breaks (ha_1: the COUT
   inverter ahead of the NAND2 that drives it, 1 break instead of 3).
   **Chain order.** Where no common gate order covers both networks
   the Euler trails must break, and they often break inside a series
   chain: the two devices on a chain's internal net (a net only they
   share: no rail, no gate, not in the other row) land in different
   strips, and that net, which diffusion would have joined, needs a
   contact strip at each end and an li1 route across the channel
   (`order_split_nets`). atleast_2of5's 40-device stage came out with 5
   breaks and 6 such split nets, up to 12 nets crossing one column
   boundary (8 in the chain order), and no width routed within the
   bench's 120 s: its best negotiations ended 96 to 200 conflict nodes
   short, and widening did not bring them down. `chain_order` never
   splits a chain: each row's series chains (`chain_row_chains`) are
   units laid out whole, either way round, and the two rows are aligned
   one column at a time by a beam search (`chain_align`, 48 states:
   inside a chain a row's next device is fixed, a free row starts any
   chain left or leaves its entry empty, a column's two devices share
   their gate; cost one a column and one a break, ranked by cost plus
   the columns still needed, ties in the order made, so deterministic).
   `stage_best_order` gives each stage its Euler order unless that
   splits a chain and the chain order costs less, counting a column, a
   break and a split net as one each (atleast_2of5: Euler 20 columns, 5
   breaks, 6 split nets; chain 23 columns, 5 breaks, none; 60 ms);
   `stage_order` and `flow_order` take each stage's order from it. Every
   library cell's Euler order splits no chain, so it stands.
   `order_variants` lists the
   other orders with equally few breaks (permutations of up to 7 columns,
   skipping any sequence whose best-oriented rows already have too many
   breaks).
4. **place** (`src/place.tcl`): puts slots and gates on alternate x nodes
   0.215 um apart (licon.1/2 + licon.11 + poly.1a/2), which gives a contacted
   gate pitch of 0.43 um, and on y rows 0.17 um apart. A diffusion break is
   three nodes but only 0.52 um (difftap.3), in steps of at least 0.17 um so
   that nodes two apart keep li.3. Where devices of different widths share a
   slot, the wider diffusion steps back to poly.4 from the narrower gate, and
   the two gates move apart just enough for poly.7. It also draws the
   diffusion, transistor and contact geometry. Neighbouring columns of the
   same gate net share a poly bar and one poly contact. A poly contact near a
   cell edge runs its npc to the edge in the band where the kit cells run
   theirs (y 0.975 to 1.345), so it joins any neighbour's npc there.
5. **route** (`src/route.tcl`): a maze router (Dijkstra) on li1. Two nets
   never own neighbouring nodes, which keeps li.3 by construction. Each gate
   group takes its poly contact while routing, from candidates that keep
   poly.2, poly.4, licon.14 and licon.9. The router steers clear of gates
   whose contact is still to come, tries an input's pads in turn until the
   nets still to come (and their pins) can connect, and tries several net
   orders. For the narrowest placements it then negotiates (PathFinder
   style): every net is rerouted each round, paying for nodes near other
   nets and for nodes that were congested before, until no two nets touch.
   A pin is an li1 pad centred on the hd track beside a node of its net
   (`tech::pin_track`). An extra li1 node can sit between the first slot and
   the cell edge (the placement is shifted right just enough, 0.035 um) and
   another at the far edge, so an output at the edge can run past the gate
   contact next to it. Contact strips can also be one row shorter (fewer
   cuts in a wide diffusion), which frees a channel row beside them.
   Where devices of different widths share a slot, the two gates sit far
   enough apart for their poly contacts side by side (poly.2), as the wide
   diffusion leaves room for contacts at one height only.
   A **fine** placement (`place_cell ... fine`) places for exact room
   instead of the even grid. Its rows are a per-cell list (`fine_rows`):
   even rows at the rails as far as contact strips reach, the first channel
   row li.3 clear of a power strip's first cut, and two rows around the
   centre of the kit's edge npc band, so an edge poly contact's li1 is just
   its licon plus li.5; a pin may then sit on a track that passes between
   two rows of its net (`pin_spot`). The router only needs rows (and x
   nodes) at least 0.17 um apart. Power strips are flat: li1 encloses the cut left and
   right and stops at it. Where the right edge has no room for an li1 node,
   the last gate's contact node moves toward its power slot
   (`edge_squeeze`), and if that contact's poly comes within poly.2 of the
   gate before, that gate's poly bends away in the channel by at most
   0.05 um (a jog, `gate_poly_rects`, with step pieces tall enough for
   poly.1a and checked at corners as Magic and KLayout measure them).
   **The search** (`place_and_route` in `src/ilsynth.tcl`): every
   candidate (each order, with each try: edge node, short strips, fine,
   widened boundaries, jumper columns) is first laid out without its poly
   contact candidates (`place_geometry`; the width needs only the node
   positions), which is cheap. Candidates are routed narrowest first and,
   among equally wide ones, by `place_score` (fewer gate groups, each
   needing a contact and a route, then shorter net spans), then with the
   most room for routes first. Only a candidate about to be routed gets its
   contact candidates (`place_pads`, the costly part, which checks only
   shapes near each pad). At most 8 candidates of one width are routed
   before wider ones; the rest of each width wait for a second pass. A
   negotiation that ends more than 12 conflict nodes from routing ends the
   tries of its class at that width (li1 only or met1, on the even grid or
   fine): the others differ from it by an edge node or a strip row, not by
   that much room.
   **Rip-up and widen.** When the narrowest width does not route, the
   search widens the placement only where routes need room. A failed
   negotiation reports where its best round got stuck (`route_cell`'s
   error code `ILSYNTH UNROUTED {conflicts KEYS unrouted NETS}`): the
   nodes of two nets too close (li1, met1, mcons) and the nets left
   without a route. `boundary_load` maps each conflict node's x to the
   column boundaries beside it (between the gates around it; on a gate,
   both) and each unrouted net to the boundaries beside its terminals.
   `pnr_widen` takes the narrowest candidate that came closest
   (`pnr_seed`: fewest conflicts), widens every boundary carrying at least
   a third of the largest load by one node (the placement's `spread`: a
   shared slot grows by a node, a break moves on by one; at most 4 nodes a
   boundary), and routes again, widening where conflicts remain, until it
   routes or no boundary can widen. A widened placement gets one greedy
   try before its negotiation (eight elsewhere): the placement it widens
   needed negotiating, and on maj5_1 48 greedy tries had taken 35 of 52
   seconds. Widening follows where failed rounds got stuck, so such
   settings move its path: with this one try atleast_2of4 takes 27 sites
   (22 with eight tries; 18 with one try and a widened negotiation's
   patience at 16 rounds instead of 8, which made fa_1 33 sites). The decisions depend only on the
   failures, never on the clock. If it routes, the unwidened candidates of
   the same class strictly between the narrowest and the widened width
   are probed by bisection (another order may fit narrower); then, where
   the seed came close (at most 12 conflict nodes, `widen_close`), one
   boundary widened alone may be room enough: the boundaries of the
   seed's three largest loads are each widened alone by one node, in
   turn (`pnr_widen_probe`), each only where that is narrower than what
   the search has, and the first that routes is taken. tw22111_1's
   13-site placement ends 11 conflict nodes short with loads {0 2 4 2 0
   2 4 2 2}: widening all seven loaded boundaries routes it in 17 sites,
   boundary 1 alone in 14 (2 and 6 alone do not route); none of its 24
   13-site candidates routes, with met1 or without. If rip-up and widen
   does not route, the
   older search follows (the widest width, a bisection, every candidate).
   The
   router's inner loop is cheap: a node's freedom is worked out once per
   search (and once for all rounds of a negotiation, whose fixed shapes do
   not change); the negotiation keeps its congestion counts up to date as
   nets are ripped up and rerouted instead of recounting them, and gives
   up after 16 rounds without fewer conflicts. maj3_1 went from 258 s to
   about 2 s; `make bench` (`reports/bench.md`) has every cell's time per
   stage and a scaling series of generated cells (inverter chains, NAND-n,
   NOR-n, at-least-k-of-n networks, the paper's full adder) with the
   fitted growth exponent. If nothing fits, the cell fails with "cannot be
   placed and routed".
   **The budget.** The whole search runs within a count of tries
   (`--budget`, To build one cell above): every placement laid out
   (`place_geometry`, the candidates and each widened placement) and
   every routing pass (a greedy try, a negotiation round) spends one,
   counted where the work is done (`budget_spend`); the search that would
   spend one more than its budget fails with the stage it was in. The
   count decides nothing else: which placement the search tries next never
   depends on it, so a budget only ends a search, at the same try on every
   machine (`tests/unit/test_budget.tcl`: maj3_1 given the tries it needs
   routes exactly as with no limit, and given fewer spends exactly that
   many and fails in the place or the route stage).
   **met1 straps.** Cells with many inputs cannot run every net on one
   layer: the kit's own fa_1 runs its inputs on met1. Each candidate is
   therefore tried a second time with met1 allowed, after every li1-only
   candidate of its width (the release-1 cells need none, and met1 in a
   cell is an obstruction to the block's router). A net may then climb
   through an mcon onto a met1 node on one of the hd met1 tracks between
   the rails (y 0.51 to 2.21), run along it and come down through another
   mcon. The rules are kept by construction (`route_m1_free`,
   `route_mcon_free`, numbers in `src/tech.tcl`): ct.2 between mcons on a
   row, mcon pads (0.29 x 0.23, m1.4 and m1.5) of two nets on neighbouring
   tracks staggered by 0.38 and of one net by 0.26 (ct.2 at the corners,
   their met1 joined), two nets' met1 on a row 0.43 apart, and pads half
   of m1.2 inside the cell edges. With met1 at hand an li1 step along a
   row costs twice a step up or down, so each layer keeps to its direction.
   The negotiation counts met1, mcon and poly contact clashes as
   congestion, like li1's, instead of forbidding them; a net's own mcons
   (on the path being searched and on its earlier branches) keep ct.2 and
   `mcon_diag` by construction, as the net would otherwise never see them.
   **Pin access by construction.** In a cell with met1 straps the block's
   router reaches an li1 pin as OpenROAD's pin access (DRT) does: an mcon
   with the met1 pad of the kit's `L1M1_PR` via (0.29 x 0.23) or
   `L1M1_PR_R` (0.23 x 0.29) anywhere on the net's li1 (the LEF pin is all
   of it), and a met1 wire out of it, east, west, north or south, 0.485
   from its centre (`tech::m1_escape`); both keep m1.2 from other met1
   and the rails. The numbers were measured with OpenROAD's `pin_access`
   on a one-pin cell (other met1 on the pad's track 0.62 from its centre
   on both sides: no access point, 0.63: access; a wire across the track
   above 0.20 from it blocks the way north, 0.22 does not). maj5_1's first
   layout had B's li1 wholly under another net's strap, and the old second
   search (each pin's pad on a track, clear of met1 along it) still left A
   between two straps 0.36 and 0.43 away with no way out. Now the router
   gives every port whose net has no met1 of its own an access point as it
   routes the net (`route_pin_path`, `pin_access_zone`: the li1 node, the
   via and the way out, and the met1 nodes and mcons that would come
   within m1.2 of them): routing greedily, one free of the met1 laid so
   far, on the net or reached by a short li1 path, whose room the nets
   still to come may not use (`route_m1_free`, `route_mcon_free`);
   negotiating, the node whose room is least congested, its room a cost to
   the others and another net's met1 or mcon in it a conflict, like any
   other. A net with met1 straps is a met1 pin in the LEF, reached on its
   straps. The build still runs OpenROAD's `pin_access` on every cell with
   met1 (`cell_pin_access`) and reports a pin without access, but no
   second search follows.
   **A rail in the other row.** A VPWR slot in the n row or a VGND slot
   in the p row (the Schmitt trigger's feedback devices, release 3) is
   contacted like a signal slot (its strip two rows clear of the other
   rail), and its net is routed like a signal from its rail: the rail row
   is the net's first terminal (`route_rail_nets`, `route_fixed_grid`),
   so the route may end on the rail or on a strip of the net's own row
   that touches it. It stays on li1 in every mode, greedy and negotiated:
   no met1 strap and no poly jumper (a jumper's contact was found 0.22 um
   from p diffusion, under licon.9, on the first schmittinv_1 layout; the
   jumper contact check does not model that rule, so a rail net does not
   take one). Pin access and met1 straps of the signals are as before;
   every earlier cell's GDS is byte-identical with and without this (the
   library built before and after, compared with `cmp`); unit tests in
   `tests/unit/test_rails.tcl`.
6. **layout** (`src/layout.tcl`): writes a Magic Tcl script with full-width
   implants via MASKHINTS, `FIXED_BBOX`, and ports. Magic runs it, which
   saves `build/mag/<cell>.mag` and `build/gds/<cell>.gds`.
   `build/gds/ils_hd.gds` holds every cell.

Every rule number is in `src/tech.tcl`, next to the kit's rule name. Each
cell's function is declared once, in `cells/cells.tcl`, independently of its
schematic; the Makefile reads its cell list from there
(`scripts/cells_list.tcl`). A cell of several outputs names them all with one
expression each (`declare_cell NAME {COUT SUM} {EXPR1 EXPR2} fa_1`), and
the schematic check, placement and layout take every output; the views of
such cells follow specification S8.2.

## The long-L and size options
No high-Vt nfet exists in sky130A, so ilsynth can lengthen the channel
instead. `--long-l L` sets L (in um) on the devices that `--long-l-devices`
selects: `all` (the default), `nfet`, `pfet`, or a list of schematic device
names, such as the off-stack nfets. `--size SIZES` is the general form:
SELECTOR SIZE pairs applied in order (a later pair overrides an earlier one),
SIZE a dict of `l`, `w`, `m` and `stack`, e.g. `--size "pfet {w 1.0 l 0.25} nfet
{w 0.42 l 0.18}"` (`resize_devices` in `src/variant.tcl`). `stack N` puts
N devices in series in place of each picked one, all on its gate (the
stack effect, at the schematic's L if no `l` is given): `nfet {w 0.42
stack 2}` draws an inverter's nfet as two in series. The result is a
variant with its own name (`--name`), built from the same schematic (the
schematic stays the only source of the topology). A long gate sits one node
from its contacts, as a short one does, that node just far enough for
licon.11 (`gate_step` in `src/place.tcl`: 0.23 um at L = 0.18, 0.265 at
0.25); before, it sat two nodes away and every long-L cell was about twice
as wide as its base. Where a column's pfet and nfet differ in L, the
narrower poly keeps its width poly.8 past its own diffusion and the wider
one takes the rest of the channel. Its LVS reference is the xschem netlist
with the same option applied; it is never taken from the layout.

The library ships these variants, declared in `cells/cells.tcl`
(`base ... size {...}`) and named in the kit's style with an `lp` suffix,
as in `clkinvlp`: `ils_hd__maj3lp_1`, `ils_hd__maji3lp_1`,
`ils_hd__tw211lp_1`, `ils_hd__th2of4lp_1`, `ils_hd__th3of4lp_1` and
`ils_hd__maj5lp_1`, and the always-on family's `ils_hd__invlp_1`,
`ils_hd__buflp_1`, `ils_hd__halp_1`, `ils_hd__falp_1` (fa_1's 40-device
structure), `ils_hd__tw2111lp_1` and `ils_hd__tw22111lp_1`, with which a
block can be built from lp cells alone. The latter six were sized by
`scripts/study/lp_sweep.sh` and by the levers beyond one size per device
type (`scripts/study/lp_levers.sh`: stacks, pfet widths, per-stage sizes;
`reports/lp_always_on.md`, which gives each lever's measured effect and
whether it is a trend or a model bin). Against the always-on goals
(`cells/targets.tcl`: at most 0.1x the kit cell, or kit network,
extracted like ours at tt and 0.5x at ss 100 C, a lowest supply at most
25 mV above it, at most 1.25x its area), invlp_1, tw2111lp_1 and
tw22111lp_1 meet all four, halp_1 misses ss (0.58x), buflp_1 ss (0.65x)
and area (4 sites against 3), falp_1 ss (1.29x), the lowest supply
(+50 mV) and area (33 sites against 16). At ss an lp cell's leakage is its
reverse-biased drain junctions (about 0.7 pA per um of drain perimeter at
100 C), the kit's own drain shapes at the widths that keep tt low.
Gain by gain (`reports/lp_always_on.md`, "The levers, gain by gain"):
the pfet's L from 0.15 to 0.25 um (tt 10x to 15x lower, the lowest
supply up 50 to 75 mV) is a smooth trend of the models inside one L bin;
the pfet's W of 1.0 is a minimum of the off current where two W bins
meet, **a modelling risk**; a narrower pfet (0.84, 0.9) lowers ss by its
smaller drain, a physical trend, while raising tt 3x to 5x (each width
its own bin); the nfet's L of 0.18 is **one model bin's** first point,
which no declared cell needs for a goal it meets; a stack of two nfets at
L 0.15 leaks as one at L 0.18 (the stack effect, a trend, without the
bin edge) but the generator lays it out 1.7x to 3x wider; a pfet stack
gives nothing at tt (the output device's GIDL does not depend on it). Their sizes come from the leakage study's size sweep
(`reports/leakage_study.md`, "The lp sizes"): every nfet at W = 0.42,
L = 0.18 and the pfets at W 0.79 to 1.0, L 0.18 to 0.25 (the table under
the history's "Status (standby leakage like for like)"; the rerun of 2026-12-17 finds th2of4lp_1 and
th3of4lp_1 declared off their family's best point by the study's rule).
**A modelling risk a user must know:** the two gains differ in kind
(`reports/leakage_study.md`, one device against L and W, 0.01 um steps).
The pfet gain is a smooth trend inside the wide pfet bins and absent
from the narrow one: one off pfet_01v8_hvt of W = 1.0 falls at every step
from L = 0.15 to 0.25 (tt 1.52, 1.08, 0.69, 0.34, 0.22, 0.15 pA at 0.15 to
0.20, 0.073 at 0.22, 0.033 at 0.25: 46x; ss 18x), then rises again past
the 0.25 bin edge, while at W = 0.42 the same L gains 1.2x. The nfet gain
is a single model bin: one nfet_01v8 of W = 0.42 leaks least at exactly
L = 0.18, the first point of the 0.18 bin (ss 0.0138 pA, against 0.107
at 0.15 and 0.195 at 0.19, 14x more 0.01 um longer; tt 2.9x below 0.15),
and a wider nfet at that L leaks 19x to 352x more at ss. The pfet's W = 1.0
is the first point of a W bin too ([1.0, 1.12) um): its off current at tt
is lowest at exactly that width and grows either side (L 0.22: 0.081,
0.073, 0.075 pA at W 0.99, 1.0, 1.01; 0.173 at 0.9), continuous across
the bin edge but a minimum the bins' fits place there. Silicon need not
follow the bins; the standard cells' figures do not rest on them. For pfet_01v8_hvt at
W = 0.42 the ss model bins are unusable at L = 0.4 (8 uA off current) and
at 0.45 to 0.6 (ngspice model check fails). Each lp variant passes the same
DRC, abutment and LVS checks. `bin/ilsynth build ils_hd__maj3lp_1` builds
one of them.

## Views (`lib/`, `make views`, `make lib/ils_hd.v`)
- `lib/ils_hd.lef`: one MACRO per cell, written from the layouts
  (`scripts/lef.tcl`).
- `lib/ils_hd__tt_025C_1v80.lib`, `ils_hd__ss_100C_1v60.lib`,
  `ils_hd__ff_n40C_1v95.lib`: NLDM 7x7 tables (the kit's indices for the
  nearest kit cell), pin capacitance, internal power, leakage per state,
  characterised by `scripts/liberty/characterise.tcl` from the extracted
  netlists (the extraction's capacitances and junction areas; its
  resistors shorted, since the kit's FET models carry their own source and
  drain resistance and Magic's diffusion and licon R counted it twice:
  `reports/characterisation.md`), one ngspice session per corner.
- `lib/ils_hd__tt_025C_0v60.lib`, `ils_hd__ss_n40C_0v60.lib` (specification S7.1):
  the always-on domain's low supply, which the kit's Liberty (down to
  1.28 V) does not reach. Slew index from our inv_1's fastest to slowest
  edge at that corner, 7 points geometric, as the kit's 0.01-1.5 ns sits
  on its inv_1 at 1.8 V (`scripts/liberty/lv_index.tcl`: 6.4 ns to 6.2 us
  at tt, 120 ns to 4.1 ms at ss -40 C, the slow corner at 0.6 V);
  max_transition the top of that index; loads the kit's. Each table point
  is its own transient with a window from a first estimate of its arc and
  a step 1/50 of it, and must settle within 1 % of its rail. Cells that
  cannot work there are declared (`::sim_unusable` in
  `scripts/liberty/sim.tcl`), characterised on every run, left out of that
  corner's Liberty only when they fail for the declared reason, and rows of
  `reports/unmet.md`: at ss_n40C_0v60 fa_1 and maji3_1 (SUM/Y settle 2-3 %
  short of the rail), maj3lp_1, maji3lp_1, tw211lp_1, th3of4lp_1 and
  maj5lp_1 (do not settle: pfets at L 0.22 or 0.25), and the always-on
  family's invlp_1, buflp_1, halp_1, falp_1, tw2111lp_1 and tw22111lp_1
  (no settling within the first estimate's 168 to 191 s at the smallest
  load, though at DC every output is at its rail in every state; every
  one has long-L pfets, as the lp cells above).
  **Validated at 0.6 V** (`scripts/adders/sta_lv.tcl`, in make test):
  OpenSTA with the tt_025C_0v60 Liberty and the routed SPEF on the adders
  block, the longest carry's edges (b0 rises, S7 falls, COUT rises) with
  the bench's input ramp and load, against the transistor-level bench at
  tt 0.6 V: RCA S7 -2.2 %, COUT -1.0 %; CLA S7 -12.1 %, COUT -5.8 %
  (goal within 15 %: target `adders_sta_lv`). An output's
  `max_capacitance` is the load at which its slowest transition reaches
  `max_transition` (1.5 ns), so a router or resizer that keeps to it keeps
  both. The lp cells are weak: `ils_hd__maji3lp_1` reaches 1.5 ns at about
  8 fF, so in the block it drives one inverter.
  **Swap families.** Each cell's `cell_footprint` is its family, `ils_` and
  the name without prefix and drive (`ils_maj3` for `ils_hd__maj3_1`); an lp
  variant has its own, its base's plus `lp` (`ils_maj3lp`), so drives of an
  lp cell swap among themselves only (`scripts/liberty/write.tcl`). The
  same family is written as `user_function_class`: OpenROAD's resizer
  (ORFS `repair_design`, `repair_timing`) swaps any two cells of one
  function and one `user_function_class`, and looks at footprints only with
  `MATCH_CELL_FOOTPRINT=1`, which the sky130hd platform sets but ORFS's
  global-route stage erases (see "Using ils_hd in an ORFS sky130hd
  design"). Without the class an ORFS run had the resizer take maj3lp_1,
  maji3lp_1 and tw211lp_1 for their standard twins after global route, and
  the block silently lost its low-leakage cells.
  `checks/views_equiv.sh` (in `make test`) reads the Liberty in OpenROAD and
  checks with `report_equiv_cells` that no lp cell shares a class with a
  cell of another family (and, as a control, that without the class lines
  each lp cell does share one with its twin).
  **Trading leakage for speed** is the user's choice, never the flow's by
  default: to let the resizer replace an lp cell by its faster, leakier twin
  where timing needs it, give the flow a copy of the Liberty in which the lp
  cells carry their twin's class,

      sed 's/user_function_class : "\(ils_[a-z0-9]*\)lp"/user_function_class : "\1"/' \
          lib/ils_hd__tt_025C_1v80.lib > build/ils_hd_trade__tt_025C_1v80.lib

  as `ADDITIONAL_LIBS` (with `override export MATCH_CELL_FOOTPRINT = 0` in the
  design's config.mk, as the platform sets it to 1 after yours is read, the cells
  neither in `DONT_USE_CELLS` nor dont_touch); `repair_timing` may then swap
  an lp cell for its twin on a failing path, and `RECOVER_POWER` may swap
  back where slack allows. To keep one instance low-leakage whatever the
  Liberty says, set dont_touch on it (as flow/ils_adder8 does for every
  ils_hd instance).
  **Choosing lp.** An lp variant is for the always-on domain: the logic
  that stays powered while the tile sleeps, where standby leakage decides
  and the clock is slow. Everywhere else its standard twin is faster and
  smaller. `reports/longl.md` gives each lp cell beside its twin and the
  kit cell (mean leakage at tt and ss, delay, sites and area; `make test`
  writes it), and each lp cell's datasheet (`reports/datasheets/`) gives
  its leakage per input state beside the twin's and the kit cell's. To keep
  a block's lp cells lp, leave the swap family alone (the resizer then
  never trades one for its twin) and list the cells a design must not use
  in `DONT_USE_CELLS` (the lp cells outside the always-on domain's logic,
  the standard twins inside it).
- `lib/ils_hd.v`: behavioural models from the declared functions, with
  specify delays from the tt Liberty (0.05 ns slew, 5 fF load).
- `lib/ils_hd.cdl`: every cell's schematic netlist (the xschem netlist the
  cell is built and LVS-checked against; an lp variant's with its long L)
  in one file, in the conventions of the kit's `sky130_fd_sc_hd.cdl`:
  `.SUBCKT`/`.ENDS NAME`, `*.PININFO` (inputs and supplies `I`, outputs
  `O`), transistors as `M` devices named by the kit's models (`nfet_01v8`,
  `pfet_01v8_hvt`) with `m w l mult` in um (`scripts/cdl.tcl`).

**Every side-input state.** An arc's delay depends on the other inputs'
state (maj3_1 A->X rises slowest with B=0 C=1 and falls slowest with B=1
C=0). The characteriser simulates every sensitising side state of every
arc at the smallest, middle and largest slew and load, picks per arc and
sense the state nearest the worst at the most of those points, runs that
one at all 49 points, and writes the group without `when` as its table
scaled to the worst state: at those nine points the worst state's own
value, in between the full state's table times the worst state's factor
over it, linear between the nine points. A state more than 5 % under the
worst at one of them gets its own group beside it, with `when` and
`sdf_cond` (its 3x3 points on their own indices), as OpenSTA reads
state-dependent arcs; internal power the same way. Every state in full
would cost 2.6x the transients of one state and push `make test` past
its hour on 2 cores; this costs 1.4x (tt, 5 cells: 64 s to 90 s on one
core, commit ee26dca, `characterise.tcl --corner tt_025C_1v80`,
2026-12-17). What the scaling leaves out is measured in `make test`
(`checks/views_states.tcl`): maj3_1, tw211_1, th2of4_1 and maj5_1 at tt
are characterised again with every state in full (`--states full`) and
the group without `when` compared entry by entry; on this session's run
(2026-12-17, the same commit) the delays are within 2.4 % of it except
maj5_1's cell_rise (6.1 % under at one point) and the fall transitions
up to 12.6 % under (maj5_1 B->X at the largest slew, between the middle
and largest load, where the worst state changes). Each entry type more
than 5 % under is a row of `reports/unmet.md` (`liberty_states`).

Multi-output cells (ha_1) get every input-to-output arc in the Liberty,
each with its `timing_sense` (`non_unate` where an input moves the output
both ways, as A and B do SUM; the table is the worse of the two senses),
a `function` per output, internal power per arc and leakage per input
state; the Verilog model has an `assign` and specify paths per output.
Tie cells get `function : "1"` (or `"0"`), no arcs (so no
`max_capacitance`: no transition table bounds it), one leakage state and
no specify block. The LEF gives a signal pin on met1 where its net climbs
onto a met1 strap (ha_1's A and SUM), as Magic's `lef write -toplayer` and
the kit's own fa_1 do; the li1 under it goes to OBS.

`make views` regenerates LEF, Liberty and CDL from `build/`; `make test` fails if
the committed files differ from the regenerated ones. The five corners (tt,
ss and ff at nominal supply; tt_025C_0v60 and ss_n40C_0v60, specification S7.1) run
in parallel, one ngspice session each; `make views CHAR_SESSIONS=4` deals
each corner's cells over four sessions run at once (the same tables, 38 s
down to 16 s for tt on this machine). `reports/characterisation.md` gives
the time per cell, corner and arc.

## Checks (`make test`)
- Unit tests of the stages, without Magic (`tests/unit/`).
- Every worst, least or greatest value judged, reported or written to
  Liberty (max_capacitance, max_transition, a non-unate arc's worse sense,
  the specify delays, the characteriser's worst error, drive strength, the
  smallest hysteresis, the adders' figures, the lowest supply, a block's
  worst slack) on two unequal inputs given in both orders
  (`tests/unit/test_worst.tcl`, no tool): a min taken for a max fails it.
- Magic drc(full) on each cell placed between two `tapvpwrvgnd_1` cells.
- Magic extraction and netgen LVS against the xschem netlist. A check passes
  only on "match uniquely" with no property errors.
- An abutment array (`checks/array.sh`) with every cell between taps, plus
  every ordered pair in normal and X-flipped orientation, over two rows with
  the second mirrored in Y. It is checked with Magic drc(full) and with the
  kit's KLayout deck (feol, beol, offgrid). A placement that is the mirror
  image in X of another ([a flipped][b flipped] is [b][a] mirrored) is
  placed once: the rules do not change under reflection, and the array
  holds 2n^2 + n placements of n cells instead of 4n^2 (Magic's time on
  31 cells: 146 CPU s instead of 386). A pair wider than twice the reach
  of its end taps (LU.2/LU.3: 15 um from the tap diffusion, which sits
  0.145 um inside the tap cell, so 29.71 um: over 64 sites; fa_1|fa_2,
  fa_2|fa_1, fa_2|fa_2 while fa_2 was 34 sites; now falp_1 with itself and
  with fa_1, 33 + 32 sites, the check says how many) leaves diffusion in
  its middle out of reach of its end taps; a real row reaches it from the
  taps of the rows above and below (ORFS sky130hd's checkerboard of taps
  14 um apart, so no row holds such a pair between two taps of its own),
  so the array places such a pair's row, and its mirrored row, each
  between rows of taps. The bound was twice the 15 um until falp_1|fa_1
  (29.9 um) drew LU.2/LU.3 errors between its own taps, 0.19 um past the
  taps' reach.
- `reports/euler.csv`: the breaks ilsynth finds against the exhaustive
  minimum, for every schematic in `cells/`.
- Bad input (`tests/cases/`): a missing schematic, an lvt nfet, a resistor,
  a floating net, a port missing from the declared function, a cell over
  a width limit, a half adder declared with two outputs but drawn with one,
  a half adder whose internal node Cb is driven by nothing (its NAND2 drawn
  onto another net), and a tie cell whose output is wired to its rail (the
  netlist then merges them: `check_cell` finds the rail reaching no device),
  a pin layer declared for a port the schematic lacks, and a pin layer
  other than li1 or met2 (the bias pin's layer); a search over its budget of tries in
  the place stage (atleast_3of5 given 50) and in the route stage (nand2
  given the 36 placements it lays out and one routing pass), and a budget
  that is not a positive whole number of tries (`soon`, `2.5`, `0`).
  Each must give a one-line error, a non-zero exit and no partial cell. A
  good NAND2 goes through the same harness as a control.
- `reports/cells.md`: sites, area, devices, breaks, DRC and LVS for each
  cell, next to the nearest kit cell.
- `reports/kitnet.md`: the kit-cell network of each cell with no kit
  counterpart, with its sites, leakage per state and delay (below).
- Verilog model, RC extraction and ngspice at tt and ss (`tests/checks/30_sim.sh`),
  producing `reports/sim.md`, `reports/leakage.csv` and `reports/longl.md`
  (each lp variant next to its base cell). The reference is like for like
  (specification S1.2): each nearest kit cell's own layout
  (`libs.ref/sky130_fd_sc_hd/mag`) is extracted exactly as ours
  (`checks/extract_kit_rc.sh` runs `checks/extract_rc.sh` on a copy in
  `build/kit`, never committed) and simulated in the same session, per
  input state (column `kit_extracted_leakage_A` of `reports/leakage.csv`;
  the kit netlist's figure stays as `kit_leakage_A`) and for every arc at
  10 fF. The kit netlist has no junction areas: at tt it agrees with the
  extracted kit cell within about 1 %, at ss 100 C it reads 45-59 % low, so
  every ss ratio against it is inflated. `scripts/sim/kit_agree.tcl` checks
  that the kit's inv_1 extracted and from its netlist agree at tt within
  5 % (today -1.1 %). `scripts/sim/vmin.tcl` gives each cell's DC lowest
  supply beside its kit cell's, both extracted: tt, 25 C, one DC sweep per
  input state from 1.80 V down in 25 mV steps, the lowest step from which
  every higher one keeps every state's output within 10 % of its rail (one
  ngspice session for the library). `make datasheets` writes
  `reports/datasheets/` from those results and the committed Liberty: leakage
  per state next to the kit cell extracted and from its netlist, the lowest
  supply, ngspice delays next to the kit cell's (both extracted), Liberty
  timing, energy and pin capacitance at the nominal corners next to the kit
  cell's, and the lp trade.
- LEF (`lib/ils_hd.lef`): it must equal the regenerated file, agree with
  Magic's `lef write`, and read in OpenROAD without a warning. OpenROAD's
  `pin_access` (what ORFS's global route runs first) on each cell alone
  finds an access point on every signal pin, the kit's fa_1 and inv_1 as
  controls (`checks/views_pin_access.sh`); a cell without one is a row of
  `reports/unmet.md` (target `pin_access`). ha_1's first layout (11 sites,
  3 breaks) had none for B: the router had run met1 straps on the hd
  tracks either side of its li1 pad (A's and an internal net's), whose mcon
  pads left no room for a via's met1 pad, and ORFS's global route stopped
  with DRT-0073.
- CDL (`lib/ils_hd.cdl`): it must equal the regenerated file.
- Originality: every cell is XORed against the same-width kit cells
  (`reports/originality.md`).
- A cell with a bias pin (`ils_hd__csth3_1`, specification S3.8) has its own bench
  (`tests/checks/32_csth.sh`, `scripts/sim/csth.tcl`): every input state,
  post-extraction, at its stated operating points (see "The
  current-summing gate").
- Fault campaign (`make faults`, `reports/faults.md`): nine damaged copies,
  each caught by its named check; the ninth is an lp variant with one
  pfet's L shortened in its layout (0.22 to 0.18 um), which LVS must catch
  as a property error, so an lp cell can never be built with the wrong L
  unnoticed. Fault 14: schmittinv_1 rebuilt from a copy of its schematic
  without the feedback devices (`faults/sch_remove.tcl`); the hysteresis
  bench must fail on it ("hysteresis -0.0000 V, not above 1 % of VDD").
  The faults run at once (`faults/run.sh`, the longest first, at most
  nproc of them), each in its own folder `build/faults/fN` with its own
  results, times, log and status; every tool run holds one of nproc slots
  (a check's undamaged and damaged copies are two; under `make test` the
  suite's own job slots, shared with the stages beside the campaign), so
  no more than nproc tools run. `faults/report.sh` merges the folders in
  fault order and fails when a fault has no row.
- Parallel stages write no common file (`tests/checks/65_writes.sh`): two
  workers of each stage that runs them at once (two faults, two per-cell
  DRC/LVS workers, two R+C extractions of ours and kit cells into one
  folder, two `bin/ilsynth build` runs into one folder, the two
  KLayout parts of an abutment array, two block flows to synthesis, the
  quick sign-off checks of two routed blocks) run at once under
  `tests/writes/trace.sh` (strace), and `tests/writes/disjoint.tcl` fails
  on a file both wrote. Concurrent runs share the cores: the blocks run at
  most nproc at once with nproc over that many as ORFS's `NUM_CORES` and
  KLayout's `THREADS`, the array's two KLayout parts half each.
- Hysteresis (`scripts/sim/hysteresis.tcl`, `make hysteresis`,
  `reports/hysteresis.md`, run with the simulation in
  `tests/checks/30_sim.sh`): the cells declared `schmitt 1`, post-extraction,
  at tt 25 C 1.8 V, ss 100 C 1.6 V, ff -40 C 1.95 V and tt 25 C 0.6 V, next
  to their nearest kit cells extracted like ours and to the kit's
  `sky130_fd_io__xres_buf_hys`; see the history, "Status (release 3: the Schmitt-trigger cells)".

- Liberty (`tests/checks/40_views.sh`): the five corners are regenerated
  (one ngspice session per corner, corners in parallel) and must equal the
  committed `lib/*.lib`; Yosys and OpenSTA read each one, and OpenSTA times
  a path through every cell; one arc per cell re-simulated between grid
  points must agree with the table within 10 %; the kit's own inv_1,
  maj3_1 and fa_1 (two outputs; the kit's two timing groups of a
  non-unate arc compared as their worse, as ours is written) go through
  the same characteriser (`reports/characterisation.md`, which also says
  where the points over 20 % sit and why);
  three malformed inputs must fail with a one-line error and no Liberty.
- The Liberty against an independent bench (`tests/checks/85_libcheck.sh`,
  `scripts/libcheck/bench.tcl`, `reports/libcheck.md`): a bench sharing no
  code with the characteriser re-simulates every cell at every corner of
  `lib/` (one ngspice session a corner) and compares every entry type, the
  `when`-less group against the worst side-input state of one arc per
  output at three table points; its limits are in its header, its misses
  rows of `reports/unmet.md` (`liberty_vs_bench`). Planted copies of the tt
  Liberty (a table x2, rise and fall swapped, a sense flipped, the least
  state in place of the worst) must be rejected, and its inputs removed or
  garbled must fail with one line. About 200 s on 2 cores, not yet in the
  CI time above. The same bench simulates the reports' figures a second
  time (`bench.tcl figures-sim` and `figures-judge`): every cell's lowest
  supply, the Schmitt cells' VT+, VT- and hysteresis at four corners,
  csth3_1's static current per state, and our adders' longest-carry delays
  and lowest supply with right static levels, against the committed
  reports (rows of target `reports_vs_bench`); planted copies of the
  reports (a figure x2, the other extreme in the place of a least or worst
  value) must be rejected. What still has no second simulation is listed
  in `reports/libcheck.md`.
- The routed blocks (`tests/checks/50_block.sh`, also `make block`, or
  `make block-DESIGN`): every ORFS design `flow/DESIGN/config.mk` runs
  sky130hd to 6_final.gds; Magic drc(full), the kit KLayout deck, netgen
  LVS against the cells' xschem netlists and again against the CDL the
  design gives ORFS (`CDL_FILE`: the kit's CDL with `lib/ils_hd.cdl`
  appended) as the only reference, kit cells and ours (netgen reads the
  kit's transistors as the subcircuits Magic extracts, so each CDL `M`
  device is read as its `sky130_fd_pr__` subcircuit; a CDL with one gate
  moved fails it), OpenSTA with the routed SPEF at the design's corner
  (our Liberty with the kit's of the same corner, or ours alone where the
  kit has none: then every instance must be ours, and a planted kit buffer
  must fail it),
  Icarus over every input vector of the design's `tb.v`, and the
  hand-written ils_hd instances (`instances.txt`) in the routed netlist
  (`reports/block_DESIGN.md`, whose description is `flow/DESIGN/about.md`).
  `flow/ils_adder8`: an 8-bit adder whose carry chain is ils_hd cells:
  bit 0 is a half adder (ha_1: generate A&B and propagate A^B) into
  tw211_1 (c1 = g | p&cin), and g6, p6 are two maj3_1 with their third
  input tied by tielo_1 and tiehi_1 (MAJ(a, b, 0) = a&b, MAJ(a, b, 1) =
  a|b). Every ils_hd instance is dont_touch but one, for repair_design
  only: u_nc5, the inverter that takes the lp cell u_c5's weak output
  (c5_n). With ha_1 in bit 0, global placement put the two 37 um apart
  (c5_n's slew 1.53 ns over the 1.5 ns limit) and the dont_touch load pin
  forbade the buffer that repairs it (RSZ-3006); the resizer now inserts
  one kit buffer there (`hook_pre_resize.tcl`, `hook_post_resize.tcl`),
  and the instances check still finds every hand-written cell unchanged;
  `flow/ils_vote`: voting over five sensor flags with the release-2
  threshold cells and the x2/x4 drives, beside synthesised kit logic;
  its always-on outputs are lp end to end (th2of4lp_1, th3of4lp_1 and
  maj5lp_1 each into an invlp_1, maj5lp_1 also into a buflp_1), so every
  lp cell of the library sits in a routed, signed-off block (the others
  in `flow/ils_adder8` and the lp adders of `flow/ils_adders`).
  Both share the dont_touch and padding hooks of `flow/common`.
  `flow/ils_csth` (release 3): four current-summing gates, their bias VGG
  a top-level port brought to each on met2 alone, with one more check,
  `bias` (`checks/block_bias.tcl`: every wire, via, pin and port of the
  net on met2); built and timed with the tt_025C_0v60 Liberty
  (`ILS_CORNER` in its config.mk).
- Runs that depend only on their inputs. The ngspice here is built with
  OpenMP (2 threads by its spinit): every ngspice run goes through
  `scripts/ngspice.tcl`, whose control preamble sets `num_threads=1` in
  every deck, and which runs ngspice in a working folder of its own (its
  own `.spiceinit`, so none is read from HOME; its own `bsim4v5.out`).
  `tests/run.sh` exports `OMP_NUM_THREADS=1` (GNU `nproc` reads that
  variable as a limit, so the scripts count cores with
  `env -u OMP_NUM_THREADS nproc`) and every tool run holds one of as many
  job slots as cores (`scripts/slot.sh`). `tests/checks/88_decks.sh` reads
  back every deck the benches left in the build (`tests/ngspice/decks.tcl`
  names the deck writers) and fails on one without `num_threads=1`, on a
  writer that left none and on no deck at all, with a planted copy of a
  deck that lost the line. `tests/checks/57_writes.sh` runs the parallel workers of the
  simulation, characterisation and adders stages on small inputs under
  strace (`tests/writes/stages.sh`) and fails where two wrote one file.

## The flows' specification (`flow/spec.tcl`)

One table declares what every block is constrained and timed with: its
clock period, input and output delays, output loads, input transition and
driving cell (none), derates (none: OpenSTA's 1.0 early and late; no
`set_timing_derate` in an SDC, a hook, the platform or the sign-off),
`SETUP_SLACK_MARGIN` and `HOLD_SLACK_MARGIN` (ORFS's default 0 where
unset; ils_vote 0.1 ns), the Liberty header limits it relies on
(`default_max_transition`, units, thresholds, and pin limits such as
inv_1's `max_capacitance` under ils_vote's 80 fF wake line), and its
corner triple (our Liberty corner, the kit's, the RC corner).  The RC
corner is sky130hd's only one: `rcx_patterns.rules` (one model, index 0,
extracted by ORFS's final report) and `setRC.tcl` before routing; ORFS
itself reads the kit's tt_025C_1v80 Liberty (the platform's
`LIB_FILES`).  ils_adder8, ils_adders and ils_vote: (tt_025C_1v80,
tt_025C_1v80, nominal).  ils_csth: (tt_025C_0v60, none, nominal): the kit
ships no hd Liberty below 1.28 V (the table lists the 16 corners it ships,
checked against its folder), so the block is timed through its four
csth3_1 alone, its kit cells (taps, fill) being physical only; the list of
figures not yet met holds it as a row (flow_kit_corner) until the kit
cells such a block needs have a Liberty at 0.6 V.

`checks/flow_spec.tcl` (unit_flow_spec in `make test`) reads every
`flow/DESIGN/config.mk` with `flow/common/ils.mk` as make does, evaluates
every `constraint.sdc` with its commands stubbed (a command it does not
know is an error), reads the Liberty headers of `lib/` and the kit, the
platform's config, RC rules and derate file and ORFS's defaults, and fails
on any difference, naming design, setting, declared and found value; also
on a design with no entry, an entry with no design, a Liberty of `lib/`
with none, a setting it cannot read, and a kit corner declared none where
the kit has one.  Its unit test plants 37 copies, each with one change (a
period, a port's delay, a load, a derate, a corner, a margin, a Liberty
limit, the platform's Liberty or RC model, ...), each of which must fail
with its line.  Change a flow and the table together, never the table to
make the check pass.

## Kit networks: the reference of a cell no kit cell matches
th2of4_1, th3of4_1 and maj5_1 (and their lp variants) have no kit
counterpart. Their reference is the smallest network of `sky130_fd_sc_hd`
cells with the same function, made by `scripts/kitnet.tcl`
(`tests/checks/70_kitnet.sh`, `reports/kitnet.md`, `reports/kitnet.tsv`).
It picks the cells itself: every cell whose declared function differs from
its nearest kit cell's Liberty function (pins mapped as in
`scripts/sim/kitmap.tcl`). It never takes a network drawn by hand. Each
declared function becomes a Verilog sum of products
(`function_sum_of_products`), written twice: once with its terms in order
and once reversed. One Yosys run maps both to the kit tt Liberty, leaving
out ORFS sky130hd's `DONT_USE_CELLS`, which it reads from
`$FLOW_HOME/platforms/sky130hd/config.mk`. It tries five area-oriented ABC
scripts on each (`map -a`, `amap`, `&nf -a`, and `&deepsyn` with fixed
iterations and seed before `amap` or `&nf -a`) and keeps the network with
the fewest sites, whose widths come from the kit LEF. That is the smallest
network this search finds, not a proven minimum. ngspice simulates each network
as a whole from the kit's SPICE netlist at tt and ss, with the same
conventions as `scripts/sim/sim.tcl`, in one session per corner, giving its
leakage in every input state. In every state the network's output must
match the declared function, or the check fails. The check also runs once
more with two networks swapped and must see that fail. OpenSTA with the kit
Liberty gives the worst delay at 0.05 ns slew and 5 fF. Last, the DC
lowest supply (specification S4.7): each network is written as a subckt of kit cells
(`BUILD/kitnet/networks.spice`), its kit cells extracted from their own
layouts exactly as ours are (`checks/extract_kit_rc.sh`), and swept beside
our cells on the lowest-supply bench (`scripts/sim/vmin.tcl --kitnet`, tt,
25 mV steps, every state within 10 % of the rails) into
`BUILD/kitnet/vmin/vmin.result`; `reports/kitnet.md` gives both, and the
target `vmin_lp` judges an lp variant with no kit cell against its network
(the networks of th2of4, maj5 and tw2111 need 200 mV, of th3of4 and
tw22111 150 mV). The leakage sessions then run once more with those
extracted kit cells (column `extracted_leakage_A` of `reports/kitnet.tsv`):
at ss a network extracted leaks 1.7x to 2.4x its netlist's figure (the
junctions), and the lp goals (`kitnet_leakx_tt_lp`, `kitnet_leakx_ss_lp`)
judge against it, as `leakx_*` judges a cell with a kit counterpart. It
adds about 25 s of ngspice, two more sessions and a few kit-cell extractions.
Today's networks: th2of4 `a211oi_1 x2 + nor2_1` and th3of4
`o211ai_1 x2 + nand2_1`, 15 sites each; maj5 `a222oi_1 + nor2_1 x2 +
o22a_1`, 21 sites. The targets (area at most 0.7x the network, and leakage against
it) are `kitnet_*` in `cells/targets.tcl`.

## Figures not yet met and releases
Every figure the library is meant to reach is declared once, with its
section of the library's specification (`docs/specification.md`), in
`cells/targets.tcl`: standby leakage against the nearest
kit cell (standard cells at most 0.5x, lp variants at most 0.25x, at tt and
at ss, against the kit netlist; and the like-for-like goals against the
kit cell, or for a cell no kit cell matches its kit network, extracted
like ours: standard cells at most 0.5x at tt and 1.0x at ss, lp variants
at most 0.1x and 0.5x (the always-on family's goals; the like-for-like
leakage goals before them asked 0.25x and 1.0x), and an lp variant's DC lowest supply at most 25 mV above its
reference's), area (no wider than the kit cell; lp
variants at most 1.25x its area; no release-1 cell wider than today), the
characteriser's delay error on the kit's own cells (mean at most 5 %, worst
at most 20 %), synthesis time from `make bench` (maj3_1 at most 15 s and
every cell at most 60 s on one core, the whole library at most 5 minutes on
2 cores; each scaling-series cell within the bench's budget) and CI time
(60 minutes on 2 cores). Synthesis time is judged by figures that are the
same on every machine, never by wall seconds alone (printed beside): a
cell's time over inv_1's, both built in the same `make bench` run on the
same core (inv_1 three times on each core first, the median), with the
specification's seconds turned into ratios over inv_1's 0.35 s of the
bench they were last judged by, rounded down (maj3_1 at most 42x inv_1,
every cell 171x, the library make on 2 cores 857x, each scaling-series
cell 342x for its 120 s); the scaling series is built with `--budget
BENCH_BUDGET` (a count of tries, 20000 as the library's default, never
seconds), and a cell its search cannot finish in that count is a row.

`make test` measures each one from the figures it has just written
(`scripts/unmet.tcl`, check `unmet_list`) and writes `reports/unmet.md`: one
row per figure not met, with the target, the measured value, the cell or
design and the report with the detail. A figure that is not measured (no
`reports/bench.tsv` yet, a column the bench does not write yet, a figure
older than the test run) is a row too, never a pass. `.ci/run` prints the
list just before its closing `N passed, N failed` line, adding a row for its
own time when it is over 60 minutes or was not taken on 2 cores. A missed
figure stays in the list: it is never made to pass by changing a target,
the bench or a tolerance.

`make release VERSION=x.y` tags HEAD as `vx.y` only when the tree is clean,
the committed `reports/unmet.md` holds no row, and a clean `make test`
(`.ci/run`, on cores 0 and 1) passes with an empty list; otherwise it
refuses with the reasons and the list, and exits 1. No release tag exists
yet: the list is not empty. `tests/unit/test_unmet.tcl` runs the list and
the release decision on a two-cell case (`tests/cases/unmet/`) whose
targets are met, and again with one target made unreachable: the row
appears and the release refuses with it.

## Synthesis with ils_hd
`make synthesis` (`scripts/synthesis.tcl`, in `make test` as
`tests/checks/47_synthesis.sh`) maps six small threshold-logic designs
(`tests/cases/synthesis/*.v`: a 5-input voter, a weighted 3-of-5 vote, a
2-of-4 detector, a 4-input thermometer, a 4-bit adder, a 4-bit TMR voter)
with Yosys (`synth -flatten`, `abc -liberty`) twice: to the kit's hd
Liberty alone and to the kit plus ils_hd, with four ABC scripts (Yosys's
default `&nf`, `map`, `map -a`, `&deepsyn` then `&nf -a`), both without
ORFS sky130hd's `DONT_USE_CELLS`; nothing steers ABC towards our cells.
Its corners are the `lib/ils_hd__*.lib` files present, each paired with
the kit Liberty of the same name or, where the kit has none, the one of
the nearest supply: the kit has nothing below 1.28 V, so a 0.60 V corner
is mapped beside `ss_n40C_1v28`. Every mapped netlist is simulated by
Icarus against its RTL in every input state (kit models and
`lib/ils_hd.v`), and a copy with one of our cells' outputs inverted must
fail. `reports/synthesis.md` has the cells ABC picks, area, Liberty
leakage and ABC's delay against kit-only, per design, script and corner,
and why ABC picks or leaves each cell (area ties, multi-output cells,
which mappers match a whole threshold function). On cores 0 and 1 it
takes 13 to 15 s with today's three corners, about 20 s with five.

## The current-summing gate (`ils_hd__csth3_1`)
The threshold-logic gate of "Threshold-logic systems consisting of
subthreshold MOS circuits" (section 4 and Fig. 7; section 5 for k = 1.5), re-sized for SKY130:
`ils_hd__csth3_1`, inputs A B C, output X = MAJ(A, B, C), and a bias
input VGG. Three unit current sources (M21-M23, pfet_01v8_hvt, gate the
input: on when the input is 0) put I0 each into the summing line S; the
threshold device M24 (nfet_01v8, gate VGG, 1.5 times the unit width)
draws 1.5 I0 out of it; a pseudo-nMOS inverter (load M25, driver M26)
gives X. Two or more inputs at 1 leave at most I0 flowing in, S falls
below VGG, the inverter (inversion voltage VGG) gives X = 1.

**Sizes and why** (`cells/ils_hd__csth3_1.sch`, 7 devices, 11 sites):

| device | role | model | W um | L um | why |
|---|---|---|---|---|---|
| M21-M23 | unit sources | pfet_01v8_hvt | 0.42 | 0.15 | the narrowest hvt pfet carries I0 = 9.9 nA at VDD 0.625 V with its gate at 0 (the paper: 10 nA near 600 mV) |
| M24 | threshold device | nfet_01v8 | 0.63 | 0.50 | k = 1.5 times the unit nfet's 0.42; L 0.5: at L 0.15 its drain-induced barrier lowering held S at 0.475 V with all three sources on, below VGG 0.526 V, and X was wrong in state 000 (schematic bench, tt, 0.625 V) |
| M25 | inverter load | pfet_01v8_hvt | 0.42 | 0.15 | a unit source: it carries I0 |
| M26 | inverter driver | nfet_01v8 | 0.42 | 0.50 | the unit nfet, as M24 in L: it carries I0 at gate VGG, so the inversion voltage is VGG (section 4) |
| M27 | holds M25's gate low | nfet_01v8 | 0.42 | 0.15 | diode-connected (gate = drain = N, source VGND), the structure of `ils_hd__tiehi_1` |

At L 0.15 for all devices the pfets need VDD 0.626 V and VGG is 0.53 V
but the gate fails; pfets at L 0.35 (the paper's length) need 0.77 V.
**The load's gate** is held low by the tie cells' structure reused in
the schematic (M27), not by a rail: the generator has no device gated by
a rail, and a gate wired to VGND would merge the gate net with the rail
in the netlist (`check_cell` rejects a rail reaching no device for the
same reason in tie cells); reusing the tie structure needs no generator
change and no new layout rule, and the cell passes every check the ties
pass.

**VGG on met2** (a general mechanism): `declare_cell ... bias {VGG}
pin_layer {VGG met2}`. A bias port is a port outside the logic function
(`function_bias`; the schematic check, the Verilog, CDL and Liberty
writers and the benches know it); a port declared on met2 keeps its li1
pin pad on an hd li1 track (x 0.23 + 0.46 i, which is an hd met2 track)
and gets a via stack there (`pin_met2_stack` in `src/layout.tcl`: mcon,
the kit M1M2_PR via's met1 pad 0.32 x 0.26, via1, numbers in
`src/tech.tcl` with their rule names) and a met2 strip 0.26 wide along
its track from y 0.17 to 2.55 (inside the cell by m2.2/2, so strips of
neighbouring rows keep m2.2); the strip is the port. A via stack within
m1.2 of the rails or of another net's met1 is an error naming the port.
The LEF (`scripts/lef.tcl`: a pin's top layer, now met2 where its net
reaches met2) declares `PIN VGG DIRECTION INPUT USE ANALOG`, `LAYER met2`;
it agrees with Magic's `lef write`, reads in OpenROAD without a warning,
and OpenROAD's `pin_access` finds an access point on every pin including
VGG. Every other cell's GDS is byte-identical to before (all 29 compared
with `cmp`).

**Its own bench** (`scripts/sim/csth.tcl`, `tests/checks/32_csth.sh`,
`make csth`, `reports/csth_ils_hd__csth3_1.md`): every input state,
post-extraction (R+C), at the operating points the declaration states
(`operating` in `cells/cells.tcl`), each check a number that can fail:
the output level against the stated swing, the summing line's low level
(at most the stated value where X = 1) and high level (at least VGG where
X = 0), the static current (at most 3 I0) and the unit current (where
stated). VGG "unit" is the paper's rule (the supply circuit of Fig. 5
sets VGG so that a unit nfet carries the unit source's current): the
bench finds it by a DC sweep of the unit nfet against the unit pfet,
drains at VDD/2. Beside each state, the standby leakage of
`ils_hd__maj3_1` and of the kit's maj3_1, both extracted from their
layouts, same session, same supply. The library-wide benches
(`scripts/sim/sim.tcl`, `vmin.tcl`) drive cells with logic levels alone
and take the cells without a bias pin (`scripts/cells_list.tcl logic`).

| point | VDD V | VGG V | I0 nA | X for 0 (stated) | X for 1 (stated) | S low where X = 1 (stated) | static nA, mean / largest | maj3_1 / kit maj3_1 pA |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | 0.625 | 0.483 (unit) | 9.9 | 0.004-0.006 (<= 0.0625) | 0.625 (>= 0.5625) | 0.085 (<= 0.2) | 17.4 / 26 | 0.028 / 0.028 |
| ss 100 C | 0.625 | 0.481 (unit) | 22.1 | 0.008-0.012 (<= 0.0625) | 0.625 (>= 0.5625) | 0.051 (<= 0.2) | 38.6 / 58.5 | 4.4 / 4.5 |
| tt 25 C | 1.8 | 1.25 (stated) | 46 400 | 0.485-0.680 (<= 0.72) | 1.756-1.800 (>= 1.62) | 0.79 (<= 1.0) | 64 100 / 93 500 | 3.4 / 3.4 |

The paper measured 28 nA at most at I0 = 10 nA; here 26 nA. At 1.8 V the
unit-match VGG (1.42 V) does not work: with one source on, the summing
line cannot rise above it (S 1.28 V), and X stays high; VGG 1.25 V gives
the function with a **reduced swing** (X low 0.49 to 0.68 V), tested
against the swing stated above. The cost of the style: the static current
is 6.2e5 times the kit maj3_1's standby leakage at 0.625 V (8.6e3 at ss
100 C), rows of `reports/unmet.md` (targets `csth_static_tt`,
`csth_static_ss`: the library's 0.5x standby goal applied to it).

**Fault 15** (`faults/run.sh 15`): a copy of the schematic with M24 at
the unit width (k = 1), built, extracted and benched like the good copy:
the bench fails (state 011: summing line 0.312 V over the stated 0.2 V;
at 1.8 V X 1.156 V where the stated high is 1.62 V), the undamaged copy passes. At 0.625 V its output levels still pass: k = 1 balances one source against the sink, and only the summing line shows it.

**Liberty.** VGG is an input pin without arcs (`direction : input`, a
comment with its level at that corner), the cell `dont_use : true` in
every file (its bias must be wired by hand: synthesis and the resizer
never pick it). The characteriser holds VGG at the manifest's `bias_v`
for the corner (the unit-match value, which the bench checks within
5 mV, but at tt_025C_1v80: 1.25 V as stated). At tt_025C_0v60 (VGG
0.464 V) and ss_n40C_0v60 (0.3635 V, I0 10 pA) it is characterised
(A->X about 0.42 us at 5 fF, tt); at tt_025C_1v80, ss_100C_1v60 and
ff_n40C_1v95 it is declared unusable (`::sim_unusable`, reason "does not
start at its rail": X low at 0.61, 1.30 and 0.99 V), left out of those
files with the measured reason in their headers, and checked on every
run (rows `liberty_nominal_cells_*` of `reports/unmet.md`). The Verilog
model ignores VGG; its specify delays come from the tt_025C_0v60 Liberty
(`scripts/verilog.tcl --liberty` given twice: the first file holding a
cell), and its truth-table testbench waits twice the cell's slowest
delay. The CDL has VGG as an `I` pin.

**The routed block** `flow/ils_csth` (four csth3_1: three majorities of
three flags and their majority; `flow/ils_csth/about.md`): VGG is the
top-level port `vgg`. OpenROAD has no per-net layer range, so
`flow/common/ils_bias.tcl` (for any design setting `ILS_BIAS_NET`) stacks
the net's instances in one column of neighbouring rows (FIRM), clear of
the tap cells and 2 um from the power grid's met4 straps (whose via
stacks carry met2 pads on the rails), puts the port on met2 on the bottom
edge under their pins' track, and before detailed routing draws one met2
wire along it as the net's own FIXED wiring (a special net would do the
same, but the placement checks count a special wire over a cell with a
met2 pin as a blocked layer, DPL-0010). The detailed router keeps it and
adds nothing: `checks/block_bias.tcl` (`block_bias_ils_csth` in make
test) reads 6_final.odb and finds 1 met2 segment, 0 vias, 4 instance pins
and the port on met2 under it. The block is built and timed with the
tt_025C_0v60 Liberty (`ILS_CORNER` in its config.mk, read by
`checks/block_flow.sh` and `block_check.sh`). Signed off like the others:
Magic drc(full) 0, KLayout deck 0, LVS unique against the schematics and
against the CDL, STA met (v[8] -> vote 3.22 us at tt 0.6 V), Icarus on
all 512 vectors, 4 of 4 instances.

**Cost in `make test`** (cores 2 and 3, a machine at a load of 13 to 14
from other work, 2026-12-17; the whole make test 2260 s with it): the
cell's build about 10 s, its DRC, LVS and R+C extraction about 4 s, its
bench 28 to 38 s, its Liberty 10.6 s over the five corners (2.0, 2.1,
1.6, 2.7, 2.2 s), the abutment array about 6 % more pairs (34 cells with
the kit neighbours instead of 33), the block flow/ils_csth 87 to 107 s
wall to 6_final.gds and about 30 s of sign-off, run beside the other
three blocks (the four at once 123 s), fault 15 91 s (two builds,
extractions and benches of the operating points only, `--liberty-check
0`; 232 s in the last make test's campaign before it skipped the Liberty
bias sweeps): about 4 to 6 minutes of the 60 allowed. The last make test
(all 250 checks passed) took 1924 s on cores 2 and 3 of that machine.

**Not reached** (rows of `reports/unmet.md`): the static current against
the kit maj3_1's leakage (6.2e5x at tt, 8.6e3x at ss; the style draws
current in every state: at least 0.5x is asked of every standard cell);
the three nominal-supply Liberty files (the cell does not reach its rails
there); its width (11 sites, kit maj3_1 8); and its synthesis time in
`make bench` (not rerun: the bench rebuilds the library and its wall-time
rows need idle cores).

## The characteriser: method notes and the measurements behind them

These notes were written into `reports/characterisation.md` by its writer until the report kept to what each run measures; their figures come from the runs of 2026-12-16 and 2026-12-17 that they name (the history of the work, `docs/history.md`), not from the current run.

**Where the worst points came from, and what was fixed.** (1) *Resistance counted twice (ours, fixed).* The kit's FET models carry their own source and drain series resistance (`rsh = swx_nrds` times `nrs`/`nrd`, by default 0.14/w squares: about 125 ohm a side for an nfet of W 0.65, 259 ohm for a pfet_01v8_hvt of W 1), calibrated on contacted devices; Magic's R+C extraction added the same diffusion and licon resistance again (licon on pdiff 585 ohm a cut, on ndiff 185 ohm, plus the diffusion's sheet R), so every edge, and the pfet's rise most, came out slow. The characterisation netlist now has the extraction's capacitances and junction areas with its resistors shorted (`sim_canonical` in scripts/liberty/sim.tcl): on the extracted kit cells the delay mean |error| went from 9.9 % to 5.3 % and the transitions' from 18.8 % to 8.0 % (max 119 % -> 133 %, the same point, below); taking Magic's resistance instead of the models' (nrs = nrd = 0) gave 6.2 % and 10.9 %. What goes with it is the cells' li1 and poly wiring resistance, a few hundred ohm at most against a drive of several kilohm. (2) *The kit's inv_1 itself.* Nearly all entries over 20 % are inv_1's. The kit's inv_1 tables imply a pull-up 15 % stronger than the identical output pfet (W 1, L 0.15) of the kit's own maj3_1 and fa_1: rise_transition grows with load by 8.0 ns/pF at the fastest slew for inv_1 against 9.5 ns/pF (maj3_1 X) and 9.4 ns/pF (fa_1 COUT); the fall slopes agree (4.4, 4.2, 4.2 ns/pF). Ours is 10.5 ns/pF for all three, the same device giving the same drive. A stronger pull-up also raises the switching threshold, which is what the slow-slew corner measures: inv_1 cell_fall at slew 1.5 ns and 0.0005 pF is -11 ps (ours) against 32 ps (kit), a 43 ps shift on a 2.5 ns ramp, 133 % against the 5 ps floor; cell_rise at the same point moves the other way. No setting of ours makes inv_1 agree without making maj3_1 and fa_1 disagree. (3) *The rest*: the rise tables of maj3_1 and fa_1 stay about 10 % slow (rise_transition bias +9 to +14 %), the fall tables within a few %: the pfet_01v8_hvt of `libs.tech/combined` is weaker than what the kit was characterised with (its provenance is not documented). The thresholds are the kit's (20/50/80 %, slew_derate 1) and so is the input (the kit's normalized_driver_waveform is a linear ramp of slew/0.6, as ours). Input capacitance stays 13 to 38 % over the kit's: Magic's wiring capacitance of a pin (fa_1 A: 4.8 fF, 3.1 fF of it to the substrate) is about 1.7 times what the kit's pin capacitances leave over the gates (the schematic netlist's pin capacitance), an extraction matter, not the characteriser's. The accuracy targets (mean 5 %, worst 20 %) stay rows of reports/unmet.md until the kit's inv_1 is explained.

Where the two netlists disagree with the kit, the schematic (no parasitics, no junction areas) is fast on every multi-stage cell, as it should be; our own accuracy (time step, interpolation) is within 0.3 % mean (max 4 %, on a 13 ps delay) of a 2 ps, reltol 1e-4 reference (inv_1, buf_1, maj3_1, ha_1), and re-simulation between grid points agrees with the tables (views_interp).

## Low-supply corners (tt_025C_0v60, ss_n40C_0v60)

The kit's hd Liberty stops at 1.28 V; its model corners (tt, ss, ff, sf, fs of `libs.tech/combined`) take any temperature, so both corners run on the kit's own tt and ss models at 25 C and -40 C. Both are built by `make views` and checked by make test like the nominal ones (committed equals regenerated, Yosys, OpenSTA and OpenROAD with a path through every cell, functions). **Index.** The kit's slew index (0.01 to 1.5 ns) spans its inv_1's fastest edge (fall at the smallest load, 7.8 ps) to its slowest (rise at the largest load, 1.47 ns); `scripts/liberty/lv_index.tcl` measures the same two edges of our inv_1 at a corner (each input ramp as slow as the edge it drives) and takes the 7-point geometric series between them (at tt_025C_1v80 it gives 0.0087 to 1.9 ns, next to the kit's 0.01 to 1.5). Measured: tt_025C_0v60 fall 6.4 ns, rise 6.2 us: slews 6.4 to 6200 ns; ss_n40C_0v60 fall 116 ns, rise 4.1 ms (the pfet_01v8_hvt is in weak inversion at 0.6 V; cold is the slow corner, by 660x on the rise against tt): slews 120 ns to 4.1 ms. Loads stay the kit's (a net's capacitance does not change with the supply). **max_transition** is the top of the slew index (6200 ns, 4.1 ms), chosen as the kit's 1.5 ns is: the slowest edge of the library's inv_1, so that every slew a cell may see is in its tables; max_capacitance is then found as at nominal (the load where the slowest transition of any arc at any slew reaches it). abstol and gmin are 1e-15 (an ss -40 C pull-up is 20 pA).

**Time step per table point.** One time step per corner (set by the fastest edge) across 3 (tt) to 5 (ss) decades of edge speed cost 2.1 to 3.1x a nominal corner's time points per arc at tt_025C_0v60 and 113x for inv_1 at ss_n40C_0v60. Now (scripts/liberty/sim.tcl, sim_edges; characterise.tcl, char_probe) every table point and edge of a low-supply corner is its own transient in the same circuit (the input source altered between runs, each from its own operating point), ending 2x the arc's settling time after the input ramp, its largest step 1/50 of its length: about 100 time points each at any supply (tt_025C_0v60: 7 938 transients, 816 000 points, 102 each; ss_n40C_0v60: 95 each; a nominal corner's 7-pulse transient takes 1 053, 75 an edge). The settling time comes from a first estimate per arc: at its smallest and largest load and fastest slew, both edges with a long window (30x a load-scaled guess, 200 steps), the time the output takes to come within 1 % of its rail; linear in the load between them. Why per arc: at 0.6 V the cells' own delays differ by 100x at one load (the lp cells' long channels in weak inversion are 20x slower than their length says), so a corner-wide rule left 40 % of the jobs to retries. Every point is still settle-checked (output within 1 % of its rail at the window's end, and at its start); one that does not settle runs again with 3x its window, up to 4 times, then is an error naming cell, arc and point. The nominal corners keep their rule (one 7-pulse transient per load, 0.5 ns step): their tables are byte-equal to before. **Accuracy** against a reference of 500 steps per transient and reltol 1e-4 (inv_1, buf_1, maj3_1, ha_1, tw211_1; 1 176 delay entries a corner): tt_025C_0v60 delay mean |difference| 0.08 % (max 0.6 %), transitions 0.6 % mean (max 5.5 %, tw211_1 C->X fall_transition, 549 vs 581 ns); ss_n40C_0v60 delay 0.07 % (max 2.9 %), transitions 0.4 % mean. **Cost** (make views-build on 2 cores, `taskset -c 2,3`, make -j2 as CI, 2026-12-17, same machine load): the three nominal corners 291 s, all five 414 s (+123 s); per corner tt_025C_1v80 138 s, ss_100C_1v60 147 s, ff_n40C_1v95 137 s, tt_025C_0v60 186 s (first estimate 15 s), ss_n40C_0v60 139 s (first estimate 27 s, three rounds for the cells that never settle).

**Cells that cannot work there**: `reports/characterisation.md` lists them from `::sim_unusable` in each run (an earlier version of this note named cells at tt_025C_0v60 that that corner's Liberty now holds).

## The adders' figures: notes from the run of 2026-12-17

Written from the adders' sweep of 2026-12-17 (`make adders-sweep`, then pasted into `reports/adders.md`; moved here so that the report holds only its own run's figures). Every figure below is that run's.

Why the figures differ (written from the measurements above; `scripts/adders/report_notes.md`):

- **Kit RCA, S7 at 1.8 V**: the kit SPICE chain here gives the user's figure (1.03 ns against
  1.04 ns): same netlist, same load; the step cap and the ramps account for the rest. The same
  chain extracted from the kit's own layout (devices and wiring C inside each fa_1) is about 1.7x
  slower: the kit netlist has no parasitic capacitance at all. Our adders carry their cells' and
  the block's wiring C, so the like-for-like reference for our delay and energy is the extracted
  column, not the kit netlist's.
- **Kit RCA, energy per addition**: 156 fJ here against the user's 230 fJ. Here only the adder's
  own supply is counted, over one window; the nine load inverters are on a supply of their own and
  the inputs are ideal sources. Counting the load inverters' switching (and the drivers of the
  inputs' gate charge) as well gives more; the user does not say what the 230 fJ counts.
- **Kit RCA, standby leakage**: 35.9 pA, the mean over the bench's 8 input states (25.7 to
  55.1 pA by state) of the adder's supply alone; the user's 44 pA is within that range, and the
  nine load inverters (0.82 pA each, reports/sim.md) would add about 7 pA to a measurement that
  counts them.
- **Kit RCA, lowest supply**: its static levels are right down to 0.175 V at tt, as the user
  found; at ss 100 C this bench steps by 25 mV, so the user's 0.16 V falls between our 0.175 V
  and 0.150 V.
- **Our ripple-carry adder is about 3x slower than the kit's netlist (1.8x its extracted
  layout)**: in our fa_1 (cells/ils_hd__fa_1.sch) the carry Cb = MAJI(A, B, CIN) pulls up
  through two minimum hvt pfets in series (W 0.42), and Cb drives six gates (the COUT inverter
  and the Mb stage); COUT drives four gates of the cell's own SUM stage besides the next bit's
  six CIN gates. A falling carry waits on those series pfets, so the falling ripple (11111111 +
  00000000 after 11111111 + 00000001) is the worst vector for both RCAs, about twice the rising
  one for ours.
- **Energy**: our fa_1 has 40 transistors against the kit's 28, the block adds its routing, and
  a carry through a bit switches Cb, COUT, Mb and SUM.
- **Leakage**: at tt 1.8 V both our adders leak about 1.8x the kit RCA (mean of the states),
  so the goal of half is missed there; at 0.6 V and below the order turns: the ripple-carry adder
  leaks 0.38x the kit RCA at 0.6 V and 0.25x at 0.2 V, the lookahead 0.62x and 0.39x (the table
  above). At 1.8 V the off current of our cells' many minimum hvt pfets grows with the drain
  voltage (GIDL into VPB, toolchain notes) where the kit's fa_1 has fewer such devices; at the
  supplies the adders are for, their stacks leak less. The kit layout extracted like ours leaks
  about as its netlist at tt, so the gap at 1.8 V is not the extraction's.
- **Our adders at ss 100 C** keep their static levels only down to 0.275 V, where the kit layout
  extracted keeps them to 0.225 V and the kit netlist to 0.175 V: at 100 C the junction and off
  currents of our minimum-width series pfets against their on-current set the level; part of the
  kit netlist's margin is its missing junction leakage.
  At ss 100 C 1.6 V our adders leak about 4x the kit netlist's RCA (139 and 168 pA against
  35 pA), which at 100 C lacks the junction leakage our extraction has (toolchain notes: the kit
  netlist reads 45-59 % low at ss 100 C against its own layout extracted).
- **The lp adders** (the same two netlists, each cell its lp twin; measured by this sweep,
  `make adders-sweep` at the commit named above, 2026-12-17/18): at tt 1.8 V they leak 2.09 pA
  (ripple-carry) and 4.17 pA (lookahead), 0.060x and 0.119x the kit RCA extracted like ours
  (35.1 pA; 0.058x and 0.116x the kit netlist's), within the goal of 0.25x; at ss 100 C 1.6 V
  113 and 129 pA, 1.41x and 1.60x the kit RCA extracted (80.4 pA), far over the goal of 0.5x,
  as their cells are (falp_1 alone is 1.29x the kit fa_1 extracted at ss, cells/cells.tcl): at
  100 C the leakage is the drains' junctions, and the lp cells keep the kit's drain shapes at
  wider pfets. At 1.8 V they are 1.5x (ripple-carry, S7 4.95 ns) and 1.6x (lookahead, 2.17 ns)
  slower than our standard pair and take 1.3x and 1.1x its energy.
- **Their windows are their own.** Each adder's window scales with the on-current of the
  2-stacks of its own devices (the longest L and narrowest W of each device type in its
  netlist): for the lp ripple-carry adder nfet_01v8 W 0.42 L 0.18 and pfet_01v8_hvt W 0.42
  L 0.22, for the lp lookahead L 0.18 and L 0.25 (the narrowest pfet, W 0.42, is the standard
  tie cell's); at tt 0.6 V that is 62 us and 84 us against the standard adders' 23 us, at
  0.3 V 84 ms and 130 ms against 18 ms. With the windows of the standard devices (before
  2026-12-18) the lp adders passed only down to 1.050 V (ripple-carry) and 0.725 V (lookahead)
  at tt; with their own, the lowest supplies are the ones in the table above. The goal of
  0.175 V is judged there (reports/unmet.md).
- **OpenSTA at 0.6 V** (`scripts/adders/sta_lv.tcl`, adders_sta_lv) covers the standard
  adders (rca, cla) only: lib/ils_hd__tt_025C_0v60.lib is held against the bench's delay of
  those two; the lp adders are not part of that comparison.

## The adders with R: notes from the run of 2026-12-17

**Why flat, why the wiring R alone, and what the R+C netlist adds** (measured 2026-12-17 on the
longest carry at tt 1.8 V, the step cap at 0.4 % of the window, both adders in one session; the
C-only figures of this table come from the sweep at 0.2 %, so they differ from these by the step):

| extraction of the block | ripple-carry S7 / COUT / energy | lookahead S7 / COUT / energy |
|---|---|---|
| devices and C, hierarchical (the sweep's netlist) | 3.180 ns / 2.711 ns / 601 fJ | 1.379 ns / 0.997 ns / 451 fJ |
| devices and C, flattened first, no R pass | 3.188 ns / 2.719 ns / 606 fJ | 1.408 ns / 1.018 ns / 464 fJ |
| R+C, wiring R (`wire`, the one used) | 3.300 ns / 2.889 ns / 648 fJ | 1.535 ns / 1.138 ns / 536 fJ |
| the same netlist, every R shorted (`split.tcl --rmin Inf`) | 3.283 ns / 2.873 ns / 648 fJ | 1.528 ns / 1.131 ns / 536 fJ |
| R+C, every R Magic finds (`full`: diffusion and licon too) | 3.382 ns / 2.968 ns / 648 fJ | 1.590 ns / 1.178 ns / 536 fJ |

- **Flat.** Magic's R extraction (`extresist`) cuts only nets between device terminals (or a port) of one
  cell: on the hierarchical block it put resistors on the top's port nets (dangling beside the
  instance pins, which stay on the port node) and on the power nets, none on a net between two
  cells (52 of the top's 1036 nets), and the R extraction of the hierarchy reports 11061 errors
  ("check feedback entries"): every one "Illegal overlap between pwell and nwell (types do not
  connect)", slivers at the row boundaries where a cell's nwell meets its neighbour's pwell
  (the fill and tap cells' among them). The C-only extraction of the same GDS reports none, and
  so does the flattened R extraction (it fails on any). Flattened, every one of the 414 nets is
  cut (16074 resistors, 13551 of them in the power grid and wells, shorted).
- **The wiring R alone.** The kit's FET models carry the source and drain resistance (rsh times
  nrs, nrd), so Magic's diffusion and licon R counts it twice (the characteriser's finding,
  reports/characterisation.md). `wire` sets those (the `resist` of the diffusion types and the
  `contact` R of their licon cuts) to 1 milliohm in a copy of the kit's extraction rules and keeps
  poly, li1, mcon, met1..met5 and the vias; the milliohm pieces are shorted by the split (ngspice's
  operating point does not converge with them). `full` keeps them: 2.5 % (ripple) and 3.6 %
  (lookahead) more S7 than `wire`, the twice-counted part.
- **What the R+C netlist changes.** The wiring R itself, with its capacitances as they are, moves
  S7 by 0.5 % for both adders (the same netlist with every R shorted). The rest of the change
  against the C-only figures is capacitance: Magic's R+C netlist carries 73 % (ripple) and 77 %
  (lookahead) more C than the same flat extraction without the R pass (338 against 196 fF, 478
  against 271 fF, every C of the adder summed): `extresist` spreads each cut net's capacitance,
  its coupling capacitances moved to the substrate on both sides, over the pieces, while
  `ext2spice` keeps the original capacitors of a net whose piece keeps the net's name (the
  behaviour reported in Magic's issue tracker as number 550). Dropping the pieces' C instead leaves too little (S7
  2.25 ns, 1.17 ns): neither is exact, so the R+C figures here are Magic's netlist as it is, a
  pessimistic bound on capacitance, and the C-only figures stay the report's.
