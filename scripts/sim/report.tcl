# Reports from the per-corner results of scripts/sim/sim.tcl.
#
#   tclsh scripts/sim/report.tcl sim BUILD DIR CELL...
#       -> DIR/sim.md (delays per corner next to the kit cell's, both
#          extracted; leakage means vs the kit cell extracted and from its
#          netlist; the kit's inv_1 both ways; the DC lowest supply) and
#          DIR/leakage.csv (cell,state,corner,leakage_A,vpb_share,kit_cell,
#          kit_leakage_A,kit_extracted_leakage_A)
#   tclsh scripts/sim/report.tcl datasheets BUILD DIR CELL...
#       -> DIR/CELL.md for every cell (function, pins, sites and area,
#          leakage per state next to the kit cell, ngspice delays, timing,
#          energy and pin capacitance from the Liberty of three corners next
#          to the kit cell's, the DC lowest supply, the long-L variant
#          trade, layout picture DIR/CELL.png if present)
# Reads BUILD/sim/{tt,ss,vmin}.result, BUILD/cells/CELL.dict, BUILD/netlist;
# datasheets also lib/ils_hd__CORNER.lib, the kit's Liberty of the same
# corners (only the kit cells needed are parsed) and reports/leakage.csv.
# Leakage = current out of the supplies (VPWR + VPB) of the extracted R+C
# cell; vpb_share = VPB's part of it; kit_extracted_leakage_A: the nearest
# kit cell's own layout extracted like ours (checks/extract_kit_rc.sh), the
# like-for-like reference; kit_leakage_A: the kit's SPICE netlist, which has
# no junction areas.
source [file join [file dirname [file normalize [info script]]] common.tcl]
lassign $argv mode build dir
set cells [lrange $argv 3 end]
if {$mode ni {sim datasheets} || ![llength $cells]} {
    puts stderr "usage: tclsh scripts/sim/report.tcl sim|datasheets BUILD DIR CELL..."; exit 2
}
ils_load_manifest
set corners {tt ss}
foreach c $corners {
    set f [file join $build sim $c.result]
    if {![file exists $f]} { puts stderr "no $f: run scripts/sim/sim.tcl first"; exit 1 }
    dict set R $c [ils_read $f]
    set nf [llength [dict get $R $c fails]]
    if {$nf} { puts "FAIL: corner $c has $nf simulation failures ($f): no report"; exit 1 }
    foreach cell $cells {
        if {[lsearch -exact [lmap {k v} [dict get $R $c static] {dict get $v cell}] $cell] < 0} {
            puts "FAIL: $cell was not simulated in corner $c ($f)"; exit 1
        }
    }
}
set f [file join $build sim vmin.result]
if {![file exists $f]} { puts stderr "no $f: run scripts/sim/vmin.tcl first"; exit 1 }
set VMIN [ils_read $f]
if {[llength [dict get $VMIN fails]]} { puts "FAIL: the lowest-supply bench has failures ($f): no report"; exit 1 }
foreach cell $cells {
    if {![dict exists $VMIN subject $cell]} { puts "FAIL: $cell has no lowest supply in $f"; exit 1 }
}
file mkdir $dir

# pA; a current below the last digit shows as 0.000, never -0.000
proc pa {a} { if {$a eq ""} { return - }; set s [format %.3f [expr {$a * 1e12}]]; if {$s eq "-0.000"} { return 0.000 }; return $s }
# a share in percent; a tiny negative current (the supply absorbing) shows as 0%
proc pct {x} { set s [format %.0f [expr {100.0 * $x}]]; expr {$s eq "-0" ? "0" : $s} }
proc ps {t} { expr {$t eq "" ? "-" : [format %.1f [expr {$t * 1e12}]]} }
# the VPB share of a leakage current, "-" when the current is below the
# bench's abstol (1 fA): a tie cell has no leaking path and no share
proc share {vpb tot} { if {abs($tot) < 1e-15} { return - }; return "[pct [expr {$vpb / $tot}]]%" }
# ours over the kit's, "-" when the kit cell leaks nothing in its netlist
# (conb_1 is two poly resistors)
# DC output levels of a tie cell: list of {corner kind vdd {out level ...}}
proc tie_levels {cell} {
    global R corners
    set rows {}
    foreach c $corners {
        dict for {id s} [dict get $R $c static] {
            if {[dict get $s cell] ne $cell || [dict get $s kind] ni {rc lv}} continue
            lappend rows [list $c [dict get $s kind] [dict get $s vdd] \
                [join [lmap o [dict get $s outs] y [dict get $s ys] {format "%s = %.4f V" $o [expr {abs($y) < 5e-5 ? 0.0 : $y}]}] ", "] \
                [dict get $s want]]
        }
    }
    return $rows
}
proc is_tie {cell} { expr {![llength [dict get [cell_function $cell] inputs]]} }

