# ilsynth

ilsynth is a standard-cell layout synthesiser for SKY130 (sky130A), written in
Tcl. It builds threshold-logic cells for the always-on domain of sensor-node
tiles, so each cell is judged first on standby leakage and then on area,
delay and energy against the kit's `sky130_fd_sc_hd` cells. A cell's xschem
schematic is its only source. ilsynth turns it into an hd-compatible layout
and then checks that layout.

    make          # builds the library: every cell, in parallel, into build/
    make test     # builds it, then runs every check; ends with "N passed, N failed"
    make release VERSION=x.y   # tags vx.y only if make test passes and reports/unmet.md has no row

`.ci/run` does a clean `make test` and stands alone: it first checks every
tool and package the suite uses (`scripts/ci_tools.sh`), installs with
`apt-get` those Debian provides when they are missing (bc, time, strace,
util-linux, tcllib and the like), and stops at once with one line naming a
tool that cannot be installed (the EDA tools, the kit in `$PDK_ROOT`, ORFS
in `$FLOW_HOME`). It then runs the suite with an empty `HOME` and
`OMP_NUM_THREADS=1` (one thread per ngspice run; every count of the cores
is `env -u OMP_NUM_THREADS nproc`, as GNU nproc takes that variable as a
limit). Every parallel job has its own working folder. The stages of
`tests/run.sh` (its own sections and each `tests/checks/*.sh`) run side by
side, each once the stages whose files it reads have ended (its table
`STAGE_NEEDS`), and every tool run holds one of as many job slots as cores
(`scripts/slot.sh`), so the cores stay busy while no more tool threads run
than there are cores; a freed slot goes to the waiting stage that comes
first (30_sim, then the report's order; 25_met1, which holds every slot,
runs alone before the others start). Each stage's output
is printed whole, the stages in their order, so the report reads as when
they ran one after another; it ends with each stage's start, end and wall
seconds and how busy the slots were.
`make` builds the costliest cells first (`scripts/cells_list.tcl build`,
from `reports/bench.tsv`), so the longest build does not run alone at the
end.

On 2 cores (`taskset -c 0,1 bash .ci/run`, a clean clone, `HOME` empty) a
run of 9a1fd88 on 2026-12-18 took **4033 s (67.2 minutes; 340 passed,
0 failed)**: over the 60 minutes of the target `ci_time`. It was not
alone: for its first 37 minutes a `make test` of the same commit ran on
the machine's other six cores (to find failures sooner), so its memory-bound
stages ran slower than on an idle machine; no run of this commit on an
otherwise idle machine was made. Its slots were busy 7126 of 7162
slot-seconds; the longest stage is the views' (2860 s of wall time, the
five corners' characterisation holding the slots one after another),
then 55_adders (611 s, the four adders). Earlier runs on 2 cores, each
with other work on the other cores: 7b11534 (32 cells) 3900 s, 309
passed; the lp cells before the lp adders (7821142, 38 cells) 3668 s,
328 passed. Between 7b11534 and 7821142 the benches' decks began to read
the kit models cut to their own FETs and size bins instead of the whole
`.lib` section (`scripts/sim/models.tcl`: the library bench at tt and ss
745 s to 239 s each, the lowest-supply bench 290 s to 211 s, kitnet 151 s
to 68 s, with the same numbers to the last digit; the check
`models_cut`, `tests/ngspice/models_cut.tcl`, compares them with the
whole section at tt and ss in every run); after 7821142 the
characteriser took a cut per cell (5 % of its ngspice time at tt, the
Liberty identical). The goal of
35 minutes is missed too: both are rows of the list of figures not yet
met (`ci_time`, `ci_time_goal`), which `.ci/run` prints.

To build one cell:

    bin/ilsynth build cells/ils_hd__inv_1.sch [--build DIR] [--manifest FILE] [--max-sites N] [--budget TRIES]

`--budget` (default 20000 tries) bounds placement and routing by a count of
the work the search does, never by seconds: a **try** is one placement
laid out (`place_geometry`: each candidate, each widened placement) or
one routing pass (one greedy try of `route_cell`, one `route_once` of a
net order, or one round of the negotiation). The count is the same on
every machine, loaded or idle, fast or slow, so a cell meets or misses its
budget alike everywhere: a search given N tries spends exactly N, and
the one that needs one more fails with one line naming the stage (place or
route) and the narrowest width laid out, exits non-zero and leaves no
partial cell. It must be a positive whole number (`--budget 2.5`, `0` or
`soon` is a one-line error). Every build records the tries its search
spent (`tries`, with `tries_place` of them laying out the candidates) in
its figures (`build/cells/CELL.dict`) and prints them (`search ok N tries
of B`); `make bench` lists them per cell with the cell that spends the
most and its margin to the default. The default is 2.46 times what the
most demanding library cell spends (schmittinv_1, 8127 tries, 272 of them
laying out candidates; then csth3_1 3869, every other cell at most 1441;
`make bench` lists every cell's count). The
budget can only end a search: the order of tries is fixed and nothing is
drawn at random (the net orders of retries and rounds come from a
fixed-seed shuffle), so the same schematic always gives the same layout
and the same GDS bytes whatever the budget that lets it finish (Magic's
date stamps are set to a fixed date, `gds_fixed_dates`, in each cell's GDS and in the library's;
`tests/checks/20_determinism.sh` builds ha_1, maj3_1 and th3of4_1 twice
each, the second time with exactly the tries the first spent, and
compares). CPU and wall seconds remain figures `make bench` reports, never
limits.

    make bench    # synthesis time per cell and stage, the scaling series: reports/bench.md
    make adders-sweep  # issue 19's adders at transistor level over the supply: reports/adders.md
    make adders-rc     # the same adders extracted with their wiring R too: reports/adders_rc.tsv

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
   in the p row (the Schmitt trigger's feedback devices, issue 18) is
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
such cells are issue 16's.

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
"Status (issue 17)"; the rerun of 2026-12-17 finds th2of4lp_1 and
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
- `lib/ils_hd__tt_025C_0v60.lib`, `ils_hd__ss_n40C_0v60.lib` (issue 16):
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
ss and ff at nominal supply; tt_025C_0v60 and ss_n40C_0v60, issue 16) run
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
  (issue 17): each nearest kit cell's own layout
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
- A cell with a bias pin (`ils_hd__csth3_1`, issue 18) has its own bench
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
  `sky130_fd_io__xres_buf_hys`; see "Status (issue 18)".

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
  `flow/ils_csth` (issue 18): four current-summing gates, their bias VGG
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

## Kit networks: the reference of a cell no kit cell matches (issue 14)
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
lowest supply (issue 17): each network is written as a subckt of kit cells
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

## Using ils_hd in an ORFS sky130hd design
`make` writes what these lines name outside `lib/`: the library GDS
(`build/gds/ils_hd.gds`) and the CDL for ORFS's LVS,
`build/orfs/sky130hd_ils_hd.cdl` (the platform's `cdl/sky130hd.cdl` with
`lib/ils_hd.cdl` appended). Put the lines in your design's `config.mk`
after `DESIGN_NAME`, with `ILS_HD` the path of this repository:

```make
# ils_hd beside the kit: views, GDS, and the CDL for LVS (override: the
# platform's config.mk, read after yours, sets CDL_FILE)
export ADDITIONAL_LEFS += $(ILS_HD)/lib/ils_hd.lef
export ADDITIONAL_LIBS += $(ILS_HD)/lib/ils_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS  += $(ILS_HD)/build/gds/ils_hd.gds
override export CDL_FILE = $(ILS_HD)/build/orfs/sky130hd_ils_hd.cdl
```

and, to have Yosys's full and half adders built from ours (`ils_hd__fa_1`,
`ils_hd__ha_1`) rather than the kit's, the adder map (the platform sets its
own with `?=`, so yours wins):

```make
export ADDER_MAP_FILE = $(ILS_HD)/lib/ils_hd_adders.v
```

This README is the one file that holds them: `flow/ils_tally` (plain RTL,
`make test`) takes both blocks from here as they stand
(`scripts/readme_lines.tcl` copies them into
`build/block/ils_tally/readme.mk`, which its `config.mk` includes, and the
flow fails if a file they name is missing), with nothing else of ours: no
`DONT_USE_CELLS` on the library, no dont_touch, no hand-written instance.
Its report (`reports/block_ils_tally.md`) lists the ils_hd cells Yosys and
ABC picked and what the resizer did to them, and it is signed off like
every block (Magic DRC, the kit's KLayout deck, netgen LVS against the
schematics and against the CDL as written, STA, a gate-level simulation of
every input vector).

**Multi-output cells.** ABC maps single-output functions only, so it never
picks fa_1, fa_2, ha_1 or their lp forms; they come from the adder map
(whose `extract_fa` finds the full and half adders in the synthesised
logic), or written by hand.

**Cells synthesis must not pick.** The Schmitt triggers (`schmittinv_1`,
`schmittbuf_1`: their functions are a plain inverter's and buffer's, and
their hysteresis is nothing a mapper sees) and the current-summing gate
`csth3_1` (its `VGG` bias must be wired to the level of its corner) carry
`dont_use : true` in every Liberty. Instantiate them by name in your RTL
(`ils_hd__schmittbuf_1 u_st (.A(flag), .X(flag_st));`): a written
instance stays, `dont_use` keeps synthesis and the resizer from adding or
swapping one. `csth3_1` works only at a low supply: it is characterised at
the 0.6 V corners alone, and each other Liberty says so in its header, so
with the tt 1.8 V Liberty OpenROAD warns that the LEF's
`ils_hd__csth3_1` has no Liberty cell; that warning is expected (the lp
cells are absent at `ss_n40C_0v60` the same way: they do not settle there).

