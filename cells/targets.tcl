# The targets of the ilsynth library: every figure the library is meant to
# reach, declared once, each with where it comes from.  scripts/unmet.tcl
# measures each one from the files `make test` writes and lists the ones not
# met in reports/unmet.md; .ci/run prints that list, and `make release`
# refuses while it holds a row.  A missed figure stays in the list: never
# change a bound here, the bench or a tolerance to make a row go away.
#
#   target NAME {
#       figure  what is measured, in words
#       measure {kind KIND ...}   how scripts/unmet.tcl measures it (below)
#       cmp le  bound B  unit U   met when measured <= B (cmp ge: >= B)
#                                 (bounds {CELL B ...}: one bound per cell)
#       source  its section of the library's specification
#               (docs/specification.md): "specification S4.1 (reason,
#               with the bound)"
#       report  the report that holds the detail
#   }
#
# Measure kinds (cells: "standard" = cells of cells/cells.tcl built from
# their own schematic, "lp" = the long-L variants, declared with `base`):
#   leakage      corner C, cells S, reference COLUMN: mean over input states
#                of leakage_A (ours, R+C) over the mean of COLUMN, per cell,
#                from reports/leakage.csv
#   width_vs_kit cells S: our width over the nearest kit cell's (kit LEF)
#   area_vs_kit  cells S: our area over the nearest kit cell's (kit LEF)
#   sites        our sites, for the cells named in bounds
#   char_error   netlist ext|sch, stat mean|max: the characteriser's delay
#                error (cell_rise, cell_fall) on the kit's own cells against
#                the kit Liberty (BUILD/views/kit/characterisation.tsv,
#                written by scripts/liberty/validate.tcl)
#   bench        cell NAME|every, column COL: reports/bench.tsv (make bench);
#                seconds SCOL: a column of wall seconds printed beside,
#                never judged (synthesis is judged by ratio or count)
#   ci_time      cores N: the wall time of .ci/run (a clean make test), on
#                N cores; checked by .ci/run itself, which knows its time
#   vmin         cells S: our DC lowest supply minus the nearest kit cell's
#                (both extracted, tt, 25 mV steps), per cell, from
#                BUILD/sim/vmin.result (scripts/sim/vmin.tcl)
#   hysteresis   corners C: for each cell declared `schmitt 1`, the
#                smallest (VT+ - VT-) / VDD over the corners, from
#                BUILD/sim/hyst_CORNER.result (scripts/sim/hysteresis.tcl)
#   not_built    items {PART WHY ...}: cells, checks, faults and designs of
#                the specification not built yet, one row each ("not
#                built"), until each is built and measured by a target
#   unmeasured   subject S, why W: a figure no check measures yet; always
#                a row ("not measured") until a measure replaces it
#   area_vs_kitnet    cells S: for each cell with no kit counterpart (the
#                cells of reports/kitnet.tsv, scripts/kitnet.tcl), our width
#                over its kit network's (the kit cells' widths summed); both
#                are one row high, so this is the area ratio
#   lib_corner_cells corner C: per cell 1 if BUILD/views/ils_hd__C.lib
#                leaves it out (a cell that cannot work at that corner,
#                named in the Liberty's header), else 0
#   csth         point P: for each cell with a bias pin, its static current
#                at its own bench's operating point P (mean over input
#                states, BUILD/sim/csth_CELL.result) over the kit maj3_1's
#                standby leakage there (scripts/sim/csth.tcl)
#   flow_corners per design of flow/spec.tcl (the flows' specification),
#                the number of its corner triples with no kit Liberty (kit
#                none): its kit cells cannot be timed at that corner
#   libcheck     corners C: the independent bench of the Liberty
#                (scripts/libcheck/bench.tcl, BUILD/libcheck/CORNER.tsv): per
#                cell, corner and Liberty entry type, the number of points
#                outside the bench's limits (its header states them), the
#                worst ratio Liberty / bench in the text; corner "planted":
#                DIR/planted.tsv, the planted Liberty copies the bench must
#                reject (tests/libcheck/planted.tcl), one not rejected a row;
#                corner "reports": DIR/reports.tsv, the figures of the
#                reports against the bench's second simulation of them
#                (ratio report / bench); "planted_figures": the planted
#                copies of the reports (tests/libcheck/planted_figures.tcl)
#   leakage_vs_kitnet corner C, cells S ?reference netlist|extracted?: for
#                the same cells, the mean over input states of leakage_A
#                (ours, R+C, reports/leakage.csv) over the kit network's mean
#                (the network simulated as a whole, reports/kitnet.tsv; its
#                kit cells from the kit's SPICE netlist, column leakage_A,
#                or with reference extracted from their own layouts
#                extracted like ours, column extracted_leakage_A)