# leak $corner $cell $kind -> list of {state total vpb}, in state order
proc leak {corner cell kind} {
    global R
    set rows {}
    dict for {id s} [dict get $R $corner static] {
        if {[dict get $s cell] eq $cell && [dict get $s kind] eq $kind} {
            lappend rows [list [dict get $s state] [dict get $s total] [dict get $s vpb]]
        }
    }
    return $rows
}
proc mean {rows} {
    if {![llength $rows]} { return "" }
    set t 0.0
    foreach r $rows { set t [expr {$t + [lindex $r 1]}] }
    expr {$t / [llength $rows]}
}
# arcs of a cell in a corner: list of dicts
proc arcs {corner cell} {
    global R
    set out {}
    dict for {id a} [dict get $R $corner arc] {
        if {[dict get $a cell] eq $cell} { lappend out $a }
    }
    return $out
}
# the kit cell's arc (extracted, scripts/sim/sim.tcl kitarc) matching one of ours
proc kit_arc {corner a} {
    global R
    # a cell whose function no kit cell has: no kit arc, "-" figures
    if {[dict get $a kitsub] eq ""} { return [dict create d1 "" d2 ""] }
    dict for {id k} [dict get $R $corner kitarc] {
        if {[dict get $k cell] eq [dict get $a kitsub] && [dict get $k key] eq [dict get $a kitkey]} { return $k }
    }
    error "no kit arc [dict get $a kitkey] of [dict get $a kitsub] at $corner"
}
# ours over the kit's, "-" with no kit figure (a cell whose function no kit
# cell has) or a kit cell that leaks nothing in its netlist (conb_1 is two
# poly resistors)
proc ratio {a b} {
    if {$a eq "" || $b eq "" || $b <= 0} { return - }
    format %.2f [expr {$a / $b}]
}
# the nearest kit cell's name, "-" for a cell whose function none has
proc kit_name {cell} {
    lassign [ils_kit $cell [cell_function $cell]] kit kitsub
    expr {$kitsub eq "" ? "-" : $kit}
}
# rows {arc side ours_ps kit_ps ratio} (the kit arc: the same input edge)
proc arc_rows {corner cell} {
    set rows {}
    foreach a [arcs $corner $cell] {
        set p [dict get $a pin]; set o [dict get $a out]
        set side [ils_state_label [dict get $a side]]
        if {$side eq ""} { set side "-" }
        set e1 [expr {[dict get $a y1] ? "rise" : "fall"}]
        set e2 [expr {[dict get $a y1] ? "fall" : "rise"}]
        set k [kit_arc $corner $a]
        lappend rows [list "$p rise -> $o $e1" $side [ps [dict get $a d1]] [ps [dict get $k d1]] [ratio [dict get $a d1] [dict get $k d1]]]
        lappend rows [list "$p fall -> $o $e2" $side [ps [dict get $a d2]] [ps [dict get $k d2]] [ratio [dict get $a d2] [dict get $k d2]]]
    }
    return $rows
}
# mean delay over a cell's arcs, ours and its kit cell's (extracted)
proc mean_delays {corner cell} {
    set o {}; set k {}
    foreach a [arcs $corner $cell] {
        set ka [kit_arc $corner $a]
        foreach q {d1 d2} { lappend o [dict get $a $q]; lappend k [dict get $ka $q] }
    }
    if {![llength $o]} { return [list "" ""] }
    list [expr {[tcl::mathop::+ {*}$o] / [llength $o]}] [expr {"" in $k ? "" : [tcl::mathop::+ {*}$k] / [llength $k]}]
}
# an lp variant's sizes in words: the size option's per device type (or
# name), or the long-L option's one L
proc variant_sizes {fn} {
    if {[dict exists $fn size]} {
        return [join [lmap {sel sz} [dict get $fn size] {
            set t {}
            if {[dict exists $sz w]} { lappend t "W = [dict get $sz w]" }
            if {[dict exists $sz l]} { lappend t "L = [dict get $sz l]" }
            if {[dict exists $sz m]} { lappend t "m = [dict get $sz m]" }
            format "%s %s um" [expr {$sel in {pfet nfet all} ? "every [expr {$sel eq "all" ? "device" : $sel}] at" : "$sel at"}] [join $t {, }]}] "; "]
    }
    return "every device at L = [dict get $fn long_l] um"
}
# lp variants (declared with base) have their own goals (specification S3.9)
proc is_lp {cell} { dict exists [cell_function $cell] base }
# The leakage goal against the kit cell extracted like ours: the bound of
# the library's target leakx_CORNER_standard or leakx_CORNER_lp
# (cells/targets.tcl, read by scripts/unmet.tcl), never a figure of its own
source [file join $::ils_root scripts unmet.tcl]
set ::TARGETS [unmet::load_targets [file join $::ils_root cells targets.tcl]]
proc leak_goal_target {cell corner} { string cat leakx_ $corner _ [expr {[is_lp $cell] ? "lp" : "standard"}] }
proc leak_goal {cell corner} {
    set t [leak_goal_target $cell $corner]
    if {![dict exists $::TARGETS $t]} { error "no target $t in cells/targets.tcl (the leakage goal of $cell at $corner)" }
    dict get $::TARGETS $t bound
}
# An lp variant's standard twin (its base cell), and the twin's leakage per
# input state at CORNER (dict state -> A)
proc twin_of {cell} { dict get [cell_function $cell] base }
proc twin_leak {corner cell} {
    set out [dict create]
    foreach r [leak $corner [twin_of $cell] rc] { dict set out [lindex $r 0] [lindex $r 1] }
    if {![dict size $out]} { error "$cell: its twin [twin_of $cell] was not simulated at $corner" }
    return $out
}
# When to choose an lp variant, from this run's figures: its mean leakage
# and mean delay (ngspice, tt) over its twin's, and the swap family that
# keeps a resizer from trading it for the twin
proc lp_choice {o cell} {
    set tw [twin_of $cell]
    set lt [ratio [mean [leak tt $cell rc]] [mean [leak tt $tw rc]]]
    set ls [ratio [mean [leak ss $cell rc]] [mean [leak ss $tw rc]]]
    set dt [ratio [mean_delay_of tt $cell] [mean_delay_of tt $tw]]
    puts $o "\n**When to choose it.** This run: [format %s $lt]x its twin's mean leakage at tt and [format %s $ls]x at ss,"
    puts $o "[format %s $dt]x its mean delay at tt (ngspice, the arcs below). For the always-on domain, which"
    puts $o "sleeps almost all the time and where standby leakage decides; elsewhere its twin. Its"
    puts $o "footprint and user_function_class are its own family (ils_[regsub {_[0-9]+$} [regsub {^.*__} $tw {}] {}]lp), so a resizer swaps it"
    puts $o "only among lp drives, never for its twin."
}
proc mean_delay_of {corner cell} { lindex [mean_delays $corner $cell] 0 }
proc vmin_row {cell} {
    global VMIN
    set r [dict get $VMIN subject $cell]
    if {![dict exists $r kit]} { return [list [dict get $r vmin_mv] - "" [dict get $r fails_below] ""] }
    set k [dict get $VMIN subject [dict get $r kit]]
    list [dict get $r vmin_mv] [dict get $r kit] [dict get $k vmin_mv] [dict get $r fails_below] [dict get $k fails_below]
}
proc corner_line {c} {
    global R
    set r [dict get $R $c]
    format "%s: %g C, VDD %.2f V" $c [dict get $r temp] [dict get $r vdd]
}