**Keeping lp cells in or out.** ABC may pick an lp cell by itself where
its area and delay suit (it did in a user's 10 ns design). To keep them out
of a block, add `export DONT_USE_CELLS += ils_hd__*lp_*`. To keep them in
(the always-on domain), write them by hand: every lp cell has its own swap
family (its `cell_footprint` and `user_function_class`, `ils_maj3lp`), so
neither `repair_design` nor `repair_timing` swaps it for its faster,
leakier twin, and dont_touch (as `flow/common/hook_pre_floorplan.tcl` sets
on every hand-written instance of the project's other blocks) keeps even
its drive.

**`MATCH_CELL_FOOTPRINT`.** The sky130hd platform sets it to 1 (ORFS's
own default, in its `variables.yaml`, is 0), but ORFS erases a variable in
every stage its `variables.yaml` does not list it for, and it lists
floorplan, place, cts and route, not global route (`grt`): the repairs
after global route (`repair_design`, `repair_timing`, `recover_power`)
run with `-match_cell_footprint 0`. There the `user_function_class` alone
keeps an lp cell in its family.

**LVS with your own tools.** ORFS's `make lvs` fails as installed; sign
off with Magic's extraction and netgen. `lib/ils_hd.cdl` follows the kit's
CDL conventions (`M` devices named by model, `nfet_01v8`,
`pfet_01v8_hvt`), which netgen reads as transistors, while Magic extracts
the kit's devices as subcircuit instances (`X ... sky130_fd_pr__nfet_01v8
w= l=`), which netgen, with no such subcircuit defined, reads as black boxes
with pins 1 to 4: the kit's setup alone then reports "Top level cell failed
pin matching". Read `lib/netgen_ils_hd_fets.spice` into the extraction's
netlist first (it defines the two FETs as transistors) and use
`lib/netgen_ils_hd.tcl` (the kit's setup, then the kit's FET rules for both
names on both sides: parallel devices merged, W and L within 1 %), and
netgen compares the CDL as it is:

    set lay [readnet spice $ILS_HD/lib/netgen_ils_hd_fets.spice]
    readnet spice extracted.spice $lay
    set ref [readnet spice $ILS_HD/build/orfs/sky130hd_ils_hd.cdl]
    readnet verilog routed_with_power_pins.v $ref
    lvs "$lay TOP" "$ref TOP" $ILS_HD/lib/netgen_ils_hd.tcl lvs.rpt

(`netgen -batch source` of those lines, `ILS_HD` set as a Tcl variable;
the Verilog from OpenROAD's `write_verilog -include_pwr_gnd`). `make test`
runs exactly this on every routed block (`lvs_cdl`,
`checks/block_lvs.tcl`), the CDL unchanged, and fails on any property
error: netgen writes a subcell's as "with property errors", not the top
cell's "Property errors were found".

## Figures not yet met and releases
Every figure the library is meant to reach is declared once, with the issue
it comes from, in `cells/targets.tcl`: standby leakage against the nearest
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

## Status (release 1, issue 2)
All six release-1 cells build, pass Magic drc(full) between taps, pass the
KLayout deck in the abutment array, and are LVS-clean against their xschem
netlists. `reports/cells.md` has the figures.

The majority cells use the self-dual pairwise form: three series pairs (AB,
BC, AC) in parallel, in both the pull-down and the pull-up. Their order (for
example B A A C C B) puts each input's columns either side by side or on one
side of the output, so li1 and poly bars can route them without a crossing.
The mirror form (10 devices) has no such order: an input or internal node
always has to cross the output's pull-up to pull-down connection. The router
also knows poly jumper columns at the cell edge for such crossings, but it
does not need them today.

Area: inv_1 (3 sites), inv_2 (3), buf_1 (3), tw211_1 (6, as a21o_1) and
maj3_1 (8) match their kit cells; maji3_1 (7) is one site narrower than
maj3_1 (8). maj3_1 fits 8 sites with the order B A A C C B Xb, the shift for
an edge node, and short contact strips: the output inverter's wide pfet
strip would otherwise reach the channel row the output's loop needs beside
it. buf_1 fits 3 sites only as a fine placement: the input's contact sits at
the left edge in the npc band, the first stage's output goes round it
through the power column between flat power strips, its contact moves left
so that X passes at the right edge, and the input's gate jogs 0.025 um
left. Its two stages have equal widths (n 0.52, p 0.79, as the kit's
buf_1): with different widths the shared power slot would need the gates
0.475 um apart instead of 0.43. `tests/unit/test_core.tcl` checks each of
these cells fails without the option that makes it fit.
The lp variants are wider than their bases by design (long gates sit
licon.11 from their contacts, further than the node pitch).

## Status (issues 3 to 6)
- Post-extraction simulation at tt and ss, leakage datasheets, the long-L
  lp variants: `reports/sim.md`, `reports/leakage.csv`, `reports/longl.md`,
  `reports/datasheets/`.
- Views: LEF, Liberty at three corners (five since issue 16), Verilog with Liberty delays
  (`lib/`), validated against the kit's own cells
  (`reports/characterisation.md`).
- A routed block, flow/ils_adder8, with every ils_hd cell, signed off from
  the merged GDS (`reports/block_ils_adder8.md`); the originality XOR
  (`reports/originality.md`).
- The fault campaign (`reports/faults.md`).

## Status (issue 12: a generator that scales)
- Placement and routing were reworked as described under "How it works"
  (stages, the stage and flow orders, cheap candidates routed by width and
  score, the bisection over widths, the cheaper router, met1 straps). The
  search after the narrowest width: rip-up and widen from the candidate
  that came closest; if that fails, the widest width, then a bisection
  between the two with two candidates a probe (a few widths routed rather
  than every one in turn). The
  release-1 cells keep their widths (inv_1 3, inv_2 3, buf_1 3, maj3_1 8,
  maji3_1 7, tw211_1 6 sites; lp variants 15, 13, 10) and pass every check.
- Rip-up and widen (see "The search"): the release-2 cells
  (/work/wt/newcells) no longer route only with every boundary widened.
  Built one at a time (CPU seconds of the whole build, on a shared
  machine at a load of 4 to 6), before and after; every layout is clean
  in Magic drc(full) between taps and the kit KLayout deck, and netgen
  LVS matches uniquely:

  | cell | devices | narrowest | before | after |
  |---|---|---|---|---|
  | th3of4_1 | 18 | 11 | 19 sites, 41 s | 15 sites, 5 s |
  | th2of4_1 | 18 | 11 | 19 sites, 43 s | 15 sites, 8 s |
  | maj5_1 | 32 | 17 | 31 sites, 90 s | 23 sites, 30 s |
  | fa_1 | 40 | 23 | 40 sites, 86 s | 32 sites, 48 s |
  | ha_1 | 14 | 10 | 11 sites, 38 s | 11 sites, 15 to 21 s |

  Part of the speed is the router: its bucket queue stepped through every
  empty cost bucket (negotiation costs run into thousands; late rounds
  were five times slower than early ones), and met1/mcon freedom and the
  poly.2 test between pads are now memoised (same routes, byte-identical
  release-1 GDS). A path could come down and go up again at one x on
  neighbouring met1 tracks (mcons 0.17 apart, under ct.2 at the corners);
  the negotiation then repeated that clash every round and never routed:
  a path's own mcons and a net's earlier branches' now keep ct.2 and
  `mcon_diag`. The met1 model itself is exact to the rules, not stricter:
  m1_clear 0.43 = a 0.29 mcon pad (ct.1 + 2 m1.5) + m1.2, m1_stagger 0.38
  and mcon_diag 0.26 are the corner distances of m1.2 and ct.2 over the
  0.11 and 0.17 gaps between neighbouring tracks' pads and cuts; the
  narrowest candidates fail for lack of room (their best rounds end 19 to
  62 conflict nodes short), which is what widening gives.
- `make bench` (`reports/bench.md`, `reports/bench.tsv`,
  `reports/bench_scaling.tsv`): every library cell takes 0.6 to 4.4 s on
  one core (maj3_1 about 2 s, was 258 s before issue 12). Of the scaling
  series (2 to 62 devices) 49 of 50 cells route within 120 s (41 before
  rip-up and widen): every inverter chain up to 30 stages (inv_chain_20 in
  31 sites, was 42; the even chains from 22 stages did not route), NAND-n
  and NOR-n in 3 to 12 sites (NAND-8 12 sites in 5 s, was 16 in 16 s), the
  26-device at-least-2-of-4 and 3-of-4 networks in 17 and 18 sites in
  about 36 s, the 62-device 3-of-5 in 37 sites, the paper's full adder
  (fa_maj, 42 devices, 6 stages) in 30 sites in 66 s. P&R time grows as
  devices^1.46 over the routed cells (inverter chains 1.07). Spot checks
  of widened scaling cells (nand_8, atleast_2of4, fa_maj, inv_chain_20)
  are clean in Magic drc(full) between taps, the KLayout deck and LVS.
- What is not reached yet (each row is in `reports/unmet.md`): the
  40-device at-least-2-of-5 network does not route within the bench's
  120 s. The widened cells are still wide against the kit: fa_1 32 sites
  (the kit's is 16; issue 14 asks 20, but the narrowest placement of the
  current order is already 23 sites, 4 diffusion breaks), ha_1 11 (its
  10-site placements end 6 conflict nodes short with met1). Widening is by
  whole boundaries, one node at a time, where the best failed round had
  conflicts; a failing negotiation still costs several seconds on a
  30-site cell, so each widening step does too. What would narrow these
  further: an order with fewer breaks for multi-output cells, met1 also
  running vertically, or a router that moves a conflict instead of
  widening beside it.

## Status (release 2: issues 14 and 15, the cells)
The library holds 26 cells: release 1's nine, and

| cell | function | devices | sites | kit reference |
|---|---|---|---|---|
| th2of4_1 / th2of4lp_1 | at least 2 of A B C D | 18 | 15 / 20 | kit network 15 sites (a211oi_1 x2, nor2_1) |
| th3of4_1 / th3of4lp_1 | at least 3 of A B C D | 18 | 14 / 20 | kit network 15 sites (o211ai_1 x2, nand2_1) |
| maj5_1 / maj5lp_1 | at least 3 of A..E | 32 | 25 / 32 | kit network 21 sites (a222oi_1, nor2_1 x2, o22a_1) |
| fa_1 | COUT, SUM of A B CIN | 40 | 32 | fa_1, 16 sites |
| ha_1 | COUT, SUM of A B | 14 | 10 | ha_1, 10 sites |
| tiehi_1, tielo_1 | constant 1, 0 | 2 | 3, 3 | conb_1, 3 sites |
| inv_4, buf_2, buf_4 | | 8, 6, 10 | 5, 5, 6 | inv_4 5, buf_2 4, buf_4 6 |
| maj3_2, maj3_4, maji3_2 | | 16, 20, 18 | 10, 12, 12 | maj3_2 9, maj3_4 11, maj3_2 9 |
| tw211_2 | | 10 | 7 | a21o_2 7 |
| fa_2 | COUT, SUM of A B CIN | 32 | 28 | fa_2, 18 sites |

- **Networks.** The threshold cells are one complex CMOS stage and an
  output inverter, from compact series-parallel networks rather than one
  series chain per subset: at least 3 of 4 pulls down through
  AB(C+D) + CD(A+B) and up through (A+B)(C+D) + AB + CD (2 of 4 is the
  dual: the two networks swap rows), 8 devices each; the 5-input majority
  is self-dual, AB(C+D+E) + (A+B)(C(D+E)+DE) + CDE in both rows, 15 devices
  each. Every stage's diffusion breaks are the proved minimum
  (`reports/euler.csv`: exhaustive up to 16 devices, else the odd-degree
  lower bound reached). fa_1 is the paper's full adder (section 6,
  Fig. 9(a)): three inverting majority stages and two inverters, five
  stages, SUM = MAJ(Cb, CIN, MAJ(A, B, Cb)) through the self-duality of
  MAJ. The drives widen the output stage (p 2.0/4.0 um, n 1.3/2.6 um,
  folded into 1.0/0.65 um fingers); maji3_2 drives through two inverters
  after its majority network.
- **Pin access.** Every pin of a cell with met1 straps is given an
  access point for the block's router while it is routed (see "Pin access
  by construction" under How it works), and the build checks it with
  OpenROAD's pin_access (the check ORFS's global route runs first); a pin
  without one would be a row of `reports/unmet.md` (target `pin_access`).
  Before, a pin without access (DRT-0073) made the build place and route
  the cell again with each pin's pad on a track clear of met1, and maj5_1
  kept a pin without access either way (23 sites, B under another net's
  strap; 29 sites, A between two straps with no way out), so it was in no
  block and maj5lp_1 not in the library. Now maj5_1 reaches every pin in
  25 sites and maj5lp_1 in 32 (both in one search, 27.6 and 13.6 CPU
  seconds); th3of4_1 fits 14 sites (was 17 after the second search),
  tw211_2 7 (was 8), and no cell is wider than before. Layouts changed:
  buf_2, buf_4, ha_1, maj3_2, maj5_1, th2of4_1, th2of4lp_1, th3of4_1,
  th3of4lp_1, tw211_2 (same widths but maj5_1, th3of4_1 and tw211_2);
  every release-1 cell, fa_1, maj3_4, maji3_2, inv_4 and the ties are
  byte-identical.
- **fa_2** (issue 15): at first fa_1's stages with both outputs through
  an x2 inverter (six stages on SUM's path, 34 sites); since the drive
  sizing (below, "Status (issue 15, second round: drive sizing)") a
  three-stage mirror adder: Cb = MAJI(A, B, CIN), Sb = !(Cb (A + B + CIN)
  + A B CIN), COUT = !Cb and SUM = !Sb through x2 inverters (p 2.0 um,
  n 1.3 um, folded into 1.0/0.65 um fingers, as the kit's fa_2); 28
  devices, 32 after folding, 5 breaks, 28 sites. It shares fa_1's
  footprint (`ils_fa`): OpenROAD's report_equiv_cells lists fa_1 and fa_2
  as one class.
- **Blocks.** `flow/ils_vote` holds th2of4_1, th3of4_1, both lp variants,
  fa_1, fa_2 and every drive; `flow/ils_adder8` holds ha_1 and both ties.
  **The resizer's swap** (issue 15): ils_vote's `u_wake` is written as
  inv_1 on an 80 fF wake line that must settle within 1.1 ns, marked
  `sized` in `instances.txt`; its hooks let global route's repair_design
  and repair_timing size it within its own footprint family only (dont_use
  lifted for inv_1/inv_2/inv_4 alone, dont_touch for it alone). The
  resizer takes it to inv_4 (routed slack 0.233 ns; without the swap
  -0.218 ns), and the instances check (`checks/block_instances.tcl`)
  fails unless a `sized` instance comes out as another ils_hd cell of its
  `cell_footprint`; every other check signs off as before.
- **Faults** (`reports/faults.md`): an inner series node cut in maj5_1
  (fault 10) and in th3of4_1 (11), SUM and COUT swapped in fa_1's layout
  (12), the unconnected fold finger on inv_4 (5): each caught by LVS and,
  where named, simulation.
- **The simulation bench at this size.** One transient of every arc of the
  library took over ten minutes and 5 GB a corner; `scripts/sim/sim.tcl`
  now runs, in one process per corner, a static deck per number of input
  states (an op solves every instance of its deck, so a 32-state cell no
  longer makes every other cell's instances be solved 32 times) and the
  arcs in decks of 40; `tests/checks/30_sim.sh` runs the two corners at
  once. tt: 429 s on one core for 195 arcs of ours and 58 of the kit's.
- **Drive strength** (targets `drive_delay`, `drive_transition`): our tt
  Liberty against the kit cell's at the middle of its tables (our tables
  use the kit cell's indices). The characteriser itself reads slower rises
  than the kit's Liberty on the kit's own cells (`reports/characterisation.md`),
  so these rows also carry that bias.
- **Not reached** (rows of `reports/unmet.md`): the threshold cells' area
  against their kit networks (0.7x asked; 1.0x to 1.13x), fa_1's 32 sites
  (20 asked; the narrowest placement of this five-stage order is already
  23 sites), maj3_2/maj3_4/maji3_2 one to three sites over their kit
  cells and buf_2 one over, maj5_1 and maj5lp_1 in no block yet, the drive
  delay and transition figures (what is left of them after the drive
  sizing: "Status (issue 15, second round: drive sizing)"), leakage, and
  fa_2's 28 sites (the kit's 18).

## Status (issue 15, second round: drive sizing)
Every x2/x4 cell had its output stage at the kit cell's widths but missed
the drive figures (`drive_delay`: within 1.1x of the kit cell's delay,
`drive_transition`: within 10 % of its transitions, both at the middle
slew and load of the kit cell's tables, from our tt Liberty). Each cell
was measured with a quick bench and the stage driving its output resized.

**The bench.** `tclsh scripts/study/drive_bench.tcl BUILD WORK CELL...`
runs the characteriser's own code (`scripts/liberty`, unchanged: same
decks, windows, thresholds) at that one point, on the extracted cell
(`BUILD/rc`, or `--net CELL=FILE` for a variant) and, beside it, on the
kit cell's own layout extracted the same way (`BUILD/kit/rc`, `make
kit-rc`). It prints each arc and edge against the kit's Liberty (what the
targets read) and against the extracted kit cell ("kitx", like for like),
in about 5 s for the nine drives. Its figures agree with the Liberty's
within 0.3 % (one slew pulse a transient instead of seven: inv_2's rise
transition +20.4 % against the Liberty's +20.7 %, maj3_2 +38.6 % in both). Leakage of each variant came from
`scripts/sim/sim.tcl BUILD tt|ss --out DIR CELL...` (the make test bench,
on those cells only).

**Why they missed.** Side by side with the kit's own layout the misses
split in two. (1) The stage before the output was too weak for an x2/x4
output: maj3_2, maj3_4, tw211_2 and fa_2's majority networks had 0.42 um
devices, two in series, driving 3.3 um (x2) or 6.6 um (x4) of output gate,
where the kit uses 0.64 to 1.0 um; their output fell slowly (maj3_4 fall
transition +66 % against the kit's own layout). tw211_2 also had its A
pfet on the rail side: A's own arc then discharged the B||C node with Xb
(the A->X rise 1.32x). maji3_2's middle inverter was 0.42/0.42 um and
its output, driven by that inverter's sharp edge, fell 32 % faster than
the kit's maj3_2, whose output stage is driven by its slow network. fa_2's
SUM went through six stages (CIN->SUM 2.2x the kit's own layout). (2) The
rest is the characteriser's error on the kit's own cells
(`reports/characterisation.md`: rises read slow): inv_2 has the kit's
devices and is +3 % from the kit's layout on this bench but +20.7 % from
the kit's Liberty; buf_2's rise, maj3_2's rises and tw211_2's A->X fall
are within 6 % of the kit's layout and 11 to 13 % from its Liberty
(tw211_2: the kit's own layout reads -16 % there).

**The measurement of a non-unate arc** (`scripts/unmet.tcl`,
`drive_vs_kit`): the kit gives fa_2's X->SUM arcs as two timing groups
(positive_unate, negative_unate), ours as one table of the worse sense;
the comparison took the kit's first group, so our worst sense was measured
against the kit's best (CIN->SUM rise 0.254 ns instead of 0.584): the
5.08x was 2.21x. It now takes the worse of the kit's groups, as
`scripts/liberty/validate.tcl` does (unit case: a kit arc with a faster
first group; the test fails without the fix). No bound changed.

**Sizes** (schematics and `cells/cells.tcl`): buf_2's first inverter p 0.79
/ n 0.42 (was 1.0/0.65); maj3_2's network p 0.75 / n 0.42 (was 0.42);
maj3_4's p 1.0 / n 0.65, the kit's (was 0.42); tw211_2 p 0.85 / n 0.65
(was 0.42) with A's pfet next to Xb; maji3_2's network p 1.0 / n 0.42,
middle inverter p 0.42 / n 0.65, output n 0.84 in two 0.42 fingers (was
1.3); fa_2 the mirror adder (stage Cb p 0.79 / n 0.65, stage Sb p 0.79 /
n 0.42, x2 output inverters). Tried and dropped: maj3_2 with p 0.64 (fall
+15.7 %) or 1.0 (rise delay 1.16x), or the Xb-side pfets narrower than the
rail-side ones (11 sites); maj3_4 with n 0.52 (delay 1.20x) or 0.58 (1.12x,
the same ss leakage as 0.65); tw211_2 at the kit's p 1.0 (8 sites) or with
n 0.42 to 0.55 (delay 1.12x to 1.32x); a compact five-device majority
network (no narrower); a balanced maji3_2 network (15 sites).

**Leakage** (the user's first criterion) moves with the kit's model bins
(`scripts/study/device_leak.tcl` at L 0.15): a pfet_01v8_hvt leaks
2.26 pA at tt at W 0.42 and 1.43 to 1.52 pA from W 0.55 to 1.0 (GIDL into
VPB), so wider network pfets cost nothing at tt and save; an nfet_01v8
leaks 0.11 pA at ss at W 0.42, 0.99 at 0.52 and 2.83 at 0.65, so every
nfet widened costs ss leakage. Both are properties of particular bins
(see issue 17's notes), not of the devices' physics.

| cell | sites before/after (kit) | worst transition vs kit Liberty | worst delay vs kit Liberty | leakage tt, pA | leakage ss, pA |
|---|---|---|---|---|---|
| inv_2 | 3 / 3 (3) | +20.7 % / unchanged | 1.136x / unchanged | 1.622 | 6.511 |
| inv_4 | 5 / 5 (5) | +2.3 % / unchanged | 1.023x / unchanged | 3.242 | 9.419 |
| buf_2 | 5 / 5 (4) | +11.7 % / +11.4 % | 0.895x / 1.023x | 2.433 / 2.370 | 8.138 / 5.917 |
| buf_4 | 6 / 6 (6) | +0.7 % / unchanged | 1.023x / unchanged | 4.057 | 11.836 |
| maj3_2 | 10 / 10 (9) | +38.6 % / +13.1 % | 1.295x / 1.092x | 4.221 / 3.324 | 8.209 / 8.475 |
| maj3_4 | 12 / 12 (11) | +60.2 % / -6.4 % | 1.576x / 1.033x | 5.831 / 5.044 | 12.491 / 15.563 |
| maji3_2 | 12 / 12 (9) | -32.6 % / -17.6 % | 1.737x / 1.161x | 5.351 / 4.462 | 9.589 / 8.415 |
| tw211_2 | 7 / 7 (7) | +62.1 % / -12.2 % | 1.551x / 1.080x | 3.033 / 2.101 | 7.858 / 8.771 |
| fa_2 | 34 / 28 (18) | +76.5 % / +9.2 % | 2.302x (5.081x as measured before) / 1.066x | 11.876 / 5.403 | 23.019 / 20.919 |

Leakage: the mean over the input states of the extracted cell, 25 C
1.80 V and 100 C 1.60 V (`reports/sim.md`). What each resize costs:
buf_2 -3 % tt, -27 % ss (its first nfet back to 0.42); maj3_2 -21 % tt,
+3 % ss; maj3_4 -13 % tt, +25 % ss (the kit's n 0.65, the price of the
rise: n 0.52 kept ss at +11 % but missed the delay at 1.20x); maji3_2
-17 % tt, -12 % ss; tw211_2 -31 % tt, +12 % ss (n 0.65 for the rise;
still 0.95x the kit's own layout at ss); fa_2 -54 % tt, -9 % ss.

**Met now:** inv_4, buf_4, maj3_4, fa_2 (both figures); buf_2, maj3_2,
tw211_2 (delay). **Still rows of `reports/unmet.md`:** inv_2 (+20.7 %,
1.14x: the kit's devices, the characteriser's error on the kit's inv_2
too; meeting it means a pfet about 20 % wider, a third p finger, +1.4 pA
at tt); buf_2 +11.4 % and maj3_2 +13.1 % (rise transitions within 6 % of
the kit's own layout; maj3_2 at n 0.5 reached +10.1 % for +9 % ss
leakage); tw211_2 -12.2 % (A->X fall; the kit's own layout reads -16 %;
with p 0.79 it is -9.5 % but C->X fall takes 1.12x); maji3_2 1.16x and
-17.6 % (three stages against the kit's two: a majority network cannot
give the majority's complement through one inverter, and its own
network at x2 would need every series device doubled; its output n
cannot go below two 0.42 fingers at 12 sites, one 0.65 finger takes 13).
Widths: no cell got wider, fa_2 six sites narrower (28 against the kit's
18); buf_2 (5 vs 4), maj3_2 (10 vs 9), maj3_4 (12 vs 11) and maji3_2 (12
vs 9) keep their widths under every sizing tried (`--max-sites 4` on
buf_2: its narrowest placement needs more), so the narrowing asked for
needs the generator, not the sizes.

**fa_2's SUM delay.** The paper's full adder (fa_1, Fig. 9(a)) takes SUM
straight from a majority stage; at x2 it needs an inverter after it, and
SUM = MAJ(Cb, CIN, MAJ(A, B, Cb)) then runs through six stages. The
mirror adder computes Sb from the inputs and Cb in one complex stage
(three series devices at most), so every path is three stages, as in the
kit's fa_2: the SUM arcs 1.01x to 1.11x of the kit's own layout, and the cell
is 6 sites narrower and leaks half as much at tt.

## Status (issue 17: standby leakage like for like)
- **Like-for-like reference.** The simulation bench extracts each nearest
  kit cell's own layout exactly as ours (`checks/extract_kit_rc.sh`, into
  `build/kit`) and runs it beside ours in the same session, per input state
  and per arc: `reports/leakage.csv` has `kit_extracted_leakage_A` next to
  `kit_leakage_A`, `reports/sim.md` and every datasheet show ours beside
  it, and the `leakx_*` targets are measured. Ours / kit extracted, mean
  over states, tt / ss: inv_1 1.00 / 1.00, inv_2 1.00 / 1.53, buf_1
  1.00 / 1.01, maj3_1 1.00 / 0.98, maji3_1 0.76 / 0.48, tw211_1 1.22 / 0.68,
  maj3lp_1 0.46 / 1.88, maji3lp_1 0.43 / 1.34, tw211lp_1 0.53 / 1.18. The
  delay at 10 fF, extracted against extracted (mean over arcs, tt): 1.03 to
  1.31 for the standard cells, 2.7 to 3.2 for the lp variants. The kit's
  inv_1 extracted and from its netlist agree at tt within -1.1 % (the check
  allows 5 %); at ss the extracted one leaks 1.83x the netlist's (junctions).
- **Lowest supply** (`scripts/sim/vmin.tcl`, target `vmin_lp`, measure
  kind `vmin`): every standard cell equals its kit cell (buf_1 125 mV, the
  others 150 mV); the lp variants need 350, 375 and 350 mV (kit 150).
- **Tests**: the kit inv_1 agreement check (`sim_kit_inv1_agree`), fault 9
  (an lp pfet's L shortened in the layout: LVS property error
  `l circuit1: 0.3 circuit2: 0.35`), unit cases for the `vmin` measure,
  `checks/views_equiv.sh` for the swap families.
- **Cost in `make test`**: kit extraction 3 to 4 s; each corner's session
  gains the kit cells extracted (5 static cells and 14 arcs): the tt
  session took 24.7 s before and 39.7 s after, back to back on 8 cores at a
  load of 4; the lowest-supply session 6 to 7 s (one DC sweep per state;
  one instance per cell and state in a single sweep took twice as long,
  ngspice's set-up per instance dominating); the equivalence check under 1 s; fault 9
  1.6 s (the campaign 38 s, was 37.7 s). The whole `make test` (107 checks, the
  library already built): 548 s on 8 cores; 518 s on cores 0 and 1
  (`taskset -c 0,1`), with the tt and ss sessions 51.7 and 56.7 s, the
  lowest supply 8.0 s, the kit extraction 3 s and the fault campaign 74 s.
- **The leakage study** (`make study`, `reports/leakage_study.md` and its
  three SVG plots, not in `make test`). Rerun on 2026-12-17 on main
  3fc5b60 (the generator with the gen branch's chain order), on 2 cores
  (`taskset -c 4,5`, shared with another helper's jobs at nice 10). Its
  parts: one off device against L from 0.15 to 0.5 um (64 s); long-L
  variants of each family (all devices, nfets, pfets, or the pfets of one
  stage, at L 0.18, 0.25, 0.35, 0.5); the lp sizes (W and L per device
  type, every base of a declared lp variant: maj3, maji3, tw211, th2of4,
  th3of4, maj5; 123 variants); the standard cells at L = 0.18. **The whole
  study no longer fits a session on 2 cores**: the six long-L families
  alone are 118 cells (built and extracted in 1039 s) and 28 simulation
  sessions of up to 450 s each; the lp sizes 129 cells (about 13 minutes to
  build, 22 sessions in about 16 minutes for four families); estimated
  from these parts, 2.5 to 3 hours for everything. What this rerun measured
  (the report says it in each section): the long-L part for maj3, maji3
  and tw211 (55 cells, 626 s; th2of4, th3of4 and maj5 built but not
  simulated for lack of time); the lp sizes of all six families, where the
  th3of4_1 and maj5_1 tt and ss sessions are the coordinator's family
  sweeps of the same morning (their base cells rebuilt here are
  byte-identical after extraction; their lowest supply measured here); the
  standard cells at L = 0.18 (46 cells, 942 s: 2 of 23 would meet tt 0.5x,
  ss 1.0x at no more area, inv_1 and tw2111_1; buf_4, tw211_2, maj3_2,
  maj3_4 and fa_2 reach tt 0.26 to 0.45x but take a site more, and the last
  three also miss ss: 1.04x, 1.01x, 1.49x). `scripts/study/variants.tcl NETLISTDIR OUTDIR FAMILY ...`
  and `scripts/study/lp_sweep.sh BUILD JOBS FAMILY ...` run one family.
  **Long L, device subsets** (as in the first run): every longer
  L raises the lowest supply (maj3_1 all devices: 175 mV at 0.18, 275 at
  0.25, 350 at 0.35, 400 at 0.5) and the delay; no variant meets all four
  lp goals; tt 0.25x only with maji3's pfets (0.21x) or all devices
  (0.24x) at L = 0.5, where the ss models reject the narrow pfet and the
  lowest supply is 325 to 425 mV. The best by the rule are all devices at
  L = 0.18: maj3 tt 0.67x, ss 0.92x, 175 mV, 9 sites; maji3 0.60x, 0.43x,
  150 mV, 8 sites; tw211 0.74x, 0.66x, 175 mV, 7 sites (was stage-1 pfets,
  9 sites, before long gates sat licon.11 from their contacts).
  **Smooth trend or model bin, gain by gain** (one device, 0.01 um steps):
  the pfet gain of L 0.18 to 0.25 at W 0.79 to 1.0 is a smooth trend inside
  the wide pfet bins (W = 1.0 at tt: 1.52, 0.34, 0.073, 0.033 pA at L 0.15,
  0.18, 0.22, 0.25, falling at every step), turning up past the 0.25 bin
  edge (9x of its minimum at 0.5) and absent at W = 0.42 (1.2x); the nfet
  gain of L = 0.18 at W = 0.42 is a single model bin, the first point of the
  0.18 bin (ss 0.0138 pA, 7.7x below L 0.15 and 14x below L 0.19); the
  narrow pfet falls smoothly with L at tt (3.6x at 0.5) but at ss gives
  microamps at L 0.39 to 0.42 and is rejected by the models from 0.43. So
  every lp variant's ss figure rests on the nfet bin edge, a modelling risk;
  its tt figure on a trend of the pfet models.
- **The lp variants and the study's best points** (issue 17 part 3, goal
  4). The size option (`size {pfet {w W l L} nfet {w W l L}}`, see "The
  long-L and size options") gives each device type its own W and L. The
  sweep's rule per family: most goals met, then the lowest of tt/0.25 and
  ss/1.0, then the smallest area. Lowest supply: against the kit cell, or
  for the threshold cells against their kit network as target `vmin_lp`
  does (`BUILD/kitnet/vmin/vmin.result`, scripts/kitnet.tcl step 6:
  kitnet_th2of4_1 200 mV, kitnet_th3of4_1 150, kitnet_maj5_1 200); the
  report names the reference per family (before, it judged them against
  kit maj3_1's 150 mV). Leakage of the threshold cells stays against kit
  maj3_1 extracted, as the leakage bench and the `*_lp` targets have it.
  Each declared point, ours / kit extracted (tt, ss), lowest supply
  against its reference, sites (area / reference):

  | cell | declared (pfet, nfet W/L um) | tt | ss | lowest supply mV | sites | the study's best point |
  |---|---|---|---|---|---|---|
  | maj3lp_1 | 0.79/0.25, 0.42/0.18 | 0.10 | 0.62 | 175 (kit 150) | 10 (1.25x) | this point |
  | maji3lp_1 | 1.0/0.18, 0.42/0.18 | 0.11 | 0.44 | 150 (kit 150) | 8 (1.00x) | this point |
  | tw211lp_1 | 1.0/0.22, 0.42/0.18 | 0.04 | 0.46 | 150 (kit 150) | 8 (1.33x) | this point |
  | th2of4lp_1 | 1.0/0.18, 0.42/0.18 | 0.12 | 0.78 | 150 (network 200) | 17 (1.13x) | **1.0/0.22, 0.42/0.18**: tt 0.03, ss 0.63, 200 mV, 17 sites |
  | th3of4lp_1 | 1.0/0.22, 0.42/0.18 | 0.03 | 0.92 | 175 (network 150) | 18 (1.20x) | **1.0/0.18, 0.42/0.18**: tt 0.17, ss 0.89, 125 mV, 17 sites |
  | maj5lp_1 | 1.0/0.22, 0.42/0.18 | 0.04 | 1.33 | 225 (network 200) | 26 (1.24x) | this point (3 of 4 goals: ss) |

  Four of six declared points are the best by the study's own rule. For
  th2of4lp_1 the kit-network reference (200 mV) makes L = 0.22 meet the
  lowest-supply goal, and it then wins on leakage (ss 0.63x against 0.78x,
  tt 0.03x against 0.12x, same 17 sites); its lowest-supply session drew
  no convergence message this time (the first run's reason to stay at
  0.18). For th3of4lp_1 the rule prefers L = 0.18 by its ss figure alone
  (0.89x against 0.92x), where the declared L = 0.22 leaks 5x less at tt
  and needs 50 mV more; both meet all four goals. maj5lp_1 misses ss
  against kit maj3_1 at every size swept (1.13x at best, pfets W 0.79
  L 0.25; its base 1.65x). Not built: th3of4 at pfets W 1.0 L 0.18 with its
  nfets as drawn or at L 0.18 alone, rebuilt with today's generator:
  `cannot be routed on li1 in 19 sites (8 attempts)`. The declared sizes
  were not changed here (the coordinator decides).
  Before the study every device of an lp variant sat at L = 0.35 (tt 0.37
  to 0.53x, ss 1.18 to 1.88x, 350 to 375 mV, 10 to 20 sites). Area:
  th2of4lp_1 and th3of4lp_1 miss 1.5x against kit maj3_1 (target
  `area_lp`) and meet it against their kit networks (`kitnet_area_lp`).
  Delay at 10 fF: maji3lp_1, tw211lp_1 and th2of4lp_1 are no slower than
  their bases (the W = 1.0 pfets), maj3lp_1 1.4x (`reports/longl.md`).
  Every lp cell passes Magic drc(full) between taps, netgen LVS (fault 9
  shortens tw211lp_1's pfet from 0.22 to 0.18 um: caught as a property
  error), the abutment array and `make sim` at tt and ss; maji3lp_1 and
  th3of4lp_1 needed the strict-pins search for pin access, as their bases.
- **The report's choices are unit-tested** (`tests/unit/test_study_report.tcl`,
  20 checks, under 0.1 s in `make test`): the lowest-supply reference of a
  cell with and without a kit counterpart (a threshold cell's is its kit
  network, only without that result kit maj3_1, named), a kit-network
  result with failures gives no figure (as in scripts/unmet.tcl), the
  library's lp variant of a family (the report used to name the standard
  cell study's `std__maj3_1__l180`), and the generator's error line of a
  variant not built. Each fails with the old behaviour.

## Status (release-2 views: issue 16's multi-output and tie support, issue 14's ha_1 and ties)
- `ils_hd__ha_1` (A B -> COUT SUM, 14 devices): a NAND2 (A, B -> Cb) and an
  inverter (Cb -> COUT); an OAI21 ((A + B)·Cb -> Sb) and an inverter
  (Sb -> SUM), i.e. SUM = [A + B - 2·COUT >= 1], a threshold gate of
  weights 1, 1, -2 on A, B and the carry. 10 sites (kit ha_1: 10), 1
  diffusion break (the exhaustive minimum), li1 and met1 straps, every pin
  reachable by the block router. Leakage at tt about 4.8 pA (kit ha_1's
  netlist 4.9 pA), at ss 10.1 pA (kit 4.0 pA: junction leakage of the
  extracted layout, which the kit's netlist has none of; 4.0 pA without
  junction areas). ngspice, 10 fF: COUT 215-239 ps, SUM 208-377 ps at tt. tt Liberty at
  0.05 ns and 5 fF: A->COUT 164/190 ps (rise/fall), A->SUM 316/290 ps
  (non-unate, the worse of both senses; the kit's 286/301 ps),
  `reports/datasheets/ils_hd__ha_1.md`.
- `ils_hd__tiehi_1`, `ils_hd__tielo_1` (2 devices, 3 sites like the kit's
  conb_1): a diode-connected device holds the gate net of the output device
  off (tiehi: an nfet holds N low, a pfet with gate N drives HI; tielo the
  mirror), so the output is never wired to a rail. DC test at tt and ss and
  at 0.60 V: the output sits on its rail (within 10 %, measured 0 mV off).
  No path between the rails: leakage below the bench's 1 fA abstol (the
  kit's conb_1 is two poly resistors, 0 A in its netlist: no ratio, a
  "not measured" row in `reports/unmet.md`).
- Every stage after layout takes them: the simulation bench (both outputs
  in every state, 6 arcs of ha_1, the ties' DC test), the Liberty at three
  corners, the Verilog with specify (Icarus truth table, Yosys), LEF, CDL,
  datasheets, the function checks, the kit map (conb_1's unused pin), the
  block (ha_1 at bit 0, both ties on two maj3_1 used as AND and OR), and
  three bad-input cases.
- Not reached (rows of `reports/unmet.md`): its ss leakage is 2.5x the kit netlist's; the ties have
  no leakage ratio; the characteriser's accuracy on the kit's cells (now
  inv_1, maj3_1 and fa_1) stays over issue 16's 5 % mean and 20 % worst
  (9.9 % and 119 % on the extracted layouts), with the worst points
  explained in `reports/characterisation.md`; `make bench` has not yet
  timed the three new cells (synth_cell rows "not measured").
- `make test`: 113 passed, 0 failed, 587 s on 8 shared cores (2026-12-16;
  1348 s when the machine was loaded by other sessions); the routed block
  runs in 64 to 515 s of it.

## Synthesis with ils_hd (issue 16)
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

## Status (issue 19: the paper's two 8-bit adders, design side)
- **Two weighted threshold cells** (cells/cells.tcl): `ils_hd__tw22111_1`,
  X = [2A + 2B + C + D + E >= 4] = MAJ(A, B, MAJ(C, D, E)), the carry out
  of two bits (2 a1 + 2 b1 + a0 + b0 + c >= 4), 20 devices, 13 sites, 2
  diffusion breaks (the odd-degree lower bound); `ils_hd__tw2111_1`,
  X = [2A + B + C + D >= 3] = A(B + C + D) + BCD, the threshold full
  adder's sum with both carries known (s = [a + b + c - 2 cout >= 1] with
  A = !cout), 16 devices, 11 sites, 0 breaks.  Both are self-dual (weights
  summing to an odd number, threshold half of it rounded up), so each
  network has one topology in both rows.  Every cell gate passes: Magic
  drc(full) 0 between taps, LVS unique, the abutment array (31 cells, both
  parts 0 in Magic and the KLayout deck), pin access on every pin,
  simulation at tt and ss (40 arcs, every level), DC lowest supply 150 mV,
  Liberty at three corners (interpolation within 2.8 %), LEF, CDL,
  Verilog, originality (33 pairs, none equal).  Their kit networks
  (reports/kitnet.md): tw22111 16 sites (a21oi_1, nand2_1, o21ai_0,
  o22ai_1), tw2111 12 sites (a31oi_1, nor2_1, nor3_1); ours are 0.81x and
  0.92x their area (0.7x asked), and leak 3.44 / 6.97 pA (tt / ss, mean
  over states) against 4.27 / 7.07, and 2.54 / 5.81 against 2.50 / 6.75
  (0.5x asked): rows of reports/unmet.md.
- **`flow/ils_adders`**: the ripple-carry adder (eight fa_1, Fig. 9(c))
  and the carry-lookahead adder side by side, every cell hand-written (39
  instances), each adder with its own ports, ties and instance prefix
  (`u_rca_*`, `u_cla_*`) for the transistor-level bench (interface,
  equations and gate levels: `flow/ils_adders/about.md`).  The lookahead:
  2-bit group generate G and carry-if-carry-in P from tw22111 with its
  fifth input tied low or high; a group then acts on the carries above it
  like one bit with a = G, b = P, so the same gate combines groups
  (c6 = [2 G_2 + 2 P_2 + G_1 + P_1 + c2 >= 4], c8 = [2 G_3 + 2 P_3 + G_2
  + P_2 + c4 >= 4]) and gives the carry into a bit above a group
  (c5 = [2 a4 + 2 b4 + G_1 + P_1 + c2 >= 4]); c3, c7 from maj3_1, c4 from
  tw211_1, bit 0 from ha_1, sums from tw2111.  **Threshold-gate levels
  from X0, Y0 to S7** (inverters not counted, as the paper counts gates):
  ripple-carry **10** (7 carries through fa_1's majority gate, then bit
  7's three: Cb, Mb, SUM; the paper's 9 implies a sum two gates after the
  carry-in), lookahead **4** (the paper's 5).  Routed and signed off:
  Magic drc(full) 0, KLayout 0, LVS unique against the schematics and the
  CDL, STA met at 12 ns (tt Liberty with the routed SPEF: a_rca[0] ->
  s_rca[7] 6.09 ns, 0.7 ns a bit through fa_1's CIN -> COUT; the
  lookahead's worst b_cla[0] -> s_cla[7] 2.47 ns), Icarus on all 65536
  operand pairs (both adders, 0 errors), 39 of 39 instances in the routed
  netlist (reports/block_ils_adders.md).
  The same block now holds the two adders again from lp cells
  (`u_rcalp_*`: eight falp_1; `u_clalp_*`: each cell of the lookahead
  its lp twin; the tie cells the standard tielo_1/tiehi_1, the library
  having no lp tie; about.md, "The lp adders"): 78 instances, the same
  die, core and 12 ns period (worst path b_rcalp[0] -> s_rcalp[7], slack
  0.97 ns), DRC and KLayout 0, LVS unique, Icarus 0 errors on all four.
- **Fault 13**: u_cla_c6's weight-2 input B (P_2) swapped with its
  weight-1 input C (G_1) in a copy of the routed netlist
  (`faults/netlist_swap.tcl`): the gate-level simulation of the named
  vectors fails on the longest carry (s_cla 01100000 for 00000000), the
  undamaged copy passes.
- **CI time added** (cores 0 and 1 idle, 2026-12-16; each gate for the
  two cells less the same gate on one small cell alone): build 8.5 s,
  DRC/LVS/R+C extraction 3.7 s, simulation of both corners 36 s, lowest
  supply 1.6 s, Liberty at three corners 42 s, kit networks 2.4 s,
  interpolation and originality 3 s, the abutment array about 28 s (its
  31-cell run took 165 s in Magic and 63 s in KLayout; 12.5 % of its pairs
  hold a new cell), the block flow 63 s, its sign-off 9.4 s, fault 13
  0.2 s: about 200 s in all.

## Status (issue 19: the adders at transistor level)
- `scripts/adders/` extracts the routed ils_adders block from its merged
  GDS with Magic (devices and C; with R as well: the next section), splits it by connectivity into the
  two adders, each on its own supply (energy and leakage are each adder's
  own), and simulates them with the kit models beside the kit's reference
  RCA (eight kit fa_1 from the kit SPICE, and the same extracted from the
  kit's layout), every output loaded by a kit inv_1 on a supply of its
  own: gear, the step capped at a fraction of the window, the window
  scaled with the supply (C V / I: 10 ns at 1.8 V, 0.53 s at 0.15 V),
  leakage from an operating point per input state. `make test`
  (`tests/checks/55_adders.sh`) runs the issue's vectors at tt 1.8 V, the
  longest carry at ss 100 C 1.6 V, and each adder's stated lowest supply
  (static levels at every 25 mV step above it, the transient there, the
  step below failing); `make adders-sweep` runs the sweep
  (`reports/adders_sweep.tsv`), whose transients are at 1.8, 0.6 and
  0.3 V and around each adder's lowest static supply, not at every step.
- Figures (`reports/adders.md`, with the Fig. 10-style plot
  `reports/adders_waves.png`): S7 on the longest carry at tt 1.8 V 3.2 ns
  (RCA) and 1.3 ns (CLA) against the kit RCA's 1.0 ns (its netlist has no
  parasitics; extracted from its layout 1.7 ns); 599 and 466 fJ an
  addition against 156 fJ (266 extracted); leakage 64 and 63 pA against
  36 pA at 1.8 V (at 0.6 V our RCA leaks 0.38x the kit's); lowest supply
  0.150 V for both at tt (kit 0.175 V from its netlist), 0.275 V at ss
  100 C. Met: correct at 0.175 V or below, the lookahead faster at every
  supply (worst ratio 0.43). Not met: leakage at most half the kit RCA's
  (rows of `reports/unmet.md`).
- **The lp adders** (`rcalp`, `clalp`: the same block, the same bench,
  each on its own supply; `make adders-sweep` run 2026-12-17/18 on cores
  4-7, its steps side by side, then `scripts/adders/sweep.tcl` per corner,
  which found one supply left at each corner and ran it): at tt 1.8 V S7
  4.95 ns (ripple-carry) and 2.17 ns (lookahead), 786 and 489 fJ an
  addition, leakage 2.09 and 4.17 pA, 0.060x and 0.119x the kit RCA
  extracted like ours (35.1 pA): the goal of 0.25x met (`adders_lp_leak_tt`).
  At ss 100 C 1.6 V 113 and 129 pA, 1.41x and 1.60x the kit RCA extracted
  (80.4 pA): the goal of 0.5x missed (`adders_lp_leak_ss`, a row), as
  falp_1 alone misses it. Each adder's window (the time one vector is
  held) scales with the on-current of its own devices' slowest 2-stacks
  (`scripts/adders/lib.tcl`: the longest L and narrowest W of each device
  type in its netlist), so the lp adders get longer windows at low supply
  than the standard ones (tt 0.6 V: 62 and 84 us against 23 us), and the
  standard adders' windows are today's. With them the lowest supply
  (25 mV steps, `reports/adders_sweep.tsv`) is at tt 0.675 V (lp
  ripple-carry: below it the falling carry leaves S7 wrong) and 0.225 V
  (lp lookahead: S6 wrong at 0.200 V), at ss 0.700 V and 0.450 V, against
  0.150 V for our standard adders. Correct at 0.175 V or below is missed
  (`adders_lp_vmin_tt`, a row); the lp ripple-carry fails even at 0.6 V
  (its falling-carry vectors leave S7 wrong at the end of the window),
  where the lp lookahead settles in 40 us. The sweep halves the supplies between an adder's lowest passing
  and first failing transient (`scripts/adders/sweep.tcl`, step 3) to find
  that supply to 25 mV. `make test` runs the lp adders' longest carry at tt
  1.8 V and at their stated lowest supplies and the step below, their
  leakage and the kit RCA extracted's by operating points at tt 1.8 V and
  ss 1.6 V, and with R the longest carry at 1.8 V (must pass) and at each
  stated lowest supply (`BUILD/adders/sim/rc_lowest.tsv`; a failure there is
  a row, target `adders_rc_lowest`: today our ripple-carry at 0.150 V,
  0.5275 s into its 0.53 s window on the block routed with four adders,
  and the lp lookahead at 0.225 V, 0.597 s into 0.6 s). 55_adders took
  440 s on 2 slots against 257 s before the lp adders
  (`scripts/adders/report_ci.md`).

## Status (issue 19: the adders with R as well as C)
- **How.** `scripts/adders/extract.sh BUILD ils_adders wire` extracts the routed block's merged
  GDS again with R (`extract.tcl`, `ILS_R=wire`; `full` keeps every R): flattened first
  (`ils_adders_flat`), then toolchain.md's recipe (`extract do resistance`, `extresist tolerance
  10`, `ext2spice extresist on`, `cthresh 0`): 702 devices, 7843 C, 16074 R in about 10 s.
  Flat because Magic's `extresist` cuts only nets between device terminals (or a port) of one
  cell: on the hierarchical block it gave R on the port and power nets alone (52 of 1036 nets,
  the port nets' pieces dangling beside the instance pins), none between cells. Its "11061
  errors (check feedback entries)" are all "Illegal overlap between pwell and nwell (types do
  not connect)": slivers at row boundaries where one cell's nwell meets a neighbour's pwell,
  reported only by the R extraction of the hierarchy; the C-only extraction has none, nor has
  the flattened one (`extract.tcl` fails on any feedback there).
- **The wiring R only.** `wire` sets the sheet R of the diffusion types and the R of their
  licon cuts to 1 milliohm in a copy of the kit's extraction rules (next to the netlist; the
  kit's file is not touched), keeping poly, li1, mcon, met1..met5 and the vias as the kit has
  them: the kit's FET models already carry a device's source and drain resistance, so Magic's
  diffusion and licon R would count it twice (the characteriser's finding). Measured: with them
  (`full`) S7 at tt 1.8 V is 2.5 % (ripple) and 3.6 % (lookahead) later than with the wiring R
  alone.
- **Split.** `scripts/adders/split.tcl` takes the flat netlist too: a net is the set of nodes
  its resistors join (union-find), the devices' bodies name the power nets (pfet: vpwr, nfet:
  vgnd), the power grid's and wells' R (13551) are shorted so each adder keeps its own ideal
  supply, R under 1 ohm are shorted (`--rmin`; the milliohm pieces stop ngspice's operating
  point from converging), and an adder left without R fails. The C-only split is
  byte-identical to before. Unit test: `tests/unit/test_split_rc.tcl` (14 checks, make test).
- **What R changes** (`reports/adders_rc.tsv`, `reports/adders.md` "With R"; the longest
  carry, R+C against the sweep's C-only figures, both at the sweep's step cap): S7 at tt 1.8 V
  3.28 ns against 3.16 (ripple, +3.9 %) and 1.53 against 1.38 ns (lookahead, +11 %); at ss
  100 C 1.6 V 5.51 against 5.42 ns (+1.7 %) and 2.55 against 2.32 ns (+9.7 %); energy per
  addition at tt 1.8 V 647 against 601 fJ and 535 against 449 fJ (+8 %, +19 %; ss alike).
  Both adders still pass with R at the stated lowest supplies (tt 0.150 V, ss 0.275 V), where
  S7 moves by -8 to +19 % (0.488 against 0.445 s and 0.196 against 0.165 s at tt 0.150 V) and
  the energy by at most 1 %: the wiring R is nothing there against the devices' resistance, the
  R+C netlist's capacitance is what moves it. At tt 1.8 V the wiring R itself is 0.5 % of S7 (the same netlist with every R shorted,
  `split.tcl --rmin Inf`); the rest is capacitance Magic's R+C netlist adds (73 to 77 % more C
  than the same flat extraction without the R pass, whose delays agree with the hierarchical
  C-only ones within about 2 %): `extresist` spreads each net's C, its coupling moved to the
  substrate, over the pieces while `ext2spice` keeps the original capacitors of nets whose
  piece keeps the name (Magic issue 550). The R+C figures are therefore a pessimistic bound
  and the C-only ones stay the report's; details in `scripts/adders/report_rc.md` (part of
  reports/adders.md). ngspice with R: 1.24x the C-only time for the same session (33.4 s
  against 26.9 s, the longest carry at tt 1.8 V, both adders).
- **Where it runs.** `make test` (`tests/checks/55_adders.sh`): the R extraction and split, then
  the longest carry with R at tt 1.8 V and at each adder's stated lowest supply, two sessions at
  once; each must pass (every output within 10 % of its rail; a wrong level fails the check,
  as does an extraction without R or an adder without R; an open wire, the three resistors
  at the lookahead's S7 port set to 1e12 ohm, fails it with "s7 wrong"). What it adds,
  measured on cores 4 and 5 (load average about 8, the cores shared): **81 s wall**
  (extraction 6 s, split 2 s, then the two sessions at once, ngspice 46 s at 1.8 V and 51 s at
  0.150 V); the whole of 55_adders.sh 359 s wall, 350 CPU s (14 checks). Under heavier load
  (the two sweep sessions on the same two cores) the R part took 170 s.
  `make adders-rc` (run by `make adders-sweep` before its report) adds ss 1.6 V and ss's lowest
  supply and writes `reports/adders_rc.tsv` beside the sweep's C-only figures.

## Status (issues 12 and 14, second round: pin access by construction, speed)
- **Pin access.** Every cell reaches every signal pin from the block's
  met1 on the first search (OpenROAD `pin_access` on each cell alone:
  26 of 26, and every one of the 18 scaling cells with met1); the second,
  strict search is gone. maj5_1 takes 25 sites (its old 23-site layout had
  B under another net's strap), maj5lp_1 is in the library at 32 sites.
  How the model works and how its numbers were measured: "Pin access by
  construction" under How it works. No cell got wider: th3of4_1 14 sites
  (was 17), tw211_2 7 (was 8), every other as before. Layouts changed
  (LEF and Liberty to regenerate): buf_2, buf_4, ha_1, maj3_2, maj5_1,
  th2of4_1, th2of4lp_1, th3of4_1, th3of4lp_1, tw211_2, and the new
  maj5lp_1; the release-1 cells and fa_1, inv_4, maj3_4, maji3_2, the ties
  are byte-identical to before. Checked on the whole library: Magic
  drc(full) between taps 0 errors each, netgen LVS match uniquely each,
  the abutment array (26 cells, 4 kit neighbours, 902 rows, two parts)
  0 errors in Magic and 0 items in the KLayout deck, two builds
  byte-identical.
- **Speed** (`make bench` on cores 6 and 7 of a machine shared with other
  work, load average 9 to 19; `reports/bench.md` has wall and CPU seconds
  of every cell; its library and make rows are a second run, at a load of
  about 12, `BENCH_PARTS="lib make"`): the library make on 2 cores 143 s
  wall, 208 CPU s (was about 7 minutes); every cell within 52 CPU s:
  fa_1 51.9 (44.8 in the first run; the old generator 50.0), maj5_1 35.6
  (27.6; the old one 118.8 with its strict second search), maj5lp_1 14.4.
  On a quieter moment (load 8) maj5_1 took 32.0 s wall and fa_1 52.5 s.
  The bench's wall times of fa_1 (71 s) and of four scaling cells (122 to
  247 s, at 47 to 98 CPU s) are over their targets through the machine's
  load (a cell is one single-threaded process: on an idle core wall and
  CPU agree, as tw211_2's 6.50 and 6.51 s show); they stay rows of
  `reports/unmet.md` until measured on idle cores. What made it faster:
  no second search, one greedy try on widened placements, and the budget
  in CPU seconds (the old bench's inv_chain_22 to 30, fa_maj and the
  at-least networks had failed its 120 s wall-clock budget at 20 to 30
  CPU seconds on a loaded machine).
- **Scaling series**: 49 of 50 route within 120 CPU s, as before, now with
  their pins reachable: atleast_2of4 27 sites (the old bench's 17 had a
  pin without access; the strict search gave 20), atleast_3of4 20 (18),
  atleast_3of5 38 (37), fa_maj 31 (30), inv_chain_4 9 (8), inv_chain_6 13
  (12), inv_chain_5 10 (11), every other as before. atleast_2of5 orders in
  seconds now (`euler_step_cap`), but its placement does not route within
  120 CPU s (2 of 196 candidates and 8 widenings tried).
- **Re-measured on idle cores** (2026-12-17, `make bench` on cores 2 to
  7, load under 4): every library cell within 60 s wall on one core (fa_1
  42 s, fa_2 41 s, maj5_1 33 s), the library make 149 s on 2 cores, 49 of
  50 scaling cells within 120 CPU s; so the wall-time rows are gone.
- **Not reached**: maj5_1 is two sites wider than its layout without
  access (25 against 23, the kit network 21); tw22111_1 came out at 17
  sites with this router (13 before it); atleast_2of5 (both reached in
  the third round, below).

## Status (issue 12, third round: chain order, widening probes)
- **atleast_2of5 routes**: 34 sites, 48.8 CPU s in `make bench` (budget
  120), every pin with an access point (OpenROAD `pin_access`), clean in
  Magic drc(full) between taps (0 errors), the kit KLayout deck (0 items)
  and netgen LVS (match uniquely); two builds byte-identical. Why it did
  not: a trace of the search (each candidate routed, its CPU time and
  where it got stuck) showed the narrowest placements (28 sites, the
  Euler order: 21 columns, 6 breaks) ending 202 to 208 conflict nodes
  short on li1 and 96 to 112 with met1, 4 to 10 s each; rip-up and widen
  then widened them 8 times to 44 sites, 4 to 8 s a step, without the
  conflicts ever falling below 100, and the budget ran out in the older
  search's 48-site jumper placements. The routes failed for want of
  channel: the Euler order broke inside six series chains (n3_1, n4_1,
  n7_1, n9_1, n10_1 and p5_2 each split to two strips up to 17 columns
  apart), so up to 12 nets crossed one column boundary. The fix is the
  chain order (How it works, 3): its 24 columns (6 breaks) keep every
  chain whole, at most 8 nets cross a boundary, and its first met1
  candidate routes greedily (2 attempts, 2.5 s). No library cell's Euler
  order splits a chain, so their orders are unchanged.
- **tw22111_1: 14 sites** (17 with the pin-access router, 13 before it;
  its kit network 16: 0.875x). Why 17: none of its 24 13-site candidates
  routes with the pin-access model (each routed with full negotiation:
  the met1 ones end 6 to 34 conflict nodes short, li1 alone 44 to 63),
  and rip-up and widen from the closest (11 conflict nodes, loads {0 2 4
  2 0 2 4 2 2}) widened all seven loaded boundaries at once. Widening one
  boundary alone routes in 14 (boundary 1 or 3; 2 and 6 alone do not):
  the probes (`pnr_widen_probe`, How it works, 5) find it. 14 is the
  narrowest the model allows for this cell. Pin access: OpenROAD
  `pin_access` 29 of 29 cells (checks/views_pin_access.sh).
- **No other library cell changed**: the library built before and after
  (`make`, cmp of build/gds/*.gds), three builds after: only
  ils_hd__tw22111_1.gds differs (17 -> 14 sites); no cell got wider.
  Every gate on it: `make test` on cores 6 and 7, 231 passed, 1 failed
  (verilog_regen: lib/ils_hd.v was regenerated for tw22111_1's delays
  after the run began; run again on the final branch: 232 passed, 0
  failed, 1692 s): drc(full) between taps 0 errors, LVS match
  uniquely, the abutment array 0 errors in Magic and 0 items in the
  KLayout deck, simulation after extraction, views and pin access, the
  blocks (ils_adders holds ten tw22111_1: flow, Magic and KLayout DRC,
  LVS, STA, the gate-level simulation, 0 errors) and the adders at
  transistor level. lib/ regenerated (only tw22111_1's entries change).
- **Bench** (`make bench` on cores 6 and 7): 50 of 50 scaling cells
  within 120 CPU s (atleast_3of4 17 sites, was 20; nor_4 6, was 7: the
  probes), every library cell within 32 s on one core (fa_2 31.6, fa_1
  29.0, maj5_1 18.3, tw22111_1 11.6), the library make 108 s wall on 2
  cores.
- **CI time**: the new unit tests (the chain order of atleast_2of5 and
  its placement routed, the probes on tw22111_1) add about 17 s on one
  core (test_stages 0.3 -> 10.1 s, test_widen 3.3 -> 10.8 s); the
  library build is unchanged but for tw22111_1 (+2.5 s of probes).
- Procs changed, for merging: `src/stages.tcl` `stage_order` and
  `flow_order` (one line each: `stage_best_order` instead of
  `euler_order`), new `chain_row_chains`, `chain_order`, `chain_turned`,
  `chain_align`, `chain_row_options`, `order_split_nets`,
  `stage_best_order`; `src/ilsynth.tcl` `place_and_route` (four lines
  after the bisection), new `pnr_widen_probe` with `widen_close` and
  `widen_probes`. Nothing in `src/place.tcl` or `src/route.tcl`.

## Status (issue 18, first part: the Schmitt-trigger cells)
`ils_hd__schmittinv_1` (A -> Y) and `ils_hd__schmittbuf_1` (A -> X),
declared in `cells/cells.tcl` with `schmitt 1` (nearest kit cells inv_1
and buf_1), schematics `cells/ils_hd__schmitt{inv,buf}_1.sch`.

**Structure.** The classic six-transistor static CMOS Schmitt stage: two
pfet_01v8_hvt in series from VPWR to the stage output (middle node Z), two
nfet_01v8 in series from the output to VGND (middle node X), all four
gated by A; a feedback nfet from X to VPWR and a feedback pfet from Z to
VGND, both gated by the stage output. With the output high the feedback
nfet holds X near VDD - Vt, so the lower nfet must pull X down against it
before the output can fall (VT+ rises); with the output low the feedback
pfet holds Z near |Vtp| and the rise of the output waits likewise (VT-
falls). The feedback devices to the other row's rail are what the
generator now places and routes ("A rail in the other row" under How it
works).

**Sizes and why** (L 0.15 everywhere):
- schmittinv_1: the stage drives Y itself. Stacks p 2.0 um (each folded
  into 2 fingers of 1.0), n 1.3 um (2 of 0.65): two in series at twice
  inv_1's widths drive like inv_1. The other way, a minimum stage and two
  inverters (the last of inv_1's size), was simulated on the schematics
  at tt and ss first: it leaks 4.4 pA at tt and 3.0 pA at ss (mean of the
  two states) against 2.0 and 2.5 pA for the direct stage, and has three
  stages of delay and energy, so the stage drives Y. Feedback nfet and
  pfet 0.42 um (the minimum): 0.33 V of hysteresis at tt (schematic).
  Wider feedback (nfet 0.55, pfet 0.84) gave 0.40 V and read lower at tt
  (1.7 against 2.0 pA, mean of the states: a model bin effect) but higher
  at ss 100 C (3.4 against 2.5 pA, schematic, VPWR and VPB on one
  source), where standby current is largest; the minimum also keeps the
  area and the input's load, and 0.33 V is already 0.18 VDD.
- schmittbuf_1: a minimum stage (all six devices 0.42 um: its load is one
  inverter, and narrow stacks give the feedback more authority, 0.55 V of
  hysteresis) then an inverter of inv_1's size (p 1.0, n 0.65) driving X.

**Layouts**: both 9 sites (4.14 um; inv_1 and buf_1 are 3). Magic
drc(full) between taps 0 errors, netgen LVS match uniquely with 0
property errors, the abutment array and the kit KLayout deck with the
rest of the library (`make test`). schmittinv_1: 10 devices after folding,
0 breaks, widened at one boundary for the VGND route of the feedback pfet
(143 CPU s to build, most of it routing); schmittbuf_1: 8 devices, 2
breaks, met1 straps, 7 CPU s. No kit cell has either function's
hysteresis, so originality is against the same-width kit cells as for
every cell.

**Hysteresis** (`reports/hysteresis.md`; post-extraction R+C, 10 fF, DC
sweep up then down in 2 mV steps, VT+/VT- where the output crosses VDD/2;
each subject swept on its own input so that the Newton restart at one
cell's snap cannot flip another cell in its bistable band):

| corner | VDD | schmittinv_1 VT+ / VT- / hyst (V) | schmittbuf_1 VT+ / VT- / hyst (V) | kit inv_1, buf_1 hyst | kit fd_io xres_buf_hys hyst |
|---|---|---|---|---|---|
| tt 25 C | 1.80 | 1.029 / 0.689 / **0.340** (0.19 VDD) | 1.143 / 0.589 / **0.554** (0.31 VDD) | 0.000, 0.000 | 0.035 |
| ss 100 C | 1.60 | 0.925 / 0.643 / **0.282** (0.18 VDD) | 1.027 / 0.549 / **0.478** (0.30 VDD) | 0.000, 0.000 | 0.040 |
| ff -40 C | 1.95 | 1.099 / 0.731 / **0.368** (0.19 VDD) | 1.241 / 0.621 / **0.620** (0.32 VDD) | 0.000, 0.000 | 0.035 |
| tt 25 C | 0.60 | 0.327 / 0.209 / **0.118** (0.20 VDD) | 0.363 / 0.211 / **0.152** (0.25 VDD) | 0.000, 0.000 | 0.035 |

The bound required of our cells: VT+ - VT- >= 0.10 VDD at every corner
(target `schmitt_hysteresis`; a miss is a row of `reports/unmet.md`).
The bench itself fails when a Schmitt cell's hysteresis is not above 1 %
of VDD (its resolution: the kit inv_1 and buf_1 come out at under 2 uV),
when a kit control shows more than 1 % of VDD, and on the noisy ramp
below. Fault 14 (the feedback devices removed) makes it fail.

**Noisy input.** A ramp 0 -> VDD over 4 us with a 20 MHz sine ripple whose
peak-to-peak is 1.25 x the kit inv_1's transition band VIH - VIL (its DC
gain -1 points, measured on the same bench: 0.178 V at tt, so 0.223 V;
0.175 V at ss, 0.302 V at ff, 0.080 V at 0.6 V). Near its threshold a plain
inverter has no noise margin left; a ripple wider than its band drives it
through the whole band every period while the ramp passes (a ripple
beyond the classic noise margin VIL - VOL, 0.70 V at tt, would exceed any
useful hysteresis at 1.8 V and fail every cell). Output edges (crossings
of VDD/2): ours exactly 1 at every corner; kit inv_1 19 (tt), 15 (ss), 25
(ff), 13 (0.6 V); kit buf_1 19, 17, 25, 17; xres_buf_hys 5, 1, 11, 1. At
0.6 V the ramp and ripple are 10^4 times slower (40 ms, 2 kHz): below
threshold the kit inverter's output near its switching point moves at nA
into 10 fF, and at 20 MHz or 20 kHz the ripple was filtered away (1 and 3
edges); the controls' check (at least 3 edges) would fail such a bench.

**The kit's Schmitt cells.** The installed hd library has none: its LEF,
Liberty, SPICE and CDL (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/{lef,
lib,spice,cdl}`) hold no match for "schmitt" or "hyst" (counted by every
run of the bench, 0; the datasheets say so). The one Schmitt input
structure in the installed kit is `sky130_fd_io__xres_buf_hys` (and its
inverting twin `sky130_fd_io__xres_inv_hys`) in
`libs.ref/sky130_fd_io/spice/sky130_fd_io.spice`, the XRES pad's
hysteresis buffer: six g5v0d10v5 (5 V thick-oxide) devices, L 1 um,
whose feedback devices, gated by the buffered output, bypass the outer
device of each stack to the same rail, then an inverter. On our bench at
the corners' supplies it gives 35 to 40 mV of hysteresis (VT+ 0.868,
VT- 0.833 V at tt 1.8 V; 5 mV steps for this cell), and about 0.1 V in its own
3.3 V domain (VT+ 1.657, VT- 1.553 V, 0.105 V): not a cell for a 1.8 V row, and its ripple test shows it.