# --- standby leakage (the user's first criterion) -------------------------
# Against the kit's SPICE netlist (kit_leakage_A), as reports/sim.md has
# measured it since the first leakage datasheets.
target leak_tt_standard {
    figure  "standby leakage at tt 25 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist)"
    measure {kind leakage corner tt cells standard reference kit_leakage_A}
    cmp le bound 0.5 unit x
    source  "specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist)"
    report  reports/sim.md
}
target leak_ss_standard {
    figure  "standby leakage at ss 100 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist)"
    measure {kind leakage corner ss cells standard reference kit_leakage_A}
    cmp le bound 0.5 unit x
    source  "specification S4.1 (standard cells at most 0.5x the nearest kit cell at tt and ss, against the kit's netlist)"
    report  reports/sim.md
}
target leak_tt_lp {
    figure  "standby leakage at tt 25 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist)"
    measure {kind leakage corner tt cells lp reference kit_leakage_A}
    cmp le bound 0.25 unit x
    source  "specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist)"
    report  reports/longl.md
}
target leak_ss_lp {
    figure  "standby leakage at ss 100 C, mean over input states, ours (R+C) / nearest kit cell (kit SPICE netlist)"
    measure {kind leakage corner ss cells lp reference kit_leakage_A}
    cmp le bound 0.25 unit x
    source  "specification S4.3 (lp variants at most 0.25x the nearest kit cell at tt and ss, against the kit's netlist)"
    report  reports/longl.md
}
# Like for like (specification S4.2, S4.4): against the kit cell's own
# layout extracted as ours are (checks/extract_kit_rc.sh), the column
# kit_extracted_leakage_A of reports/leakage.csv (scripts/sim/sim.tcl,
# scripts/sim/report.tcl).
# The lp goals are the always-on family's (specification S4.4, S4.7, S5.2):
# a user of the always-on domain judges every cell first on standby
# leakage against the kit's own cell extracted the same way, so an lp cell
# must leak at most 0.1x of it at tt and 0.5x at ss 100 C (the first
# like-for-like goals were 0.25x and 1.0x), need no more than 25 mV above
# its DC lowest supply, and take at most 1.25x its area (first 1.5x).  The
# same goals against the kit network for a cell no kit cell matches are
# kitnet_leakx_*_lp and kitnet_area_lp below.
target leakx_tt_standard {
    figure  "standby leakage at tt, ours / nearest kit cell extracted from its layout like ours"
    measure {kind leakage corner tt cells standard reference kit_extracted_leakage_A}
    cmp le bound 0.5 unit x
    source  "specification S4.2 (standard cells at most 0.5x the kit cell extracted like ours at tt)"
    report  reports/sim.md
}
target leakx_ss_standard {
    figure  "standby leakage at ss, ours / nearest kit cell extracted from its layout like ours"
    measure {kind leakage corner ss cells standard reference kit_extracted_leakage_A}
    cmp le bound 1.0 unit x
    source  "specification S4.2 (standard cells at most 1.0x the kit cell extracted like ours at ss 100 C)"
    report  reports/sim.md
}
target leakx_tt_lp {
    figure  "standby leakage at tt, ours / nearest kit cell extracted from its layout like ours"
    measure {kind leakage corner tt cells lp reference kit_extracted_leakage_A}
    cmp le bound 0.1 unit x
    source  "specification S4.4 (the always-on family: lp cells at most 0.1x the kit cell extracted like ours at tt)"
    report  reports/longl.md
}
target leakx_ss_lp {
    figure  "standby leakage at ss, ours / nearest kit cell extracted from its layout like ours"
    measure {kind leakage corner ss cells lp reference kit_extracted_leakage_A}
    cmp le bound 0.5 unit x
    source  "specification S4.4 (the always-on family: lp cells at most 0.5x the kit cell extracted like ours at ss 100 C)"
    report  reports/longl.md
}
target vmin_lp {
    figure  "DC lowest supply (tt 25 C, 25 mV steps, every state within 10 % of the rails), lp variant minus its kit cell, both extracted"
    measure {kind vmin cells lp}
    cmp le bound 25 unit " mV"
    source  "specification S4.7 (an lp variant's DC lowest supply at most 25 mV above its kit cell's or kit network's)"
    report  reports/sim.md
}

