# ilsynth

    make          # builds the library: every cell, in parallel, into build/
    make test     # builds it, then runs every check; ends with "N passed, N failed"

ilsynth is a standard-cell layout synthesiser for SKY130 (sky130A), written
in Tcl. It builds threshold-logic cells (majority, at-least-k-of-N, weighted
gates, the full and half adders of "Threshold-logic systems consisting of
subthreshold MOS circuits", section 6, and its current-summing gate, section
4) for the always-on domain of sensor-node tiles: the logic that stays
powered while a tile sleeps. Each cell is judged first on standby leakage,
then on area, delay and energy, against the kit's own `sky130_fd_sc_hd`
cells. A cell's xschem schematic is its only source: ilsynth folds its
devices, orders them along Euler paths, places and routes them on li1 in
Magic, and then proves the cell (Magic DRC and the kit's KLayout deck
between taps and in an abutment array, LVS against the schematic, a
simulation of the extracted cell, the views read by the tools that use
them, and a routed block).

The library it builds is `ils_hd`: its views are committed in `lib/` (LEF,
Liberty at five corners, Verilog models, CDL), its GDS is written by `make`
(`build/gds/ils_hd.gds`). Each cell's datasheet is in `reports/datasheets/`;
the cells, their sites and areas against the kit's are in
`reports/cells.md`.

## The lp cells: the always-on domain

Twelve functions have an lp form, `ils_hd__NAMElp_1` for maj3, maji3,
tw211, th2of4, th3of4, maj5, inv, buf, ha, fa, tw2111 and tw22111: the
same schematic built with longer pfets (L 0.18 to 0.25 um) and every nfet
at W 0.42, L 0.18 (`cells/cells.tcl` declares each size). Choose an lp cell for the
always-on domain, the logic that stays powered while the tile sleeps, where
standby leakage decides and the clock is slow; everywhere else its standard
twin is faster and smaller. Each lp cell's datasheet
(`reports/datasheets/CELL.md`) gives its leakage per input state beside its
standard twin's and the kit cell's, its delay and its area;
`reports/longl.md` puts them side by side and `reports/lp_always_on.md`
weighs each lever (how much of a gain is a smooth trend of the models and
how much one model bin's parameters: a modelling risk a user must know).
An lp cell has its own swap family (`cell_footprint` and
`user_function_class` `ils_maj3lp`), so OpenROAD's resizer swaps it only
among its own drives, never for its leakier twin (see "Keeping lp cells in
or out" below). The goals of the family (at most 0.1x the kit cell's
leakage at tt and 0.5x at ss 100 C, a lowest supply at most 25 mV above
the kit's, at most 1.25x its area) and the misses are in `reports/unmet.md`.

## Running the checks

`.ci/run` does a clean `make test` and stands alone: it first checks every
tool and package the suite uses (`scripts/ci_tools.sh`), installs with
`apt-get` those Debian provides when they are missing, and stops at once
with one line naming a tool that cannot be installed (the EDA tools, the kit
in `$PDK_ROOT`, ORFS in `$FLOW_HOME`). It runs the suite with an empty
`HOME` and one thread per ngspice run, prints the list of figures not yet
met and ends with "N passed, N failed". The stages of `tests/run.sh` run
side by side on as many job slots as cores, each once the stages whose
files it reads have ended; the report ends with each stage's start, end and
wall seconds.

On 2 cores of an otherwise idle machine (`taskset -c 0,1 bash .ci/run`,
a clean clone, `HOME` empty) the run of 07975de on 2026-12-18 took
**2461 s (41.0 minutes; 370 passed, 0 failed)**, within the 60 minutes of
the target `ci_time`; the goal of 35 minutes (`ci_time_goal`) is missed, a
row of the list of figures not yet met. The library build took 212 s,
then the checks 2249 s with the two job slots busy 4489 of 4497
slot-seconds. The longest stage is the views' (1601 s of wall time: the
five corners' characterisation), with the routed blocks beside it (1613
s). An earlier run on the same machine, of 6610186 before the abutment
array's Magic DRC was split into sixteen parts (its time grows faster
than the array), took 3211 s with 340 checks.

## Building one cell