**Against inv_1 and buf_1** (extracted like ours, same benches):
- leakage per state, tt 25 C 1.8 V (pA, ours / kit extracted):
  schmittinv_1 A=0 2.43 / 0.116, A=1 3.22 / 1.51 (mean 2.83 / 0.81,
  3.5x); schmittbuf_1 A=0 3.80 / 1.53, A=1 2.55 / 1.53 (2.1x). ss 100 C
  1.6 V: schmittinv_1 10.7 / 4.10 and 8.62 / 2.39 (3.0x), schmittbuf_1
  8.89 / 4.26 and 10.6 / 4.26 (2.3x). The feedback device that holds a
  stack's middle node at its rail's side leaves the off device below it
  the whole supply across (no stack effect), and the feedback device of
  the other row leaks as well: a Schmitt trigger costs two to three
  times an inverter's standby current. The leakage targets (0.5x the kit
  cell) are missed and listed in `reports/unmet.md`, as is the width.
- delay at 10 fF, tt (ps, input rise / fall): schmittinv_1 99 / 201
  against kit inv_1 68 / 127; schmittbuf_1 236 / 395 against buf_1
  169 / 140 (the snap waits for the stage to overcome its feedback).
- DC lowest supply (tt, 25 mV steps): schmittinv_1 125 mV (kit inv_1
  150), schmittbuf_1 150 mV (kit buf_1 125).