if {$mode eq "sim"} {
    set csv [open [file join $dir leakage.csv] w]
    puts $csv "cell,state,corner,leakage_A,vpb_share,kit_cell,kit_leakage_A,kit_extracted_leakage_A"
    foreach cell $cells {
        set kit [dict get [cell_function $cell] kit]
        foreach c $corners {
            foreach r [leak $c $cell rc] k [leak $c $cell kit] x [leak $c $cell kitx] {
                lassign $r st tot vpb
                if {$k ne "" && ([lindex $x 0] ne $st || [lindex $k 0] ne $st)} { puts "FAIL: $cell $c: kit states out of step"; exit 1 }
                set sh ""
                if {abs($tot) >= 1e-15} { set sh [format %.3f [expr {$vpb / $tot}]] }
                # a cell whose function no kit cell has: "-" (its reference
                # is the kit network, reports/kitnet.tsv)
                set kcols [expr {$k eq "" ? "-,-,-" : [format "sky130_fd_sc_hd__%s,%.4e,%.4e" $kit [lindex $k 1] [lindex $x 1]]}]
                puts $csv [format "%s,%s,%s,%.4e,%s,%s" $cell [ils_state_label $st] $c $tot $sh $kcols]
            }
        }
    }
    close $csv

    set o [open [file join $dir sim.md] w]
    puts $o "# ilsynth simulation (ngspice, extracted R+C)\n"
    puts $o "Generated by \`make sim\` / \`make test\` (scripts/sim/sim.tcl, scripts/sim/report.tcl)."
    puts $o "Models: \`libs.tech/combined/sky130.lib.spice\` (tt, ss). Cells: Magic R+C extraction"
    puts $o "(checks/extract_rc.sh). One ngspice session per corner for the whole library.\n"
    puts $o "Checks: the DC output level of every input state, on every output, is within 10%"
    puts $o "of the rail the declared function (cells/cells.tcl) gives; every single-input change"
    puts $o "that should flip an output flips it (a multi-output cell has arcs to each output);"
    puts $o "no ngspice convergence message. Delay: input 50% to output 50%, input ramp 0-100% in"
    puts $o "100 ps, 10 fF load on every output, the other inputs held at the values given.\n"
    puts $o "The reference is the nearest kit cell's own layout"
    puts $o "(\`libs.ref/sky130_fd_sc_hd/mag\`) extracted exactly as ours are"
    puts $o "(checks/extract_kit_rc.sh runs checks/extract_rc.sh on it, into build/): the same"
    puts $o "arcs (through the pin map of scripts/sim/kitmap.tcl, the same input edge) in the same"
    puts $o "session, so delay and leakage compare extracted against extracted.\n"
    puts $o "## Delays\n"
    foreach c $corners {
        set r [dict get $R $c]
        puts $o "### [corner_line $c]\n"
        puts $o [format "ngspice run time %.1f s; %d failures.\n" [dict get $r seconds] [llength [dict get $r fails]]]
        puts $o "| cell | arc | other inputs | delay ps | kit extracted ps | ours/kit |\n|---|---|---|---|---|---|"
        foreach cell $cells {
            foreach row [arc_rows $c $cell] {
                lassign $row arc side d kd kr
                puts $o "| $cell | $arc | $side | $d | $kd | $kr |"
            }
        }
        puts $o ""
    }
    puts $o "### Mean delay over the arcs, ours and the kit cell's, both extracted\n"
    puts $o "| cell | kit cell | tt ours ps | tt kit ps | tt ours/kit | ss ours ps | ss kit ps | ss ours/kit |"
    puts $o "|---|---|---|---|---|---|---|---|"
    foreach cell $cells {
        set row "| $cell | [dict get [cell_function $cell] kit]"
        foreach c $corners {
            lassign [mean_delays $c $cell] mo mk
            append row " | [ps $mo] | [ps $mk] | [ratio $mo $mk]"
        }
        puts $o "$row |"
    }
    puts $o ""
    set ties [lmap c $cells {if {![is_tie $c]} continue; set c}]
    if {[llength $ties]} {
        puts $o "## Tie cells: DC test\n"
        puts $o "A tie cell has no input and one state. Its output level, extracted R+C cell with"
        puts $o "no load but the bench's gmin, at each corner's supply and again at a low supply of"
        puts $o "0.60 V at the corner's temperature; the check: within 10% of the rail.\n"
        puts $o "| cell | corner | VDD V | output | want |\n|---|---|---|---|---|"
        foreach cell $ties {
            foreach r [tie_levels $cell] {
                lassign $r c kind v lv want
                puts $o [format "| %s | %s | %.2f | %s | %s (within %.3f V of the rail) |" $cell $c $v $lv \
                    [join $want ", "] [expr {0.1 * $v}]]
            }
        }
        puts $o ""
    }
    puts $o "## Standby leakage, mean over input states\n"
    puts $o "Current out of the supplies (VPWR + VPB), each supply on its own source,"
    puts $o ".option gmin=1e-15, .temp set. \"ours (R+C)\": the extracted cell, with junction"
    puts $o "areas (ad/as/pd/ps); \"kit extracted\": the nearest sky130_fd_sc_hd cell's own"
    puts $o "layout extracted the same way, at the same input state (pins mapped by"
    puts $o "scripts/sim/kitmap.tcl): the like-for-like reference, and \"ours/kit x\" is ours"
    puts $o "(R+C) over it. Goals (cells/targets.tcl): standard cells at most 0.5x at"
    puts $o "tt and 1.0x at ss, lp variants at most 0.25x at tt and 1.0x at ss."
    puts $o "\"kit netlist\": the same kit cell from the kit's SPICE netlist, which has no"
    puts $o "junction areas, and \"ours (no junctions)\": ours without them, its like; at ss"
    puts $o "(100 C) junction leakage is a large part of an extracted cell's, so ours/kit"
    puts $o "netlist reads high there. Per state: reports/leakage.csv."
    puts $o "The tie cells have no path between the rails (every device sits with no"
    puts $o "drain-source voltage) and leak below the bench's 1 fA abstol; the kit's conb_1 is"
    puts $o "two poly resistors in its netlist and leaks nothing there: no ratio (\"-\")."
    puts $o "A cell whose function no kit cell has (the threshold cells) has no kit figure"
    puts $o "here: its reference is the smallest kit network, reports/kitnet.md.\n"
    puts $o "| cell | corner | ours (R+C) pA | VPB share | kit cell | kit extracted pA | ours/kit x | goal | ours (no junctions) pA | kit netlist pA | ours/kit netlist |"
    puts $o "|---|---|---|---|---|---|---|---|---|---|---|"
    set short {}; set noref {}
    foreach c $corners {
        foreach cell $cells {
            set rc [leak $c $cell rc]
            set m [mean $rc]; set mk [mean [leak $c $cell kit]]; set ms [mean [leak $c $cell noj]]
            set mx [mean [leak $c $cell kitx]]
            set vpb 0.0; foreach r $rc { set vpb [expr {$vpb + [lindex $r 2]}] }
            set rx [ratio $m $mx]
            set goal [leak_goal $cell $c]
            if {$rx eq "-"} {
                set met "no kit figure"; lappend noref "$cell $c"
            } else {
                set met [expr {$rx <= $goal ? "met" : "missed"}]
                if {$rx > $goal} { lappend short "$cell $c ($rx > $goal)" }
            }
            puts $o [format "| %s | %s | %s | %s | %s | %s | %s | <= %s %s | %s | %s | %s |" $cell $c [pa $m] \
                [share $vpb [expr {$m * [llength $rc]}]] [kit_name $cell] [pa $mx] $rx $goal $met \
                [pa $ms] [pa $mk] [ratio $m $mk]]
        }
    }
    puts $o "\nLeakage goal against the kit cell extracted: [expr {[llength $short] ? "missed by [join $short {, }]" : "met by every cell with a kit figure"}][expr {[llength $noref] ? "; no kit figure for [join $noref {, }]" : ""}]."
    puts $o "\n### The kit's inv_1, extracted and from its netlist\n"
    puts $o "The bench's soundness check (scripts/sim/kit_agree.tcl, in make test): the kit's"
    puts $o "inv_1 extracted from its layout and from its SPICE netlist must agree at tt within"
    puts $o "5 % (mean over states). At ss they differ by the junction leakage the netlist lacks.\n"
    puts $o "| corner | state | extracted pA | netlist pA | extracted/netlist |\n|---|---|---|---|---|"
    foreach c $corners {
        set x [leak $c sanity kitx]; set k [leak $c sanity kit]
        foreach a $x b $k {
            puts $o [format "| %s | %s | %s | %s | %.3f |" $c [ils_state_label [lindex $a 0]] [pa [lindex $a 1]] [pa [lindex $b 1]] [expr {[lindex $a 1] / [lindex $b 1]}]]
        }
        puts $o [format "| %s | **mean** | **%s** | **%s** | **%.3f** |" $c [pa [mean $x]] [pa [mean $k]] [expr {[mean $x] / [mean $k]}]]
    }
    puts $o "\n## DC lowest supply\n"
    puts $o "scripts/sim/vmin.tcl: tt, 25 C, every supply and every input at 1 on one node"
    puts $o "swept from 1.80 V down in 25 mV steps (one ngspice session, one DC sweep per"
    puts $o "input state, [format %.1f [dict get $VMIN seconds]] s). The lowest supply is the lowest"
    puts $o "step from which every higher one gives every input state's output within 10 % of"
    puts $o "the rail it should be at; ours and the nearest kit cell both extracted. Goal for"
    puts $o "the lp variants (specification S4.7): no higher than the kit cell's plus 25 mV.\n"
    puts $o "| cell | ours mV | kit cell | kit mV | ours - kit mV | first failing state 25 mV lower (ours) |"
    puts $o "|---|---|---|---|---|---|"
    foreach cell $cells {
        lassign [vmin_row $cell] vo kit vk why
        puts $o [format "| %s | %d | %s | %s | %s | %s |" $cell $vo [regsub {^sky130_fd_sc_hd__} $kit {}] [expr {$vk eq "" ? "-" : $vk}] \
            [expr {$vk eq "" ? "-" : [format %+d [expr {$vo - $vk}]]}] [expr {$why eq "" ? "-" : $why}]]
    }
    close $o
    puts "REPORT [llength $cells] cells -> [file join $dir sim.md], [file join $dir leakage.csv]"
    exit 0
}