# --- area ------------------------------------------------------------------
target width_standard {
    figure  "cell width / nearest kit cell's width (kit LEF)"
    measure {kind width_vs_kit cells standard}
    cmp le bound 1.0 unit x
    source  "specification S5.1 (standard cells no wider than the nearest kit cell: at most 1.0x)"
    report  reports/cells.md
}
target area_lp {
    figure  "lp variant area / nearest kit cell's area (kit LEF)"
    measure {kind area_vs_kit cells lp}
    cmp le bound 1.25 unit x
    source  "specification S5.2 (the always-on family: lp cells at most 1.25x the nearest kit cell's area)"
    report  reports/cells.md
}
target sites_release1 {
    figure  "sites of each release-1 cell, no wider than its release-1 width"
    measure {kind sites}
    cmp le bounds {
        ils_hd__inv_1 3 ils_hd__inv_2 3 ils_hd__buf_1 3 ils_hd__maj3_1 8
        ils_hd__maji3_1 7 ils_hd__tw211_1 6
        ils_hd__maj3lp_1 15 ils_hd__maji3lp_1 13 ils_hd__tw211lp_1 10
    } unit " sites"
    source  "specification S5.4 (no regression: every release-1 cell and its lp variant at most its stated sites)"
    report  reports/cells.md
}

target sites_release2 {
    figure  "sites of the release-2 adders and tie cells"
    measure {kind sites}
    cmp le bounds {
        ils_hd__fa_1 20 ils_hd__ha_1 10 ils_hd__tiehi_1 3 ils_hd__tielo_1 3
    } unit " sites"
    source  "specification S5.5 (fa_1 at most 20 sites, ha_1 at most 10, the tie cells at most 3)"
    report  reports/cells.md
}

# --- the Euler ordering: a minimum proven, never assumed ---------------------
target euler_proven {
    figure  "diffusion breaks of ilsynth's Euler ordering proven minimal (exhaustive, or the networks' lower bound reached): 1 when not proven"
    measure {kind euler}
    cmp le bound 0 unit ""
    source  "specification S10.5 (checks fail closed: 0 Euler orderings whose minimum is not proven)"
    report  reports/euler.csv
}

# --- gates that fail closed ------------------------------------------------
target garble {
    figure  "a gate given a damaged copy of its input (missing, empty, truncated, one line garbled) passes: 1 (tests/garble/run.sh)"
    measure {kind garble}
    cmp le bound 0 unit ""
    source  "specification S10.6 (checks fail closed: 0 damaged inputs passed by a gate)"
    report  tests/garble/run.sh
}

# --- drive strength (release 2's drives, specification S6) ------------------
# The x2/x4 cells (and inv_2) against their kit cell's Liberty at tt, at the
# middle point of the kit cell's tables.
target drive_delay {
    figure  "delay at the kit cell's middle slew and load, ours / kit cell's (tt Liberty), worst arc and edge"
    measure {kind drive_vs_kit stat delay drives {
        ils_hd__inv_2 ils_hd__inv_4 ils_hd__buf_2 ils_hd__buf_4 ils_hd__maj3_2
        ils_hd__maj3_4 ils_hd__maji3_2 ils_hd__tw211_2 ils_hd__fa_2}}
    cmp le bound 1.1 unit x
    source  "specification S6.1 (drives: delay at the kit cell's middle slew and load at most 1.1x the kit cell's)"
    report  lib/ils_hd__tt_025C_1v80.lib
}
target drive_transition {
    figure  "output transition at the kit cell's middle slew and load, |ours / kit cell's - 1| (tt Liberty), worst arc and edge"
    measure {kind drive_vs_kit stat transition drives {
        ils_hd__inv_2 ils_hd__inv_4 ils_hd__buf_2 ils_hd__buf_4 ils_hd__maj3_2
        ils_hd__maj3_4 ils_hd__maji3_2 ils_hd__tw211_2 ils_hd__fa_2}}
    cmp le bound 10 unit " %"
    source  "specification S6.2 (drives: rise and fall transitions at the kit cell's middle slew and load within 10 % of the kit cell's)"
    report  lib/ils_hd__tt_025C_1v80.lib
}