- Liberty at the five corners, Verilog with specify, CDL, LEF like every
  cell; the datasheets (`make datasheets`) add the hysteresis table and
  the noisy-input edges per corner.

**Block.** `flow/ils_vote` now also cleans two sensor flags: `u_sbuf`
(schmittbuf_1 on v[4] -> v4_st) and `u_sinv` (schmittinv_1 on v[0] ->
v0_st_n). It signs off as before: Magic drc(full) 0 errors, KLayout 0
items, LVS match uniquely against the schematic netlists and against the
CDL (19 ils_hd cell types), OpenSTA slack 0.234 ns (tt, routed SPEF),
Icarus 32 vectors 0 errors, 21 of 21 hand-written instances (u_wake
sized to inv_2 as intended).

**CI.** `taskset -c 0,1 bash .ci/run` on this branch (cores 0 and 1,
2026-12-17): 2366 s, 245 passed, 0 failed (the previous runs: 1889 s and
2556 s, 232 passed, on the same machine at other loads). What this adds:
the two cells' build (schmittinv_1 143 CPU s, schmittbuf_1 7), their
DRC, LVS, array, Liberty and views like every cell, the four hysteresis
corners (184 to 273 s each, run at once with the tt, ss and lowest-supply
simulations: that stage took 639 s, 513 s in the 1889 s run), fault 14
(135 s) and the block's two instances. `reports/unmet.md` gains 12 rows:
the leakage targets (8: 2.0x to 3.5x the kit cell at tt where 0.5x is
asked, 2.3x to 3.0x extracted at ss where 1.0x is), the width (2: 9 sites
against 3), and `synth_cell` for both (not measured: `make bench` has not
run on them; schmittinv_1's 143 CPU s would miss its 60 s). Target
`schmitt_hysteresis` is met by both (smallest 0.176 VDD, schmittinv_1 at
ss).

**Generator** (`src/place.tcl`, `src/route.tcl`): a rail slot in the other
row, in general (unit test `tests/unit/test_rails.tcl`: an nfet pull-up
from VPWR and a pfet pull-down to VGND, each routed greedily and by
negotiation to its rail on li1, no clash, no met1, no jumper; it fails
without the change, which refused such a cell). The whole library built
before and after the change: all 29 earlier cells' GDS byte-identical
(`cmp`), so their LEF, Liberty and reports are unchanged (the `lib/`
regeneration only adds the two cells).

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

## Status (runs that depend only on their inputs: limits by count)
- **The search's budget is a count** (To build one cell; How it works,
  The budget): `--budget N` is N tries (a placement laid out, a greedy
  routing try or a negotiation round), default 20000; CPU seconds
  (`cpu_ms`) are only a reported figure of `make bench` now. Every library
  cell meets the default with a margin (`make bench` on cores 2 and 3,
  2026-12-17, `reports/bench.md`): the most is schmittinv_1's 8127 tries
  (272 laying out candidates, 7855 routing passes), 2.46 times within the
  default (a margin of 11873); then csth3_1 3869, inv_4 1441, buf_4 1055,
  every other cell at most 890 (maj3_1 286, fa_1 262). Of the scaling
  series, built with `BENCH_BUDGET` 20000, all 50 route, inv_chain_7
  spending the most (5387). Tries measure work, not time: a small cell
  lays out many placements cheaply (inv_4: 1440 of its 1441 in 3 s), a
  large one routes few at great cost (fa_1: 262 in 45 s).