# datasheets
source [file join $::ils_root scripts liberty parse.tcl]
# Liberty figures at one operating point, bilinear in the 7x7 tables (the
# point the Verilog model's specify delays use too)
set op_slew 0.05; set op_load 0.005
set lib_corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
set kitlibdir [file join [ils_pdk] sky130A libs.ref sky130_fd_sc_hd lib]
set kitcells [lsort -unique [lmap c $cells {lassign [ils_kit $c [cell_function $c]] - ks; if {$ks eq ""} continue; set ks}]]
# variants: cell -> the cells it trades with (its base, or its lp variants)
set others [dict create]
dict for {name f} $::declared {
    if {[dict exists $f base]} {
        dict lappend others $name [dict get $f base]
        dict lappend others [dict get $f base] $name
    }
}
set wanted [lsort -unique [concat $cells [dict keys $others]]]
set t0 [clock milliseconds]
foreach lc $lib_corners {
    set f [file join $::ils_root lib ils_hd__$lc.lib]
    set kf [file join $kitlibdir sky130_fd_sc_hd__$lc.lib]
    foreach x [list $f $kf] {
        if {![file exists $x]} { puts stderr "no $x: no datasheets"; exit 1 }
    }
    dict for {c b} [lib_read_cells $f $wanted] {
        dict set LIB $lc $c [lib_cell_figures $b $op_slew $op_load]
    }
    dict for {c b} [lib_read_cells $kf $kitcells] {
        dict set LIB $lc $c [lib_cell_figures $b $op_slew $op_load]
    }
}
set lib_ms [expr {[clock milliseconds] - $t0}]
# mean leakage per cell and corner from reports/leakage.csv
set leakcsv [file join $::ils_root reports leakage.csv]
if {![file exists $leakcsv]} { puts stderr "no $leakcsv: run make sim first"; exit 1 }
set lsum [dict create]; set lcnt [dict create]
foreach line [lrange [split [ils_read $leakcsv] \n] 1 end] {
    if {$line eq ""} continue
    lassign [split $line ,] c - corner l
    dict incr lcnt $c,$corner
    dict set lsum $c,$corner [expr {([dict exists $lsum $c,$corner] ? [dict get $lsum $c,$corner] : 0) + $l}]
}
# A Schmitt cell's hysteresis section: BUILD/sim/hyst_CORNER.result
# (scripts/sim/hysteresis.tcl), every corner, ours beside the kit controls
proc schmitt_section {cell} {
    global build
    set L [list "## Hysteresis (Schmitt trigger)" ""]
    set res {}
    foreach c {tt ss ff tt0v60} {
        set f [file join $build sim hyst_$c.result]
        if {![file exists $f]} { puts stderr "no $f (make hysteresis): no datasheet for $cell"; exit 1 }
        dict set res $c [ils_read $f]
    }
    set r [dict get $res tt]
    set kit sky130_fd_sc_hd__[dict get [cell_function $cell] kit]
    set io [lindex [dict keys [dict filter [dict get $r subject] script {n e} {expr {[dict get $e kind] eq "kit-io"}}]] 0]
    lappend L "VT+ and VT-: the input where the output crosses VDD/2 on a slow DC sweep up, then down (2 mV steps, extracted R+C, 10 fF; \`reports/hysteresis.md\`), next to the nearest kit cell extracted like ours (no hysteresis) and to the kit's one Schmitt input structure, \`$io\` (\`libs.ref/sky130_fd_io/spice/sky130_fd_io.spice\`, the XRES pad's hysteresis buffer, thick-oxide devices, simulated from the kit netlist at the same supply). The installed hd library has no Schmitt cell: its LEF, Liberty, SPICE and CDL contain [dict get $r hd_matches] matches for \"schmitt\" or \"hyst\". Bound (target \`schmitt_hysteresis\`): VT+ - VT- >= 0.10 VDD at every corner." ""
    lappend L "| corner | VDD V | VT+ V | VT- V | VT+ - VT- V | / VDD | kit [regsub {^sky130_fd_sc_hd__} $kit {}] VT+ - VT- V | $io VT+ / VT- V |" "|---|---|---|---|---|---|---|---|"
    foreach c {tt ss ff tt0v60} {
        set r [dict get $res $c]
        set e [dict get $r subject $cell]; set k [dict get $r subject $kit]; set i [dict get $r subject $io]
        set iot [expr {[dict get $i vtp] eq "" || [dict get $i vtm] eq "" ? "does not switch" : [format "%.3f / %.3f" [dict get $i vtp] [dict get $i vtm]]}]
        lappend L [format "| %s %d C | %.2f | %.3f | %.3f | %.3f | %.3f | %.3f | %s |" [dict get $r model] [dict get $r temp] [dict get $r vdd] \
            [dict get $e vtp] [dict get $e vtm] [dict get $e hyst] [expr {[dict get $e hyst] / [dict get $r vdd]}] [dict get $k hyst] $iot]
    }
    lappend L "" "Noisy input: a ramp 0 -> VDD over 4 us with a 20 MHz sine ripple (at 0.60 V 10^4 times slower, 40 ms and 2 kHz, as the cells run below threshold there) of 1.25 x the kit inv_1's transition band (VIH - VIL) peak-to-peak; output edges (crossings of VDD/2):" ""
    lappend L "| corner | ripple p-p V | ours | kit [regsub {^sky130_fd_sc_hd__} $kit {}] | $io |" "|---|---|---|---|---|"
    foreach c {tt ss ff tt0v60} {
        set r [dict get $res $c]
        lappend L [format "| %s %d C %.2f V | %.3f | %d | %d | %d |" [dict get $r model] [dict get $r temp] [dict get $r vdd] [dict get $r ripple_pp] \
            [dict get $r subject $cell edges] [dict get $r subject $kit edges] [dict get $r subject $io edges]]
    }
    lappend L ""
    return [join $L \n]
}