# --- cells with no kit counterpart (release 2, specification S4.5, S5.3) ----
# The nearest kit reference of th2of4, th3of4 and maj5 (and their lp
# variants) is the smallest network of kit cells with the same function:
# reports/kitnet.md (scripts/kitnet.tcl, tests/checks/70_kitnet.sh).
target kitnet_area_standard {
    figure  "cell area / the smallest kit-cell network of the same function (sum of kit LEF widths)"
    measure {kind area_vs_kitnet cells standard}
    cmp le bound 0.7 unit x
    source  "specification S5.3 (a cell no kit cell matches: area at most 0.7x its kit network's)"
    report  reports/kitnet.md
}
target kitnet_area_lp {
    figure  "lp variant area / the smallest kit-cell network of the same function"
    measure {kind area_vs_kitnet cells lp}
    cmp le bound 1.25 unit x
    source  "specification S5.3 (the always-on family: lp cells at most 1.25x their kit network's area)"
    report  reports/kitnet.md
}
target kitnet_leak_tt_standard {
    figure  "standby leakage at tt 25 C, mean over input states, ours (R+C) / the kit network (kit SPICE netlist, simulated as a whole)"
    measure {kind leakage_vs_kitnet corner tt cells standard}
    cmp le bound 0.5 unit x
    source  "specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss)"
    report  reports/kitnet.md
}
target kitnet_leak_ss_standard {
    figure  "standby leakage at ss 100 C, mean over input states, ours (R+C) / the kit network (kit SPICE netlist, simulated as a whole)"
    measure {kind leakage_vs_kitnet corner ss cells standard}
    cmp le bound 0.5 unit x
    source  "specification S4.5 (a cell no kit cell matches: standard cells at most 0.5x its kit network at tt and ss)"
    report  reports/kitnet.md
}
target kitnet_leak_tt_lp {
    figure  "standby leakage at tt 25 C, mean over input states, lp variant (R+C) / the kit network"
    measure {kind leakage_vs_kitnet corner tt cells lp}
    cmp le bound 0.25 unit x
    source  "specification S4.5 (a cell no kit cell matches: lp variants at most 0.25x its kit network at tt and ss)"
    report  reports/kitnet.md
}
target kitnet_leak_ss_lp {
    figure  "standby leakage at ss 100 C, mean over input states, lp variant (R+C) / the kit network"
    measure {kind leakage_vs_kitnet corner ss cells lp}
    cmp le bound 0.25 unit x
    source  "specification S4.5 (a cell no kit cell matches: lp variants at most 0.25x its kit network at tt and ss)"
    report  reports/kitnet.md
}
# Like for like: the kit network with its kit cells extracted from their
# own layouts as ours are (scripts/kitnet.tcl, column extracted_leakage_A
# of reports/kitnet.tsv), at the always-on family's lp goals, as leakx_*_lp
# judges a cell with a kit counterpart (the kit netlist has no junction
# areas: at ss it reads low against an extracted cell).
target kitnet_leakx_tt_lp {
    figure  "standby leakage at tt 25 C, mean over input states, lp variant (R+C) / the kit network, its kit cells extracted like ours"
    measure {kind leakage_vs_kitnet corner tt cells lp reference extracted}
    cmp le bound 0.1 unit x
    source  "specification S4.6 (the always-on family: lp cells at most 0.1x their kit network extracted like ours at tt)"
    report  reports/kitnet.md
}
target kitnet_leakx_ss_lp {
    figure  "standby leakage at ss 100 C, mean over input states, lp variant (R+C) / the kit network, its kit cells extracted like ours"
    measure {kind leakage_vs_kitnet corner ss cells lp reference extracted}
    cmp le bound 0.5 unit x
    source  "specification S4.6 (the always-on family: lp cells at most 0.5x their kit network extracted like ours at ss 100 C)"
    report  reports/kitnet.md
}

# --- usable in a block -----------------------------------------------------
target pin_access {
    figure  "signal pins without an access point for the block router (OpenROAD pin_access on the cell alone, met1-met5)"
    measure {kind pin_access}
    cmp le bound 0 unit " pins"
    source  "specification S8.6 (every cell usable in a routed block: 0 signal pins without an access point)"
    report  "the make test log (views_pin_access); docs/guide.md"
}

# --- characterisation accuracy --------------------------------------------
target char_mean {
    figure  "characteriser on the kit's own cells (layout extracted as ours) vs the kit Liberty: delay mean |error|"
    measure {kind char_error netlist ext stat mean}
    cmp le bound 5 unit " %"
    source  "specification S9.1 (the characteriser on the kit's own cells: mean delay error at most 5 %)"
    report  reports/characterisation.md
}
target char_worst {
    figure  "characteriser on the kit's own cells (layout extracted as ours) vs the kit Liberty: delay worst |error|"
    measure {kind char_error netlist ext stat max}
    cmp le bound 20 unit " %"
    source  "specification S9.1 (the characteriser on the kit's own cells: worst delay error at most 20 %)"
    report  reports/characterisation.md
}