- **Only the stopping rule changed**: the whole library built from clean
  before and after, every cell's GDS byte-identical (`cmp`, 32 of 32),
  and again in `make bench`'s library make. The library GDS
  (`checks/library_gds.sh`) now has fixed dates like each cell's, so two
  builds of it are byte-identical too (before, Magic stamped the time of
  writing into each of its structures).
- **Synthesis time is judged as ratios** to inv_1's time in the same run
  on the same core (Figures not yet met and releases): maj3_1 3.34x
  (at most 42x), the library make on 2 cores 548x (at most 857x; 368 s
  wall on a machine at load 10, which the seconds bound of 300 s would
  have counted as a miss), every scaling cell within 342x (atleast_2of4
  155x). schmittinv_1 at 343x (235 s wall) stays a row of `synth_cell`
  (at most 171x), as its 127 s stood against 60 s before.
- **Checked**: every unit test (`tests/unit/test_budget.tcl` new: maj3_1
  needs 286 tries, 273 of them placements; given 286 it routes exactly as
  with no limit, given 285, 274, 273, 272, 7 or 1 it spends exactly that
  many and fails in the route or place stage), the bad-input cases
  over_budget (place stage), over_budget_route, bad_budget (`soon`, `2.5`,
  `0`) by hand, and `tests/checks/20_determinism.sh` (ha_1 162 tries,
  maj3_1 286, th3of4_1 128, each built twice, byte-identical). No other
  limit in a check or flow is in seconds: ABC's `&deepsyn` runs with a
  fixed seed and no timeout, the order search has a step cap
  (`euler_step_cap`), the router's retries use a fixed-seed shuffle; the
  times the checks print are figures. The CI's own 60 minutes (target
  `ci_time`) remains a wall-clock figure of `.ci/run`.