proc lib_corner_line {lc} {
    regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $lc -> p n t v1 v2
    format "%s: %s%d C, VDD %s.%s V" $p [expr {$n eq "n" ? "-" : ""}] [scan $t %d] $v1 $v2
}
proc fig {x scale fmt} { if {$x eq ""} { return - }; format $fmt [expr {$x * $scale}] }
# the figures of the arc RELATED -> PIN (and WHEN) in a figures dict, or "";
# an arc given as several timing groups (the kit's non-unate SUM of ha_1:
# a positive_unate and a negative_unate group) gives the worse of each
# figure, as our Liberty writes a non-unate arc, and sense non_unate
proc lib_arc {figs related pin {when ""}} {
    set out ""
    foreach a [dict get $figs arcs] {
        if {[dict get $a related] ne $related || [dict get $a pin] ne $pin || [dict get $a when] ne $when} continue
        if {$out eq ""} { set out $a; continue }
        foreach k {cell_rise cell_fall rise_transition fall_transition rise_energy fall_energy} {
            set x [dict get $out $k]; set y [dict get $a $k]
            if {$x eq ""} { dict set out $k $y } elseif {$y ne ""} { dict set out $k [expr {max($x, $y)}] }
        }
        if {[dict get $out sense] ne [dict get $a sense]} { dict set out sense non_unate }
    }
    return $out
}
# mean of cell_rise and cell_fall over the arcs, ns
proc lib_mean_delay {figs} {
    set s 0.0; set n 0
    foreach a [dict get $figs arcs] {
        # the groups without `when` (our worst side state; a state's own
        # group is not a further arc)
        if {[dict get $a when] ne ""} continue
        foreach k {cell_rise cell_fall} {
            if {[dict get $a $k] ne ""} { set s [expr {$s + [dict get $a $k]}]; incr n }
        }
    }
    expr {$n ? $s / $n : ""}
}
proc ngspice_mean_delay {corner cell} {
    set ds {}
    foreach a [arcs $corner $cell] {
        foreach k {d1 d2} { if {[dict get $a $k] ne ""} { lappend ds [dict get $a $k] } }
    }
    expr {[llength $ds] ? [tcl::mathop::+ {*}$ds] / [llength $ds] : ""}
}