# --- synthesis time (make bench, one core) --------------------------------
# Judged as figures the same on every machine, never wall seconds alone
# (printed beside): a build's time over inv_1's, both measured in the same
# bench run on the same core (scripts/bench.sh builds inv_1 on each core
# first, the median of three builds: column ratio_inv1), or a count of the
# search's tries (column tries, the unit of --budget).  The ratio bounds
# are the specification's seconds over inv_1's 0.35 s in the bench the
# seconds were last judged by (one core, the release-2 library), taken
# down to a whole number: 15 s -> 42, 60 s -> 171, 300 s -> 857, the
# scaling series' 120 s -> 342.  The scaling series is built with --budget BENCH_BUDGET (tries, the
# library's default): a cell its search cannot finish in that count is not
# routed, a row.
target synth_maj3_1 {
    figure  "synthesis of ils_hd__maj3_1, one core, time over inv_1's (same run, same core)"
    measure {kind bench cell ils_hd__maj3_1 column ratio_inv1 seconds total_s}
    cmp le bound 42 unit "x inv_1"
    source  "specification S14.1 (maj3_1 at most 15 s on one core: 42x inv_1's 0.35 s)"
    report  reports/bench.md
}
target synth_cell {
    figure  "synthesis of each library cell, one core, time over inv_1's (same run, same core)"
    measure {kind bench cell every column ratio_inv1 seconds total_s}
    cmp le bound 171 unit "x inv_1"
    source  "specification S14.2 (every cell at most 60 s on one core: 171x inv_1's 0.35 s)"
    report  reports/bench.md
}
target synth_library {
    figure  "the whole make of the library on 2 cores, wall time over inv_1's one-core time (same run)"
    measure {kind bench cell make_library_2cores column ratio_inv1 seconds total_s}
    cmp le bound 857 unit "x inv_1"
    source  "specification S14.3 (the whole make of the library at most 5 minutes on 2 cores: 857x inv_1's 0.35 s)"
    report  reports/bench.md
}

target synth_scaling {
    figure  "each cell of the scaling series (tests/cases/scaling, 2 to 62 devices) placed and routed within the bench budget (BENCH_BUDGET tries), one core, time over inv_1's (same run, same core)"
    measure {kind bench cell every column ratio_inv1 file bench_scaling.tsv seconds total_s}
    cmp le bound 342 unit "x inv_1"
    source  "specification S14.4 (each scaling-series cell within the bench budget and 120 s on one core: 342x inv_1's 0.35 s)"
    report  reports/bench.md
}

# --- CI --------------------------------------------------------------------
target ci_time {
    figure  "wall time of .ci/run (clean make test) on 2 cores"
    measure {kind ci_time cores 2}
    cmp le bound 3600 unit " s"
    source  "specification S14.5 (CI within 60 minutes on 2 cores: 3600 s)"
    report  "the CI log (.ci/run); README"
}
# room to grow: CI within 35 minutes on 2 cores of an otherwise idle machine
target ci_time_goal {
    figure  "wall time of .ci/run (clean make test) on 2 cores, the goal that leaves room to grow"
    measure {kind ci_time cores 2}
    cmp le bound 2100 unit " s"
    source  "specification S14.5 (the goal: CI within 35 minutes on 2 cores of an otherwise idle machine: 2100 s)"
    report  "the CI log (.ci/run); README"
}

# A figure of the specification for a cell or design that does not exist
# yet is declared here once the cell or design (and the check measuring
# it) is built; until then it is a part not built (specification S15).
# New cells of cells/cells.tcl fall under the per-cell targets above at
# once.

# --- low-supply Liberty (specification S7.3) ---------------------------------
target liberty_lv_cells_tt {
    figure  "every cell in the tt_025C_0v60 Liberty (1 = left out: cannot drive even the smallest load within the corner's max_transition)"
    measure {kind lib_corner_cells corner tt_025C_0v60}
    cmp le bound 0
    source  "specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out)"
    report  reports/characterisation.md
}
target liberty_lv_cells_ss {
    figure  "every cell in the ss_n40C_0v60 Liberty (1 = left out: its output does not settle within 1 % of the rail)"
    measure {kind lib_corner_cells corner ss_n40C_0v60}
    cmp le bound 0
    source  "specification S7.3 (every cell in the low-supply Liberty files tt_025C_0v60 and ss_n40C_0v60: 0 left out)"
    report  reports/characterisation.md
}