A new cell is a schematic (`cells/NAME.sch`, drawn in xschem with the
kit's `sky130_fd_pr` devices) and one line of the manifest,
`cells/cells.tcl` (`declare_cell NAME OUTPUT FUNCTION NEAREST_KIT_CELL`).
Then sign it off alone, in under a minute for a small cell:

    make cell CELL=ils_hd__maj3_1

which builds it into `build/cell/CELL` and prints one line per gate:
build, Magic DRC between taps, the kit's KLayout deck, LVS against its
schematic (with the port order), extraction with R and C, its function and
arcs at tt and ss, its standby leakage beside the kit cell extracted the
same way, its lowest supply, and its Liberty at tt. `make test` then
judges it with the whole library. The generator alone:

    bin/ilsynth build cells/ils_hd__inv_1.sch [--build DIR] [--manifest FILE] [--max-sites N] [--budget TRIES]

The cell's function is declared once, in `cells/cells.tcl` (the manifest):
its outputs, their functions, the nearest kit cell, and for an lp variant
its base cell and the long-L sizes. `--budget` (default 20000 tries) bounds
placement and routing by a count of the work the search does, never by
seconds, so a cell meets or misses its budget alike on every machine, and
the same schematic always gives the same layout and the same GDS bytes.
`--max-sites` refuses a cell wider than N sites. A bad input (a device
outside the template, a floating net, a port missing from the function, a
schematic line xschem would skip) is one line on stderr and a non-zero
exit, with no partial cell. How the layout is made, step by step, is in
`docs/guide.md`.

Other targets:

    make views         # regenerate lib/ (LEF, Liberty at five corners, CDL) from the cells
    make block         # route and sign off every ORFS design under flow/
    make faults        # the fixed fault campaign on damaged copies: reports/faults.md
    make bench         # synthesis time per cell and stage, the scaling series: reports/bench.md
    make adders-sweep  # the paper's adders at transistor level over the supply: reports/adders.md
    make adders-rc     # the same adders extracted with their wiring R too: reports/adders_rc.tsv
    make release VERSION=x.y   # tags vx.y only if make test passes and reports/unmet.md has no row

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
logic), or written by hand. `extract_fa` also takes a lone carry (an AND
of two bits inside a count) for a half adder, so a design may hold ha_1
cells whose SUM drives nothing (flow/ils_tally holds ten; the
sign-off STA names such outputs apart): where area counts, leave the map
out of logic that only counts.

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

## The checks and the figures not yet met

`make test` checks every cell (Magic drc(full) between taps, the kit's
KLayout deck, extraction and netgen LVS against the schematic with the port
order, the abutment array), the views (regenerated and equal to `lib/`,
read by Yosys, OpenSTA and OpenROAD, functions against the manifest,
re-simulated between grid points, against an independent bench), the
benches (leakage at tt and ss, lowest supply, hysteresis, the
current-summing gate, the kit networks), every block under `flow/` (routed
by ORFS, then Magic DRC, the KLayout deck, LVS against the schematics and
against the CDL, STA, gate-level simulation), the paper's adders at
transistor level, the fixed fault campaign (damaged copies each check must
fail, beside controls it must pass) and the damaged-input harness
(`tests/garble/run.sh`: each gate given a missing, empty, truncated and
garbled input). Each check is described in `docs/guide.md`.

Every figure the library is meant to reach is declared once in
`cells/targets.tcl`, each citing its section of the library's
specification, `docs/specification.md` (the template, the cells, the
corners, the views, the sign-off, the faults and every target with its
bound and reason). `make test` measures each and writes the ones not met
to `reports/unmet.md` (a figure that could not be measured is not met),
with the cells, checks and faults of the specification not built yet;
`.ci/run` prints it, and `make release` refuses while it holds a row.

## Reports

Written by `make test` into `reports/`: `cells.md` (cells, sites, DRC and
LVS), `sim.md` and `leakage.csv` (leakage per input state against the kit),
`longl.md` and `lp_always_on.md` (the lp variants), `characterisation.md`
(the characteriser on the kit's own cells), `libcheck.md` (the Liberty
against an independent bench), `kitnet.md` (the kit networks), `adders.md`
(the paper's adders), `hysteresis.md`, `csth_ils_hd__csth3_1.md`,
`synthesis.md`, `faults.md`, `originality.md`, `euler.csv`, one
`block_DESIGN.md` per routed design, the datasheets, and `unmet.md`.
`make bench` writes `bench.md`. Each report names the run that made it
(commit, date, command) under its title, each table (`.csv`, `.tsv`) in a
last column `run`.

## References

- "Threshold-logic systems consisting of subthreshold MOS circuits": the
  threshold gates (section 2), the current-summing gate (section 4), the
  majority gates (section 5) and the adders (section 6).
- "Collision-based fusion gate": the supply against operating frequency of
  a unit gate at low supply.
- The SKY130 process design kit (sky130A) and its `sky130_fd_sc_hd`
  library, OpenROAD-flow-scripts (sky130hd platform).

How ilsynth works, its options, the views and every check: `docs/guide.md`.
What each release brought, and the figures of the runs that measured it:
`docs/history.md`.