set lef [file join [ils_pdk] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
set leftext [ils_read $lef]
foreach cell $cells {
    set fn [cell_function $cell]
    set info [ils_read [file join $build cells $cell.dict]]
    set ports [ils_subckt_ports [file join $build netlist $cell.spice] $cell]
    set kit [dict get $fn kit]
    lassign [ils_kit $cell $fn] - kitsub map inv
    set o [open [file join $dir $cell.md] w]
    puts $o "# $cell\n"
    puts $o "Generated by \`make datasheets\` (scripts/sim/report.tcl) from the declared function,"
    if {$kitsub ne ""} {
        puts $o "the build and the simulation results. Nearest kit cell: sky130_fd_sc_hd__$kit.\n"
    } else {
        # no kit cell has the function: every kit column is "-"
        foreach p [concat [dict get $fn inputs] [function_outputs $fn] [ils_power_pins]] { dict set map $p - }
        puts $o "the build and the simulation results. No kit cell has this function: its nearest"
        puts $o "kit reference is the smallest network of kit cells with it, reports/kitnet.md (area,"
        puts $o "leakage per state, delay); kit columns below are \"-\".\n"
    }
    puts $o "## Function\n"
    set outs [function_outputs $fn]
    foreach out $outs {
        puts $o "\`$out = [string map {$ {}} [dict get $fn outputs $out]]\`"
    }
    puts $o "(declared in cells/cells.tcl)\n"
    puts $o "| [join [concat [dict get $fn inputs] $outs] { | }] |"
    puts $o "|[string repeat ---| [expr {[llength [dict get $fn inputs]] + [llength $outs]}]]"
    foreach s [ils_states $fn] {
        puts $o "| [join [concat [dict values $s] [lmap out $outs {eval_function [function_output $fn $out] $s}]] { | }] |"
    }
    puts $o "\n## Pins (schematic order)\n"
    puts $o "| pin | direction | kit pin |\n|---|---|---|"
    foreach p $ports {
        set dirn [expr {$p in $outs ? "output" : ($p in [ils_power_pins] ? "power (inout)" : "input")}]
        puts $o "| $p | $dirn | [dict get $map $p] |"
    }
    puts $o "\n## Size\n"
    set area [expr {[dict get $info width] * 2.72}]
    set ksz ""
    if {$kitsub ne "" && [regexp "MACRO $kitsub\\s.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $leftext -> kw kh]} {
        set ksz [format "; kit %s: %d sites, %.3f um2" $kit [expr {round($kw / 0.46)}] [expr {$kw * $kh}]]
    }
    puts $o [format "%d sites (0.46 um), width %.2f um, height 2.72 um, area %.3f um2, %d devices%s.\n" \
        [dict get $info sites] [dict get $info width] $area [dict get $info devices] $ksz]
    if {[is_tie $cell]} {
        puts $o "## DC test\n"
        puts $o "The output level (no load, extracted R+C) at each corner's supply and at 0.60 V at"
        puts $o "the corner's temperature (reports/sim.md); the check: within 10% of the rail.\n"
        puts $o "| corner | VDD V | output | want |\n|---|---|---|---|"
        foreach r [tie_levels $cell] {
            lassign $r c kind v lv want
            puts $o "| $c | [format %.2f $v] | $lv | [join $want {, }] |"
        }
        puts $o ""
    }
    if {[dict exists [cell_function $cell] schmitt]} { puts $o [schmitt_section $cell] }
    if {[file exists [file join $dir $cell.png]]} {
        puts $o "!\[$cell layout\]($cell.png)\n"
        puts $o "Layout rendered by KLayout (scripts/sim/render.py) with the kit's layer properties.\n"
    }
    puts $o "## Standby leakage per input state\n"
    puts $o "Current out of the supplies (VPWR + VPB) of the extracted R+C cell, gmin 1e-15,"
    puts $o "next to the kit cell at the same input state (pins as above): **kit extracted**, its"
    puts $o "own layout extracted exactly as ours (the like-for-like reference), and kit"
    puts $o "netlist, the kit's SPICE netlist, which has no junction areas (so it reads low at"
    puts $o "ss, 100 C, where junction leakage is a large part). Goal against the kit extracted"
    puts $o "([leak_goal_target $cell tt] and [leak_goal_target $cell ss] in cells/targets.tcl): at most [leak_goal $cell tt]x at tt and [leak_goal $cell ss]x at ss.[expr {[is_lp $cell] ? " Beside it the standard twin [twin_of $cell], the same function at the base sizes, at the same input state." : ""}]\n"
    if {[is_lp $cell]} {
        set tw [twin_of $cell]
        puts $o "| state | corner | ours pA | VPB share | twin $tw pA | ours/twin | kit extracted pA | ours/kit extracted | kit netlist pA | ours/kit netlist |"
        puts $o "|---|---|---|---|---|---|---|---|---|---|"
    } else {
        puts $o "| state | corner | ours pA | VPB share | kit extracted pA | ours/kit extracted | kit netlist pA | ours/kit netlist |"
        puts $o "|---|---|---|---|---|---|---|---|"
    }
    foreach c $corners {
        set twrows [expr {[is_lp $cell] ? [twin_leak $c $cell] : {}}]
        foreach r [leak $c $cell rc] k [leak $c $cell kit] x [leak $c $cell kitx] {
            lassign $r st tot vpb
            set tcols ""
            if {[is_lp $cell]} {
                set tv [expr {[dict exists $twrows $st] ? [dict get $twrows $st] : ""}]
                set tcols [format " %s | %s |" [pa $tv] [ratio $tot $tv]]
            }
            puts $o [format "| %s | %s | %s | %s |%s %s | %s | %s | %s |" [expr {$st eq "" ? "(none)" : [ils_state_label $st]}] $c [pa $tot] \
                [share $vpb $tot] $tcols [pa [lindex $x 1]] [ratio $tot [lindex $x 1]] [pa [lindex $k 1]] [ratio $tot [lindex $k 1]]]
        }
        set m [mean [leak $c $cell rc]]; set mx [mean [leak $c $cell kitx]]; set mk [mean [leak $c $cell kit]]
        set tcols ""
        if {[is_lp $cell]} {
            set mt [mean [leak $c [twin_of $cell] rc]]
            set tcols [format " **%s** | **%s** |" [pa $mt] [ratio $m $mt]]
        }
        puts $o [format "| **mean** | %s | **%s** | |%s **%s** | **%s** | **%s** | **%s** |" $c [pa $m] $tcols [pa $mx] [ratio $m $mx] [pa $mk] [ratio $m $mk]]
    }
    if {[is_lp $cell]} { lp_choice $o $cell }
    puts $o "\n## DC lowest supply\n"
    lassign [vmin_row $cell] vo kit vk why kwhy
    puts $o "tt, 25 C, every supply and input at 1 on one node, 25 mV steps, every input state's"
    puts $o "output within 10 % of its rail (scripts/sim/vmin.tcl; ours and the kit cell both"
    puts $o "extracted).\n"
    puts $o "| | lowest supply mV | 25 mV lower, the first state that fails |\n|---|---|---|"
    puts $o "| ours | $vo | [expr {$why eq "" ? "-" : $why}] |"
    if {$vk ne ""} {
        puts $o "| $kit (extracted) | $vk | [expr {$kwhy eq "" ? "-" : $kwhy}] |"
        puts $o [format "\nOurs minus the kit cell's: %+d mV%s." [expr {$vo - $vk}] \
            [expr {[is_lp $cell] ? " (goal for an lp variant: at most +25 mV)" : ""}]]
    }
    puts $o "\n## Delays (ngspice)\n"
    puts $o "ngspice, extracted R+C, 10 fF load, 100 ps input ramp, 50%-50%, the other inputs"
    puts $o "held at the values given (reports/sim.md)[expr {$kitsub eq "" ? "." : "; kit: $kitsub extracted from its own"}]"
    if {$kitsub ne ""} { puts $o "layout like ours, the same arc through the pin map, same input edge." }
    puts $o ""
    puts $o "| arc | other inputs | [join [lmap c $corners {string cat "[corner_line $c]: ours ps | kit extracted ps | ours/kit"}] { | }] |"
    puts $o "|---|---|[string repeat ---| [expr {3 * [llength $corners]}]]"
    set tt [arc_rows tt $cell]; set ss [arc_rows ss $cell]
    foreach a $tt b $ss {
        puts $o "| [lindex $a 0] | [lindex $a 1] | [join [lrange $a 2 4] { | }] | [join [lrange $b 2 4] { | }] |"
    }

    if {[is_tie $cell]} {
        puts $o "(none: a tie cell has no input, hence no arc)"
        close $o
        continue
    }
    puts $o "\n## Timing and energy from the Liberty\n"
    puts $o "Each entry is **ours / kit**: ours from the committed lib/ils_hd__CORNER.lib, the kit's"
    puts $o "($kitsub) from its own Liberty,"
    puts $o "\`\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__CORNER.lib\`, the kit arc"
    puts $o "through the pin map above[expr {$inv ? " (the kit cell computes the complement of ours, so its arcs\nhave the opposite sense: cell_rise is the output rising in both)" : ""}]."
    puts $o "Read at one operating point, [format %.2f $op_slew] ns input transition and [format %g [expr {$op_load * 1e3}]] fF load, by"
    puts $o "bilinear interpolation in the 7x7 tables (neither is a grid point). Delay 50%-50%,"
    puts $o "transition 20%-80% (both libraries). Energy: the output pin's internal_power for"
    puts $o "that input (rise_power when the output rises, fall_power when it falls), in fJ per"
    puts $o "transition; it leaves out the load's own C*V^2 and can be negative where the table's"
    puts $o "charge bookkeeping gives some back. Each row of ours is the Liberty's group without"
    puts $o "`when`, the worst sensitising side state; the groups of the faster states are in the Liberty.\n"
    foreach lc $lib_corners {
        set ours [dict get $LIB $lc $cell]; set theirs [expr {$kitsub eq "" ? {caps {} arcs {}} : [dict get $LIB $lc $kitsub]}]
        puts $o "### [lib_corner_line $lc]\n"
        puts $o "| arc | kit arc | sense | cell_rise ps | cell_fall ps | rise_transition ps | fall_transition ps | rise energy fJ | fall energy fJ |"
        puts $o "|---|---|---|---|---|---|---|---|---|"
        foreach a [dict get $ours arcs] {
            set w [dict get $a when]
            # our groups with `when` (a side state more than a few percent
            # faster than the worst) are in the Liberty, not here
            if {$w ne ""} continue
            set kr [dict get $map [dict get $a related]]; set kp [dict get $map [dict get $a pin]]
            set k [lib_arc $theirs $kr $kp $w]
            set arc "[dict get $a related] -> [dict get $a pin][expr {$w eq "" ? "" : " when $w"}]"
            set sense [string map {_unate ""} [dict get $a sense]]
            if {$k ne ""} {
                set ks [string map {_unate ""} [dict get $k sense]]
                if {$ks ne $sense} { append sense " / $ks" }
            }
            set row "| $arc | [expr {$k eq "" ? "none" : "$kr -> $kp"}] | $sense"
            foreach {key scale fmt} {cell_rise 1e3 %.1f cell_fall 1e3 %.1f rise_transition 1e3 %.1f \
                    fall_transition 1e3 %.1f rise_energy 1e3 %.2f fall_energy 1e3 %.2f} {
                set kv [expr {$k eq "" ? "" : [dict get $k $key]}]
                append row " | [fig [dict get $a $key] $scale $fmt] / [fig $kv $scale $fmt]"
            }
            puts $o "$row |"
        }
        puts $o ""
    }
    puts $o "### Input pin capacitance, fF (ours / kit)\n"
    puts $o "| pin | kit pin | [join [lmap lc $lib_corners {lindex [split $lc _] 0}] { | }] |"
    puts $o "|---|---|[string repeat ---| [llength $lib_corners]]"
    foreach p [dict get $fn inputs] {
        set row "| $p | [dict get $map $p]"
        foreach lc $lib_corners {
            set oc [dict get $LIB $lc $cell caps]; set kc [expr {$kitsub eq "" ? {} : [dict get $LIB $lc $kitsub caps]}]
            set a [expr {[dict exists $oc $p] ? [dict get $oc $p] : ""}]
            set b [expr {[dict exists $kc [dict get $map $p]] ? [dict get $kc [dict get $map $p]] : ""}]
            append row " | [fig $a 1e3 %.2f] / [fig $b 1e3 %.2f]"
        }
        puts $o "$row |"
    }

    if {[dict exists $others $cell]} {
        puts $o "\n## Variant\n"
        if {[dict exists $fn base]} {
            puts $o "This is the lp variant of [dict get $fn base]: the same schematic and function"
            puts $o "with [variant_sizes $fn]."
        } else {
            set vs [dict get $others $cell]
            puts $o "[join $vs {, }] [expr {[llength $vs] > 1 ? "are lp variants" : "is the lp variant"}] of this cell: the same schematic and"
            puts $o "function with [variant_sizes [cell_function [lindex $vs 0]]]."
        }
        puts $o "The table shows the trade: area and delay against standby leakage at tt and ss"
        puts $o "(the long channel need not leak less at every corner)."
        puts $o "Leakage: mean over input states (reports/leakage.csv); delay: mean of cell_rise and"
        puts $o "cell_fall over the arcs of the tt Liberty at the operating point above, and the"
        puts $o "mean of the ngspice 10 fF delays. reports/longl.md compares every pair.\n"
        puts $o "| cell | sites | area um2 | leak tt pA | leak ss pA | tt delay ps (Liberty) | tt delay ps (ngspice 10 fF) |"
        puts $o "|---|---|---|---|---|---|---|"
        foreach c [concat [list $cell] [dict get $others $cell]] {
            set df [file join $build cells $c.dict]
            if {![file exists $df]} { puts stderr "no $df: build $c first"; exit 1 }
            set d [ils_read $df]
            set row [format "| %s | %d | %.3f" [expr {$c eq $cell ? "**$c** (this)" : $c}] [dict get $d sites] [expr {[dict get $d width] * 2.72}]]
            foreach cr {tt ss} {
                if {![dict exists $lcnt $c,$cr]} { puts stderr "no leakage for $c at $cr in $leakcsv"; exit 1 }
                append row " | [pa [expr {[dict get $lsum $c,$cr] / [dict get $lcnt $c,$cr]}]]"
            }
            append row " | [fig [lib_mean_delay [dict get $LIB tt_025C_1v80 $c]] 1e3 %.1f]"
            append row " | [fig [ngspice_mean_delay tt $c] 1e12 %.1f] |"
            puts $o $row
        }
    }
    close $o
}
puts "DATASHEETS [llength $cells] cells -> $dir (Liberty read in $lib_ms ms)"