# --- the current-summing threshold gate (release 3, specification S12.3) -----
# Its static current is the cost of the style (the paper, section 5: 28 nA
# at I0 = 10 nA); the library's standby goal for standard cells
# (specification S4.1: at most 0.5x the nearest kit cell) applied to it,
# against the kit's maj3_1 extracted, at the cell's own supply
# (scripts/sim/csth.tcl).
target csth_static_tt {
    figure  "static current of a cell with a bias pin at tt 25 C, VDD 0.625 V (I0 = 10 nA), mean over input states / kit maj3_1 extracted, same supply"
    measure {kind csth point tt_0v625}
    cmp le bound 0.5 unit x
    source  "specification S12.3 (a bias cell's static current at most 0.5x the kit maj3_1's standby leakage at 0.625 V, tt and ss 100 C)"
    report  reports/csth_ils_hd__csth3_1.md
}
target csth_static_ss {
    figure  "static current of a cell with a bias pin at ss 100 C, VDD 0.625 V, mean over input states / kit maj3_1 extracted, same supply"
    measure {kind csth point ss_100C_0v625}
    cmp le bound 0.5 unit x
    source  "specification S12.3 (a bias cell's static current at most 0.5x the kit maj3_1's standby leakage at 0.625 V, tt and ss 100 C)"
    report  reports/csth_ils_hd__csth3_1.md
}
# every cell in the nominal-supply Liberty files (specification S7.2: every
# new cell passes every gate the release-1 cells pass, among them a
# Liberty at tt, ss and ff at nominal supply)
target liberty_nominal_cells_tt {
    figure  "every cell in the tt_025C_1v80 Liberty (1 = left out: its output does not start at its rail)"
    measure {kind lib_corner_cells corner tt_025C_1v80}
    cmp le bound 0
    source  "specification S7.2 (every cell in the nominal-supply Liberty files at tt, ss and ff: 0 left out)"
    report  reports/characterisation.md
}
target liberty_nominal_cells_ss {
    figure  "every cell in the ss_100C_1v60 Liberty (1 = left out: its output does not start at its rail)"
    measure {kind lib_corner_cells corner ss_100C_1v60}
    cmp le bound 0
    source  "specification S7.2 (every cell in the nominal-supply Liberty files at tt, ss and ff: 0 left out)"
    report  reports/characterisation.md
}
target liberty_nominal_cells_ff {
    figure  "every cell in the ff_n40C_1v95 Liberty (1 = left out: its output does not start at its rail)"
    measure {kind lib_corner_cells corner ff_n40C_1v95}
    cmp le bound 0
    source  "specification S7.2 (every cell in the nominal-supply Liberty files at tt, ss and ff: 0 left out)"
    report  reports/characterisation.md
}

# --- the paper's 8-bit adders (specification S13) ----------------------------
# Transistor level, the routed block flow/ils_adders extracted (devices and
# C): scripts/adders/bench.tcl, tests/checks/55_adders.sh; the sweep
# (make adders-sweep) writes reports/adders_sweep.tsv, whose lowest passing
# supply make test confirms.  Measure kind `adders` (scripts/unmet.tcl):
# stat vmin (corner, adders), leak (corner, mv, adders, reference), faster
# (adder, than).
target adders_vmin_tt {
    figure  "lowest supply at tt 25 C at which the adder is correct (every vector within 10 % of the rails, settling time scaled with the supply, 25 mV steps)"
    measure {kind adders stat vmin corner tt adders {rca cla}}
    cmp le bound 175 unit " mV"
    source  "specification S13.2 (the paper's two 8-bit adders correct at tt at 175 mV or below)"
    report  reports/adders.md
}
target adders_leak_tt {
    figure  "adder standby leakage at tt 25 C 1.8 V, mean over the bench's input states, / the kit RCA's (eight kit fa_1, kit SPICE netlist)"
    measure {kind adders stat leak corner tt mv 1800 adders {rca cla} reference kit}
    cmp le bound 0.5 unit x
    source  "specification S13.3 (adder standby leakage at most 0.5x the kit RCA's at tt 1.8 V and ss 100 C 1.6 V)"
    report  reports/adders.md
}
target adders_leak_ss {
    figure  "adder standby leakage at ss 100 C 1.6 V, mean over the bench's input states, / the kit RCA's (kit SPICE netlist)"
    measure {kind adders stat leak corner ss mv 1600 adders {rca cla} reference kit}
    cmp le bound 0.5 unit x
    source  "specification S13.3 (adder standby leakage at most 0.5x the kit RCA's at tt 1.8 V and ss 100 C 1.6 V)"
    report  reports/adders.md
}
target adders_cla_faster {
    figure  "longest-carry S7 delay, lookahead / ripple-carry, worst over every supply measured (make test's and the sweep's)"
    measure {kind adders stat faster adder cla than rca}
    cmp le bound 1.0 unit x
    source  "specification S13.5 (the lookahead adder no slower than the ripple-carry adder at every supply: at most 1.0x)"
    report  reports/adders.md
}
# The lp adders (flow/ils_adders about.md, "The lp adders"): the same two
# adders, each cell its lp twin, the tie cells the standard ones.  Their
# leakage against the kit RCA extracted from the kit's layout like ours
# (kitx of scripts/adders/lib.tcl: eight sky130_fd_sc_hd__fa_1, each
# extracted by scripts/adders/extract.sh as our cells are, devices and C),
# the reference the lp cells' own goals take (a cell's kit twin extracted
# like ours); the existing adders_leak_* targets take the kit SPICE
# netlist's RCA instead.  Measured in make test's tt 1.8 V and ss 1.6 V
# ngspice sessions (tests/checks/55_adders.sh), which run kitx beside them.
target adders_lp_leak_tt {
    figure  "lp adder standby leakage at tt 25 C 1.8 V, mean over the bench's input states, / the kit RCA's extracted like ours (eight kit fa_1 from the kit's layout, devices and C)"
    measure {kind adders stat leak corner tt mv 1800 adders {rcalp clalp} reference kitx}
    cmp le bound 0.25 unit x
    source  "specification S13.4 (the lp adders at most 0.25x the kit RCA extracted like ours at tt)"
    report  reports/adders.md
}
target adders_lp_leak_ss {
    figure  "lp adder standby leakage at ss 100 C 1.6 V, mean over the bench's input states, / the kit RCA's extracted like ours"
    measure {kind adders stat leak corner ss mv 1600 adders {rcalp clalp} reference kitx}
    cmp le bound 0.5 unit x
    source  "specification S13.4 (the lp adders at most 0.5x the kit RCA extracted like ours at ss 100 C)"
    report  reports/adders.md
}
target adders_lp_vmin_tt {
    figure  "lowest supply at tt 25 C at which the lp adder is correct (every vector within 10 % of the rails, settling time scaled with the supply, 25 mV steps)"
    measure {kind adders stat vmin corner tt adders {rcalp clalp}}
    cmp le bound 175 unit " mV"
    source  "specification S13.2 (the lp adders correct at tt at 175 mV or below)"
    report  reports/adders.md
}
# With wiring R (the block extracted again with its wiring R,
# tests/checks/55_adders.sh): the longest carry at each adder's stated
# lowest supply (reports/adders_sweep.tsv), in its own window; a miss is a
# row (adder, corner, supply; its settle and window), the record missing
# or garbled a failure of the list (scripts/unmet.tcl rc_lowest).
target adders_rc_lowest {
    figure  "longest carry (11111111 + 00000001) with the block's wiring R at the adder's stated lowest supply at tt: passes (1) or not (0), every output within 10 % of its rail at the end of its window"
    measure {kind adders stat rc_lowest}
    cmp ge bound 1
    source  "specification S13.6 (each adder correct at its stated lowest supply with wiring R as without: passes)"
    report  reports/adders.md
}
target adders_sta_lv {
    figure  "OpenSTA with lib/ils_hd__tt_025C_0v60.lib on the routed adders against their transistor-level delay at tt 0.6 V (longest carry: S7 and COUT), |difference|"
    measure {kind adders stat sta_lv}
    cmp le bound 15 unit " %"
    source  "specification S13.7 (OpenSTA at 0.6 V on the routed adders within 15 % of the transistor-level delay)"
    report  reports/adders.md
}

# --- Schmitt triggers (release 3, specification S12.1) ----------------------
# A useful hysteresis: VT+ - VT- at least a tenth of the supply at every
# corner, post-extraction (a ripple of that size on a slow input gives one
# output edge).  The bench itself fails on a hysteresis that is not
# positive, on kit controls with more than 1 % of VDD, and on the noisy
# ramp (reports/hysteresis.md).
target schmitt_hysteresis {
    figure  "Schmitt cells: smallest VT+ - VT- over the corners (tt 25 C 1.8 V, ss 100 C 1.6 V, ff -40 C 1.95 V, tt 25 C 0.6 V), in VDD"
    measure {kind hysteresis corners {tt ss ff tt0v60}}
    cmp ge bound 0.10 unit VDD
    source  "specification S12.1 (Schmitt cells: hysteresis at least 0.10 VDD at every corner)"
    report  reports/hysteresis.md
}

# --- the block flows' corners (flow/spec.tcl) ---------------------------------
# Each block is signed off only with corner pairs that exist for every cell
# in it.  The kit ships no sky130_fd_sc_hd Liberty below 1.28 V, so a block
# at 0.6 V (ils_csth) pairs ours with none: its kit cells (taps and fill
# today, physical only) are not timed, no kit logic (a buffer, a tie) can be
# used in it, and ORFS's own repair steps time the kit's cells there with
# its tt 1.8 V Liberty.  The row goes when the kit's cells such a block
# needs have a Liberty at its corner.
target flow_kit_corner {
    figure  "corner triples of a block with no kit Liberty at its corner (flow/spec.tcl: kit none)"
    measure {kind flow_corners}
    cmp le bound 0
    source  "specification S10.4 (every block timed only with corner pairs that exist for every cell in it: 0 without)"
    report  reports/block_DESIGN.md
}

# --- parts of the specification not built yet --------------------------------
# One target a subsection of specification S15; each part a row ("not
# built") until it is built, when its own target and check replace it here.
target todo_every_state {
    figure  "Liberty that holds in every input state: parts not built"
    measure {kind not_built items {
        "second simulation of the reports' figures" "the adders' lowest passing supply as a transient figure (its static part has one), their delays below the nominal supply, energy and leakage have none (reports/libcheck.md)"
    }}
    cmp le bound 0
    source  "specification S15.2 (Liberty that holds in every input state: 0 parts not built)"
    report  reports/unmet.md
}
target todo_limits {
    figure  "A case just past every limit: parts not built"
    measure {kind not_built items {
        "just past every limit" "built: li1 spacing and width one grid step under the rule (each beside a control at the rule), the LEF pin one grid step, W and L one step past netgen's 1 %, views_interp at 10.3 % above and below (controls at 9.7 %), a logic level at 11 % of the rail (control at 9 %); a Liberty entry 0.2 % past the independent bench's limits above and below (controls 0.2 % inside); not built: an enclosure rule, hysteresis just under and over its bound, the array's tap reach"
        "one bad item among good ones" "built (tests/garble/run.sh): one Liberty corner of five differing from its regeneration, one corner's function wrong, one corner unreadable by OpenSTA; one block of several with a planted DRC failure (fault 21), LVS failure (fault 23) and STA failures (a kit buffer in ils_csth's netlist, a net's parasitics out of ils_tally's SPEF: tests/checks/50_block.sh), ss failing while tt passes in the library bench (fault 24); not built: ss failing while tt passes in the hysteresis bench"
    }}
    cmp le bound 0
    source  "specification S15.4 (a case just past every limit, port order, one bad item among good ones: 0 parts not built)"
    report  reports/unmet.md
}
target todo_density {
    figure  "Cells as dense as the kit's: parts not built"
    measure {kind not_built items {
        "width lower bound" "no proved lower bound of each cell's width in reports/cells.md"
        "within 1.1x of the lower bound" "not measured without the bound"
    }}
    cmp le bound 0
    source  "specification S15.6 (cells as dense as the kit's: 0 parts not built)"
    report  reports/cells.md
}
target todo_folders {
    figure  "The folders show the architecture: parts not built"
    measure {kind not_built items {
        "rooms by kind of work" "scripts/ and checks/ hold views, benches, sign-off and tools side by side"
    }}
    cmp le bound 0
    source  "specification S15.7 (the folders show the architecture, one cell signed off alone: 0 parts not built)"
    report  reports/unmet.md
}
# --- state-dependent timing ---------------------------------------------------
# The Liberty's group without `when` holds the worst sensitising side state
# at every point (as STA reads a group that names no state).  The
# characteriser runs every state at the smallest, middle and largest slew
# and load, one state in full, and scales it to the worst between those
# points (scripts/liberty/characterise.tcl); checks/views_states.tcl holds
# the result against every state run in full on four cells at tt: the
# largest shortfall under the reference, per cell and entry type.  5 %:
# the gap past which a state gets its own group (the spread the
# characteriser itself tells apart).
target liberty_states {
    figure  "Liberty group without `when` under the worst side state run in full (maj3_1, tw211_1, th2of4_1, maj5_1 at tt_025C_1v80), largest shortfall over the table, per cell and entry type"
    measure {kind lib_states}
    cmp le bound 5 unit " %"
    source  "specification S9.2 (the group without when at most 5 % under the worst side state run in full)"
    report  reports/characterisation.md
}
# --- the Liberty against an independent bench ------------------------------
# Every Liberty entry type of every cell at every corner of lib/, re-measured
# by a bench that shares no code with the characteriser (its own reader,
# decks and measurements), every side-input state of one arc per output:
# the `when`-less group must hold for the worst state (as STA reads it).
# Its limits are in scripts/libcheck/bench.tcl's header; never widened to
# close a row.
target liberty_vs_bench {
    figure  "Liberty entries outside the independent bench's limits (cell_rise/fall, transitions, internal power, leakage per state, pin capacitance, timing_sense, function, max_capacitance, max_transition; the worst side state governs), points per cell, corner and entry"
    measure {kind libcheck corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v60 ss_n40C_0v60 planted}}
    cmp le bound 0 unit " points"
    source  "specification S9.3 (0 Liberty points outside the independent bench's limits)"
    report  reports/libcheck.md
}
# The figures the reports state (the lowest supply, the Schmitt cells'
# hysteresis, the current-summing gate's static current, the adders'
# longest-carry delays and lowest supply with right static levels),
# simulated a second time by the same bench with its own decks and
# measurements (figures-sim, figures-judge); its limits are in its
# header.  Corner
# "reports": BUILD/libcheck/reports.tsv; "planted_figures": the planted
# copies of the reports it must reject (tests/libcheck/planted_figures.tcl).
target reports_vs_bench {
    figure  "figures of the reports outside the independent bench's limits (lowest supply, VT+, VT-, hysteresis, its least over the corners, static current per state and mean, the adders' longest-carry delays and lowest supply with right static levels), rows per cell and figure"
    measure {kind libcheck corners {reports planted_figures}}
    cmp le bound 0 unit " rows"
    source  "specification S9.4 (0 report figures outside the independent bench's limits)"
    report  reports/libcheck.md
}
