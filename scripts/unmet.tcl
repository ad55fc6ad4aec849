#!/usr/bin/env tclsh
# The list of figures not yet met (specification S1.3): every target of
# cells/targets.tcl measured from the files `make test` writes; the ones not
# met are rows of reports/unmet.md (and BUILD/unmet/rows.tsv, which .ci/run
# prints).  Usage:
#
#   tclsh scripts/unmet.tcl write [options]
#       measures every target (but ci_time) and writes --out and --rows.
#       Options (defaults for the library in brackets):
#         --targets F   [cells/targets.tcl]     --manifest F [cells/cells.tcl]
#         --build DIR   [build]                 --reports DIR [reports]
#         --kit-lef F   [$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
#         --kit-lib F   [.../sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
#         --char F      [BUILD/views/kit/characterisation.tsv]
#         --bench F     [REPORTS/bench.tsv]
#         --kitnet F    [REPORTS/kitnet.tsv]  (scripts/kitnet.tcl)
#         --vmin F      [BUILD/sim/vmin.result]
#         --adders DIR  [BUILD/adders/sim]  (scripts/adders/bench.tcl results)
#         --adders-sweep F [REPORTS/adders_sweep.tsv]  (make adders-sweep)
#         --libcheck DIR [BUILD/libcheck]  (scripts/libcheck/bench.tcl results,
#                        one CORNER.tsv a corner)
#         --since EPOCH  figures written by make test's checks (leakage,
#                        characterisation, kit networks, lowest supply)
#                        older than this are not measured
#         --flow-spec F [flow/spec.tcl]  (the flows' corners, kind flow_corners)
#         --out F       [REPORTS/unmet.md]      --rows F [BUILD/unmet/rows.tsv]
#   tclsh scripts/unmet.tcl print --rows F [--targets F] [--ci-seconds S --cores N]
#       prints the list (plus the ci_time row when S misses the target) for
#       the CI log: "figures not yet met: N ..." then one line a row.
#   tclsh scripts/unmet.tcl release-check LOG RC
#       the release decision on a CI log and its exit code: exit 0 and
#       "release: ok" only when make test passed and the list is empty;
#       otherwise "release refused: ..." with the list, exit 1.
#
# Rows: target, cell or design, bound, measured, report, source.  A figure
# that cannot be measured (file or column absent, stale, "-") is a row
# whose measured value starts with "not measured": it is never met.

source [file join [file dirname [file normalize [info script]]] liberty parse.tcl]
namespace eval unmet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable keys {figure measure cmp bound bounds unit source report}
}

# the flows' specification, read by checks/flow_spec.tcl's loader
proc unmet::fspec_load {f} {
    variable root
    if {![namespace exists ::fspec]} { uplevel #0 [list source [file join $root checks flow_spec.tcl]] }
    return [::fspec::load_spec $f]
}
proc unmet::read_file {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# targets.tcl -> ordered dict NAME -> target dict (checked: a malformed
# target is an error naming it)
proc unmet::load_targets {file} {
    variable keys
    set i [interp create -safe]
    set ::unmet::loaded [dict create]
    interp alias $i target {} unmet::declare_target
    set rc [catch {$i eval [read_file $file]} msg]
    interp delete $i
    if {$rc} { error "$file: $msg" }
    if {![dict size $::unmet::loaded]} { error "$file: no target declared" }
    return $::unmet::loaded
}
proc unmet::declare_target {name body} {
    variable keys
    if {[catch {dict size $body}]} { error "target $name: body is not a list of keys and values" }
    if {[dict exists $::unmet::loaded $name]} { error "target $name declared twice" }
    foreach k [dict keys $body] { if {$k ni $keys} { error "target $name: unknown key $k" } }
    foreach k {figure measure cmp source report} {
        if {![dict exists $body $k]} { error "target $name: no $k" }
    }
    if {[dict get $body cmp] ni {le ge}} { error "target $name: cmp must be le or ge" }
    if {[dict exists $body bound] == [dict exists $body bounds]} { error "target $name: give bound or bounds" }
    foreach b [expr {[dict exists $body bound] ? [list [dict get $body bound]] : [dict values [dict get $body bounds]]}] {
        if {![string is double -strict $b]} { error "target $name: bound $b is not a number" }
    }
    set m [dict get $body measure]
    if {![dict exists $m kind]} { error "target $name: measure has no kind" }
    set need [dict create leakage {corner cells reference} width_vs_kit {cells} area_vs_kit {cells} \
        sites {} char_error {netlist stat} bench {cell column} ci_time {cores} unmeasured {subject why} not_built {items} \
        drive_vs_kit {drives stat} area_vs_kitnet {cells} leakage_vs_kitnet {corner cells} vmin {cells} \
        pin_access {} adders {stat} lib_corner_cells {corner} hysteresis {corners} csth {point} \
        flow_corners {} libcheck {corners} lib_states {} euler {} garble {}]
    set kind [dict get $m kind]
    if {![dict exists $need $kind]} { error "target $name: unknown measure kind $kind" }
    foreach k [dict get $need $kind] { if {![dict exists $m $k]} { error "target $name: measure $kind needs $k" } }
    if {$kind eq "sites" && ![dict exists $body bounds]} { error "target $name: sites needs bounds" }
    if {$kind eq "adders"} {
        set st [dict create vmin {corner adders} leak {corner mv adders reference} faster {adder than} sta_lv {} rc_lowest {}]
        if {![dict exists $st [dict get $m stat]]} { error "target $name: adders stat must be vmin, leak, faster, sta_lv or rc_lowest" }
        foreach k [dict get $st [dict get $m stat]] { if {![dict exists $m $k]} { error "target $name: adders [dict get $m stat] needs $k" } }
    }
    if {[dict exists $m cells] && [dict get $m cells] ni {standard lp}} { error "target $name: cells must be standard or lp" }
    if {$kind eq "leakage_vs_kitnet" && [dict exists $m reference] && [dict get $m reference] ni {netlist extracted}} {
        error "target $name: leakage_vs_kitnet reference must be netlist or extracted"
    }
    if {![dict exists $body unit]} { dict set body unit "" }
    dict set ::unmet::loaded $name $body
    return
}

# the manifest's cells -> dict NAME -> function dict (with kit, base ...)
proc unmet::load_manifest {file} {
    variable root
    set i [interp create]
    $i eval [list source [file join $root src function.tcl]]
    $i eval [list set ::declared [dict create]]
    $i eval [list source $file]
    set d [$i eval {set ::declared}]
    interp delete $i
    return $d
}
# The cells of reports/kitnet.tsv: no kit cell has their function, so the
# targets against the nearest kit cell (leakage, width_vs_kit, area_vs_kit)
# do not apply to them; the kitnet_* targets measure them against their kit
# network.  {} when the table is absent (then every cell is measured
# against its named kit cell, never fewer).
proc unmet::network_cells {ctx} {
    if {![dict exists $ctx kitnet] || ![file exists [dict get $ctx kitnet]]} { return {} }
    set out {}
    foreach line [lrange [split [string trim [read_file [dict get $ctx kitnet]]] \n] 1 end] {
        set c [lindex [split $line \t] 0]
        if {$c ni $out} { lappend out $c }
    }
    return $out
}
proc unmet::cells_of {manifest which} {
    set out {}
    dict for {c f} $manifest {
        set lp [dict exists $f base]
        if {($which eq "lp") == $lp} { lappend out $c }
    }
    return $out
}

# is file F written by this make test (mtime >= since)? -> "" or why not
# The rows of a table file F (a header line naming COLS among its columns,
# SEP between fields): a list of dicts COL -> value, {} when it holds no
# row; an error when a column is missing
proc unmet::table_rows {f sep cols} {
    set lines [split [string trim [read_file $f]] \n]
    set head [split [lindex $lines 0] $sep]
    foreach k $cols { if {$k ni $head} { error "$f: no column $k" } }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set r [split $line $sep]
        set d [dict create]
        foreach k $cols { dict set d $k [lindex $r [lsearch $head $k]] }
        lappend rows $d
    }
    return $rows
}

proc unmet::stale {f since} {
    if {![file exists $f]} { return "not measured ($f absent)" }
    if {$since ne "" && [file mtime $f] < $since} { return "not measured ($f not written by this make test)" }
    return ""
}

# reports/kitnet.tsv (scripts/kitnet.tcl) -> dict CELL -> {sites N cells
# "kit cells" leak {CORNER {A ...}}}: the kit network of each cell with no
# kit counterpart, its leakage per input state
proc unmet::kitnet_rows {f} {
    set lines [split [string trim [read_file $f]] \n]
    set head [split [lindex $lines 0] \t]
    foreach k {cell kit_cells sites corner state leakage_A} {
        if {$k ni $head} { error "$f: no column $k" }
    }
    set rows [dict create]
    # the network with its kit cells extracted like ours (a later column:
    # leakx_CORNER only where the table has it)
    set ix [lsearch $head extracted_leakage_A]
    foreach line [lrange $lines 1 end] {
        set r [split $line \t]
        foreach k {cell kit_cells sites corner leakage_A} { set $k [lindex $r [lsearch $head $k]] }
        foreach {k v} [list sites $sites leakage_A $leakage_A] {
            if {![string is double -strict $v]} { error "$f: $cell $k '$v' is not a number" }
        }
        dict set rows $cell sites $sites
        dict set rows $cell cells $kit_cells
        set l [expr {[dict exists $rows $cell leak_$corner] ? [dict get $rows $cell leak_$corner] : {}}]
        dict set rows $cell leak_$corner [lappend l $leakage_A]
        if {$ix >= 0} {
            set v [lindex $r $ix]
            if {![string is double -strict $v]} { error "$f: $cell extracted_leakage_A '$v' is not a number" }
            set l [expr {[dict exists $rows $cell leakx_$corner] ? [dict get $rows $cell leakx_$corner] : {}}]
            dict set rows $cell leakx_$corner [lappend l $v]
        }
    }
    return $rows
}
# our leakage per state from reports/leakage.csv -> dict CELL,CORNER -> {A ...}
proc unmet::our_leakage {csv} {
    set lines [split [string trim [read_file $csv]] \n]
    set head [split [lindex $lines 0] ,]
    foreach col {cell corner leakage_A} { if {$col ni $head} { error "$csv: no column $col" } }
    set ic [lsearch $head cell]; set io [lsearch $head corner]; set il [lsearch $head leakage_A]
    set out [dict create]
    foreach line [lrange $lines 1 end] {
        set f [split $line ,]
        set v [lindex $f $il]
        if {![string is double -strict $v]} { error "$csv: [lindex $f $ic] leakage_A '$v' is not a number" }
        dict lappend out [lindex $f $ic],[lindex $f $io] $v
    }
    return $out
}
proc unmet::mean {l} { expr {[tcl::mathop::+ {*}$l] / double([llength $l])} }

proc unmet::kit_size {leftext kit} {
    if {![regexp "MACRO sky130_fd_sc_hd__$kit\\s.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $leftext -> w h]} {
        error "kit cell $kit not in the kit LEF"
    }
    return [list $w $h]
}

# One measurement: {subject value text}; value "" = not measured (text says why)
proc unmet::measure {name t ctx} {
    set m [dict get $t measure]
    set since [dict get $ctx since]
    set manifest [dict get $ctx manifest]
    set out {}
    switch [dict get $m kind] {
        leakage {
            set csv [dict get $ctx leakage]
            set nets [network_cells $ctx]
            set cells [lmap c [cells_of $manifest [dict get $m cells]] {expr {$c in $nets ? [continue] : $c}}]
            # a cell with a bias pin (the current-summing gate) is not in
            # the library-wide bench: its static current is measured by its
            # own (kind csth)
            set cells [lmap c $cells {expr {[dict exists $manifest $c bias] ? [continue] : $c}}]
            set why [stale $csv $since]
            set ref [dict get $m reference]
            if {$why eq ""} {
                set lines [split [string trim [read_file $csv]] \n]
                set head [split [lindex $lines 0] ,]
                foreach col {cell corner leakage_A} {
                    if {$col ni $head} { error "$csv: no column $col" }
                }
                if {$ref ni $head} { set why "not measured ($csv has no column $ref)" }
            }
            if {$why ne ""} {
                return [list [list "every [dict get $m cells] cell" "" $why]]
            }
            set ic [lsearch $head cell]; set io [lsearch $head corner]
            set il [lsearch $head leakage_A]; set ir [lsearch $head $ref]
            set sum [dict create]
            foreach line [lrange $lines 1 end] {
                set f [split $line ,]
                if {[lindex $f $io] ne [dict get $m corner]} continue
                set c [lindex $f $ic]
                if {$c in $nets} continue
                foreach {k i} [list ours $il ref $ir] {
                    set v [lindex $f $i]
                    if {![string is double -strict $v]} { error "$csv: $c $k value '$v' is not a number" }
                    dict set sum $c $k [expr {[dict exists $sum $c $k] ? [dict get $sum $c $k] + $v : $v}]
                }
                dict set sum $c n [expr {[dict exists $sum $c n] ? [dict get $sum $c n] + 1 : 1}]
            }
            foreach c $cells {
                if {![dict exists $sum $c]} {
                    lappend out [list $c "" "not measured (no [dict get $m corner] rows in $csv)"]; continue
                }
                set o [expr {[dict get $sum $c ours] / [dict get $sum $c n]}]
                set k [expr {[dict get $sum $c ref] / [dict get $sum $c n]}]
                # a kit cell whose netlist leaks nothing (conb_1: two poly
                # resistors) gives no ratio: a row, never a pass
                if {$k <= 0} {
                    lappend out [list $c "" [format "not measured (the reference leaks %.3g pA in its netlist: no ratio; ours %.3g pA)" [expr {$k*1e12}] [expr {$o*1e12}]]]
                    continue
                }
                set r [expr {$o / $k}]
                lappend out [list $c $r [format "%.3fx (%.3f pA vs %.3f pA, %d states)" $r [expr {$o*1e12}] [expr {$k*1e12}] [dict get $sum $c n]]]
            }
        }
        width_vs_kit - area_vs_kit - sites {
            if {[dict get $m kind] eq "sites"} {
                set cells [dict keys [dict get $t bounds]]
            } else {
                set nets [network_cells $ctx]
                set cells [lmap c [cells_of $manifest [dict get $m cells]] {expr {$c in $nets ? [continue] : $c}}]
                set lef [dict get $ctx kit_lef]
                if {![file readable $lef]} { error "kit LEF $lef not readable" }
                set leftext [read_file $lef]
            }
            foreach c $cells {
                set df [file join [dict get $ctx build] cells $c.dict]
                # written by the build (make), before make test's checks
                # start: current whenever make is
                set why [stale $df ""]
                if {$why ne ""} { lappend out [list $c "" $why]; continue }
                set s [read_file $df]
                foreach k {sites width} {
                    if {![dict exists $s $k]} { error "$df: no $k" }
                }
                # widths in whole nm (the grid is 5 nm): 1.3800000000000001
                # um, as the build writes it, is 1380 nm, as the kit's 1.380
                set sites [dict get $s sites]; set w [expr {round([dict get $s width] * 1000)}]
                if {[dict get $m kind] eq "sites"} {
                    lappend out [list $c $sites "$sites sites"]; continue
                }
                lassign [kit_size $leftext [dict get $manifest $c kit]] kw kh
                set kw [expr {round($kw * 1000)}]; set kh [expr {round($kh * 1000)}]
                set ks [expr {round($kw / 460.0)}]
                if {[dict get $m kind] eq "width_vs_kit"} {
                    set r [expr {double($w) / $kw}]
                    lappend out [list $c $r [format "%.3fx (%d sites vs kit %s %d sites)" $r $sites [dict get $manifest $c kit] $ks]]
                } else {
                    # the cell height is the hd row, 2.72 um
                    set r [expr {$w * 2720.0 / ($kw * $kh)}]
                    lappend out [list $c $r [format "%.3fx (%.3f um2 vs kit %s %.3f um2)" $r [expr {$w*2.72e-3}] [dict get $manifest $c kit] [expr {$kw*$kh*1e-6}]]]
                }
            }
        }
        area_vs_kitnet - leakage_vs_kitnet {
            # the cells with no kit counterpart: those of reports/kitnet.tsv
            set f [dict get $ctx kitnet]
            set class [dict get $m cells]
            set why [stale $f $since]
            if {$why ne ""} { return [list [list "every $class cell without a kit counterpart" "" $why]] }
            set kn [kitnet_rows $f]
            set cells [lmap c [cells_of $manifest $class] {if {[dict exists $kn $c]} {set c} else continue}]
            if {[dict get $m kind] eq "leakage_vs_kitnet"} {
                set corner [dict get $m corner]
                set csv [dict get $ctx leakage]
                set why [stale $csv $since]
                if {$why ne ""} { return [list [list "every $class cell without a kit counterpart" "" $why]] }
                set ours [our_leakage $csv]
            }
            foreach c $cells {
                set ks [dict get $kn $c sites]
                set kcells [dict get $kn $c cells]
                if {[dict get $m kind] eq "area_vs_kitnet"} {
                    set df [file join [dict get $ctx build] cells $c.dict]
                    set why [stale $df ""]
                    if {$why ne ""} { lappend out [list $c "" $why]; continue }
                    set s [read_file $df]
                    foreach k {sites width} { if {![dict exists $s $k]} { error "$df: no $k" } }
                    # both are one hd row high: the area ratio is the width ratio
                    set w [expr {round([dict get $s width] * 1000)}]
                    set r [expr {$w / ($ks * 460.0)}]
                    lappend out [list $c $r [format "%.3fx (%d sites vs kit network %d sites: %s)" $r [dict get $s sites] $ks $kcells]]
                    continue
                }
                # reference netlist (the kit's SPICE netlist, the default) or
                # extracted (the kit cells extracted like ours)
                set key [expr {[dict exists $m reference] && [dict get $m reference] eq "extracted" ? "leakx" : "leak"}]
                set what [expr {$key eq "leakx" ? "extracted " : ""}]
                if {![dict exists $kn $c ${key}_$corner]} {
                    lappend out [list $c "" "not measured (no $what$corner figures for $c in $f)"]; continue
                }
                if {![dict exists $ours $c,$corner]} {
                    lappend out [list $c "" "not measured (no $corner rows for $c in $csv)"]; continue
                }
                set o [dict get $ours $c,$corner]; set k [dict get $kn $c ${key}_$corner]
                if {[llength $o] != [llength $k]} {
                    lappend out [list $c "" "not measured ([llength $o] $corner states in $csv, [llength $k] in $f)"]; continue
                }
                set km [mean $k]
                if {$km <= 0} { error "$f: $c network leakage $km is not positive" }
                set r [expr {[mean $o] / $km}]
                lappend out [list $c $r [format "%.3fx (%.3f pA vs kit network %s%.3f pA: %s, %d states)" $r [expr {[mean $o]*1e12}] $what [expr {$km*1e12}] $kcells [llength $o]]]
            }
        }
        char_error {
            set f [dict get $ctx char]
            set why [stale $f $since]
            set subj "kit cells through our characteriser ([dict get $m netlist])"
            if {$why ne ""} { return [list [list $subj "" $why]] }
            set lines [split [string trim [read_file $f]] \n]
            set head [split [lindex $lines 0] \t]
            set col [dict get {mean delay_mean_abs_pct max delay_max_abs_pct} [dict get $m stat]]
            foreach k [list netlist cells $col] { if {$k ni $head} { error "$f: no column $k" } }
            foreach line [lrange $lines 1 end] {
                set r [split $line \t]
                if {[lindex $r [lsearch $head netlist]] ne [dict get $m netlist]} continue
                set v [lindex $r [lsearch $head $col]]
                if {![string is double -strict $v]} { error "$f: $col '$v' is not a number" }
                set cells [lindex $r [lsearch $head cells]]
                return [list [list "kit $cells ([dict get $m netlist])" $v [format "%.1f %%" $v]]]
            }
            return [list [list $subj "" "not measured (no [dict get $m netlist] row in $f)"]]
        }
        bench {
            # file: another table of make bench beside bench.tsv (the
            # scaling series), whose every row is a subject
            set f [expr {[dict exists $m file] ? [file join [file dirname [dict get $ctx bench]] [dict get $m file]] : [dict get $ctx bench]}]
            set cell [dict get $m cell]
            set cells [expr {$cell eq "every" ? [dict keys $manifest] : [list $cell]}]
            if {[dict exists $m file] && $cell eq "every" && [file exists $f]} {
                set cells [lmap line [lrange [split [string trim [read_file $f]] \n] 1 end] {lindex [split $line \t] 0}]
            }
            if {![file exists $f]} {
                set subj [expr {$cell ne "every" ? $cell : ([dict exists $m file] ? "every cell of [dict get $m file]" : "every library cell")}]
                return [list [list $subj "" "not measured ($f absent: make bench)"]]
            }
            set lines [split [string trim [read_file $f]] \n]
            set head [split [lindex $lines 0] \t]
            foreach k [list cell [dict get $m column]] { if {$k ni $head} { error "$f: no column $k" } }
            # seconds COL: wall seconds printed beside a ratio or a count,
            # never judged
            set scol [expr {[dict exists $m seconds] ? [dict get $m seconds] : ""}]
            if {$scol ne "" && $scol ni $head} { error "$f: no column $scol" }
            set vals [dict create]; set secs [dict create]
            foreach line [lrange $lines 1 end] {
                set r [split $line \t]
                dict set vals [lindex $r [lsearch $head cell]] [lindex $r [lsearch $head [dict get $m column]]]
                if {$scol ne ""} { dict set secs [lindex $r [lsearch $head cell]] [lindex $r [lsearch $head $scol]] }
            }
            foreach c $cells {
                set v ""
                foreach n [list $c [regsub {^ils_hd__} $c {}]] { if {[dict exists $vals $n]} { set v [dict get $vals $n]; break } }
                if {$v eq ""} { lappend out [list $c "" "not measured (no row in $f)"]; continue }
                if {![string is double -strict $v]} { lappend out [list $c "" "not measured ($f gives '$v')"]; continue }
                # a column of seconds (*_s) as before; a count as it is; a
                # ratio to two decimals, in the target's unit
                if {[string match *_s [dict get $m column]]} {
                    set text [format "%.1f s" $v]
                } elseif {[string is integer -strict $v]} {
                    set text "$v[dict get $t unit]"
                } else {
                    set text "[format %.2f $v][dict get $t unit]"
                }
                if {$scol ne "" && [string is double -strict [dict get $secs $n]]} {
                    append text " ([format %.2f [dict get $secs $n]] s wall)"
                }
                lappend out [list $c $v $text]
            }
        }
        drive_vs_kit {
            # our tt Liberty, as this make test regenerated it, against the
            # kit cell's, at the middle of the kit cell's tables (ours use
            # the same indices): stat delay, the worst ours/kit of cell_rise
            # and cell_fall over the arcs; stat transition, the worst
            # |ours/kit - 1| of rise_ and fall_transition
            set lib [file join [dict get $ctx build] views ils_hd__tt_025C_1v80.lib]
            set why [stale $lib $since]
            set kitlib [dict get $ctx kit_lib]
            if {$why eq "" && ![file readable $kitlib]} { error "kit Liberty $kitlib not readable" }
            set keys [expr {[dict get $m stat] eq "delay" ? {cell_rise cell_fall} : {rise_transition fall_transition}}]
            if {$why eq ""} {
                set mapi [interp create]
                $mapi eval [list source [file join $::unmet::root scripts sim kitmap.tcl]]
                set pinmap [$mapi eval {set ::kit_pinmap}]
                interp delete $mapi
                set ltext [read_file $lib]
            }
            foreach c [dict get $m drives] {
                if {$why ne ""} { lappend out [list $c "" $why]; continue }
                if {![dict exists $manifest $c] || [string first "cell (\"$c\")" $ltext] < 0} {
                    lappend out [list $c "" "not measured ($c is not in the library)"]; continue
                }
                set kit sky130_fd_sc_hd__[dict get $manifest $c kit]
                set ours [lib_body [lindex [lib_parse_text [lib_cell_text $ltext $c]] 0]]
                set theirs [dict get [lib_read_cells $kitlib [list $kit]] $kit]
                set map [expr {[dict exists $pinmap $c pins] ? [dict get $pinmap $c pins] : {}}]
                set worst ""; set wtext ""
                foreach a [lib_cell_arcs $ours] {
                    # the group without `when` (the worst side state)
                    if {[dict get $a when] ne ""} continue
                    set kp [dict get $a pin]; set kr [dict get $a related]
                    if {[dict exists $map $kp]} { set kp [dict get $map $kp] }
                    if {[dict exists $map $kr]} { set kr [dict get $map $kr] }
                    # every timing group of the kit's arc: a non-unate arc
                    # (fa_2's SUM) is two groups, positive_unate and
                    # negative_unate, and ours is one table holding the
                    # worse of the two senses (scripts/liberty), so the
                    # kit's figure is the worse of its groups too, as
                    # scripts/liberty/validate.tcl compares them
                    set kas {}
                    foreach b [lib_cell_arcs $theirs] {
                        if {[dict get $b pin] eq $kp && [dict get $b related] eq $kr} { lappend kas $b }
                    }
                    if {![llength $kas]} { error "$kit has no arc $kr->$kp for $c" }
                    foreach k $keys {
                        set kt [dict get [lindex $kas 0] tables $k]
                        set x1 [lindex [dict get $kt index_1] [expr {[llength [dict get $kt index_1]] / 2}]]
                        set x2 [lindex [dict get $kt index_2] [expr {[llength [dict get $kt index_2]] / 2}]]
                        set vo [lib_lookup [dict get $a tables $k] $x1 $x2]
                        set vk [tcl::mathfunc::max {*}[lmap ka $kas {lib_lookup [dict get $ka tables $k] $x1 $x2}]]
                        set r [expr {$vo / $vk}]
                        set v [expr {[dict get $m stat] eq "delay" ? $r : abs($r - 1)}]
                        if {$worst eq "" || $v > $worst} {
                            set worst $v
                            set wtext [format "%s %s->%s %s %.4f vs kit %s %.4f ns (%.3f ns, %.4f pF)" \
                                [expr {[dict get $m stat] eq "delay" ? [format %.3fx $r] : [format "%+.1f %%" [expr {100 * ($r - 1)}]]}] \
                                [dict get $a related] [dict get $a pin] $k $vo [dict get $manifest $c kit] $vk $x1 $x2]
                        }
                    }
                }
                if {$worst eq ""} { lappend out [list $c "" "not measured ($c has no timing arc)"]; continue }
                lappend out [list $c [expr {[dict get $m stat] eq "delay" ? $worst : 100 * $worst}] $wtext]
            }
        }
        vmin {
            # BUILD/sim/vmin.result (scripts/sim/vmin.tcl): a Tcl dict,
            # subject NAME {kind ours|kit vmin_mv MV kit KITCELL ...}
            set f [dict get $ctx vmin]
            set cells [cells_of $manifest [dict get $m cells]]
            set why [stale $f $since]
            if {$why eq ""} {
                set r [read_file $f]
                if {[catch {dict size $r}] || ![dict exists $r subject] || ![dict exists $r fails]} {
                    error "$f: not a lowest-supply result (no subject or fails)"
                }
                if {[llength [dict get $r fails]]} { set why "not measured ($f holds [llength [dict get $r fails]] failures)" }
            }
            if {$why ne ""} { return [list [list "every [dict get $m cells] cell" "" $why]] }
            # a cell no kit cell matches is judged against its kit network,
            # on the same bench in scripts/kitnet.tcl's run (BUILD/kitnet/
            # vmin/vmin.result, the same format: ours and the network)
            set fk [expr {[dict exists $ctx vmin_kitnet] ? [dict get $ctx vmin_kitnet] : ""}]
            set rk ""; set whyk "no result file"
            if {$fk ne ""} {
                set whyk [regsub {^not measured \((.*)\)$} [stale $fk $since] {\1}]
                if {$whyk eq ""} {
                    set rk [read_file $fk]
                    if {[catch {dict size $rk}] || ![dict exists $rk subject] || ![dict exists $rk fails]} {
                        error "$fk: not a lowest-supply result (no subject or fails)"
                    }
                    if {[llength [dict get $rk fails]]} { set whyk "$fk holds [llength [dict get $rk fails]] failures"; set rk "" }
                }
            }
            foreach c $cells {
                if {[dict exists $r subject $c vmin_mv] && ![dict exists $r subject $c kit]} {
                    if {$rk ne "" && ![dict exists $rk subject $c kit]} { set whyk "$c not in $fk" }
                    if {$rk eq "" || ![dict exists $rk subject $c kit]} {
                        lappend out [list $c "" "not measured (no kit cell has its function; its kit network's lowest supply: $whyk)"]; continue
                    }
                    set k [dict get $rk subject $c kit]
                    if {![dict exists $rk subject $k vmin_mv] || ![dict exists $rk subject $c vmin_mv]} {
                        lappend out [list $c "" "not measured (no lowest supply of $c or of its kit network $k in $fk)"]; continue
                    }
                    set vo [dict get $rk subject $c vmin_mv]; set vk [dict get $rk subject $k vmin_mv]
                    foreach v [list $vo $vk] { if {![string is integer -strict $v]} { error "$fk: lowest supply '$v' is not a whole number of mV" } }
                    set dv [expr {$vo - $vk}]
                    lappend out [list $c $dv [format "%+d mV (%d mV vs kit network %s %d mV)" $dv $vo $k $vk]]
                    continue
                }
                if {![dict exists $r subject $c vmin_mv]} {
                    lappend out [list $c "" "not measured (no lowest supply of $c in $f)"]; continue
                }
                set k [dict get $r subject $c kit]
                if {![dict exists $r subject $k vmin_mv]} {
                    lappend out [list $c "" "not measured (no lowest supply of its kit cell $k in $f)"]; continue
                }
                set vo [dict get $r subject $c vmin_mv]; set vk [dict get $r subject $k vmin_mv]
                foreach v [list $vo $vk] { if {![string is integer -strict $v]} { error "$f: lowest supply '$v' is not a whole number of mV" } }
                set dv [expr {$vo - $vk}]
                lappend out [list $c $dv [format "%+d mV (%d mV vs kit %s %d mV)" $dv $vo [regsub {^sky130_fd_sc_hd__} $k {}] $vk]]
            }
        }
        hysteresis {
            # BUILD/sim/hyst_CORNER.result (scripts/sim/hysteresis.tcl): a
            # Tcl dict, vdd V, subject NAME {vtp vtm hyst ...}; each cell
            # declared `schmitt 1`: its smallest (VT+ - VT-) / VDD over CORNERS
            set cells [dict keys [dict filter $manifest script {c f} {dict exists $f schmitt}]]
            set res {}
            foreach corner [dict get $m corners] {
                set f [file join [dict get $ctx build] sim hyst_$corner.result]
                set why [stale $f $since]
                if {$why ne ""} { return [list [list "every Schmitt cell" "" $why]] }
                set r [read_file $f]
                if {[catch {dict size $r}] || ![dict exists $r vdd] || ![dict exists $r fails]} { error "$f: not a hysteresis result (no vdd or fails)" }
                if {[llength [dict get $r fails]]} { return [list [list "every Schmitt cell" "" "not measured ($f holds [llength [dict get $r fails]] failures)"]] }
                dict set res $corner $r
            }
            foreach c $cells {
                set worst ""
                foreach corner [dict get $m corners] {
                    set r [dict get $res $corner]
                    if {![dict exists $r subject $c hyst] || [dict get $r subject $c hyst] eq ""} { set worst [list "" $corner]; break }
                    set fr [expr {[dict get $r subject $c hyst] / [dict get $r vdd]}]
                    if {$worst eq "" || $fr < [lindex $worst 0]} { set worst [list $fr $corner [dict get $r subject $c hyst] [dict get $r vdd]] }
                }
                lassign $worst fr corner h v
                if {$fr eq ""} { lappend out [list $c "" "not measured (no hysteresis of $c at $corner)"]; continue }
                lappend out [list $c [format %.3f $fr] [format "%.3f VDD (%.3f V at %s, %.2f V)" $fr $h $corner $v]]
            }
        }
        unmeasured {
            return [list [list [dict get $m subject] "" "not measured ([dict get $m why])"]]
        }
        not_built {
            # a part of the specification not built yet: one row a part,
            # never met until the part is built and its target replaces
            # this one
            set items [dict get $m items]
            if {![llength $items] || [llength $items] % 2} { return [list [list "every part" "" "not measured (items must be pairs PART WHY)"]] }
            foreach {what why} $items { lappend out [list $what "" "not built ($why)"] }
        }
        flow_corners {
            # the flows' specification (flow/spec.tcl, checked against the
            # flows by checks/flow_spec.tcl): per design, how many of its
            # corner triples have no kit Liberty (kit none)
            set f [dict get $ctx flow_spec]
            if {[catch {fspec_load $f} spec]} { return [list [list "every design" "" "not measured ($spec)"]] }
            dict for {d s} [dict get $spec design] {
                set none [lmap t [dict get $s corners] {expr {[dict get $t kit] eq "none" ? [dict get $t ils] : [continue]}}]
                set n [llength [dict get $s corners]]
                if {![llength $none]} {
                    lappend out [list $d 0 "every corner paired with a kit Liberty ($n of $n)"]
                } else {
                    lappend out [list $d [llength $none] "[llength $none] of $n corners with no kit Liberty ([join $none {, }]): its kit cells cannot be timed there; signed off through its ils_hd cells alone"]
                }
            }
        }
        adders {
            return [adders_measure $m $ctx]
        }
        pin_access {
            # BUILD/views/pin_access.tsv (checks/views_pin_access.sh): per
            # cell the signal pins OpenROAD's pin_access found no access for
            set f [file join [dict get $ctx build] views pin_access.tsv]
            set why [stale $f $since]
            set vals [dict create]
            if {$why eq ""} {
                set lines [split [string trim [read_file $f]] \n]
                set head [split [lindex $lines 0] \t]
                foreach k {cell pins_without_access detail} { if {$k ni $head} { error "$f: no column $k" } }
                foreach line [lrange $lines 1 end] {
                    set r [split $line \t]
                    dict set vals [lindex $r 0] [lrange $r 1 2]
                }
            }
            foreach c [dict keys $manifest] {
                if {$why ne ""} { lappend out [list $c "" $why]; continue }
                if {![dict exists $vals $c]} { lappend out [list $c "" "not measured (no row in $f)"]; continue }
                lassign [dict get $vals $c] v d
                if {![string is integer -strict $v]} { error "$f: $c pins_without_access '$v' is not a number" }
                lappend out [list $c $v [expr {$v ? "$v pin without access ($d)" : "every signal pin $d"}]]
            }
        }
        lib_corner_cells {
            # BUILD/views/ils_hd__CORNER.lib (scripts/liberty/characterise.tcl):
            # per cell 1 if the corner's Liberty leaves it out (its header
            # names the cells that cannot work there, and why), else 0
            set co [dict get $m corner]
            set f [file join [dict get $ctx build] views ils_hd__$co.lib]
            set why [stale $f $since]
            set text [expr {$why eq "" ? [read_file $f] : ""}]
            foreach c [dict keys $manifest] {
                if {$why ne ""} { lappend out [list $c "" $why]; continue }
                if {[string first "cell (\"$c\")" $text] >= 0} { lappend out [list $c 0 "in ils_hd__$co.lib"]; continue }
                set d "not in ils_hd__$co.lib"
                if {[regexp -line "^     $c: (.*)\$" $text - r]} { append d ": [string range $r 0 120]" }
                lappend out [list $c 1 $d]
            }
        }
        csth {
            # a cell with a bias pin (specification S12.3): at operating point P of its
            # own bench (BUILD/sim/csth_CELL.result, scripts/sim/csth.tcl),
            # its static current, mean over input states, over the kit
            # maj3_1's standby leakage in the same session and supply
            set pt [dict get $m point]
            foreach c [dict keys $manifest] {
                if {![dict exists $manifest $c bias]} continue
                set f [file join [dict get $ctx build] sim csth_$c.result]
                set why [stale $f $since]
                if {$why ne ""} { lappend out [list $c "" $why]; continue }
                set r [read_file $f]
                if {![dict exists $r $pt mean]} { lappend out [list $c "" "not measured (no point $pt in $f)"]; continue }
                lassign [dict get $r $pt mean] sc sm sk n
                set ratio [expr {$sc / $sk}]
                lappend out [list $c $ratio [format "%.3gx (%.3g nA vs %.3g pA, %d states, %s)" $ratio [expr {$sc / $n * 1e9}] [expr {$sk / $n * 1e12}] $n $pt]]
            }
        }
        garble {
            # BUILD/garble/results.tsv (tests/garble/run.sh): per gate and
            # damage of its input, 1 when the gate passed the damaged input
            set f [file join [dict get $ctx build] garble results.tsv]
            set why [stale $f $since]
            if {$why ne ""} { lappend out [list "every gate" "" $why]; return $out }
            set rows [table_rows $f \t {gate input damage verdict said}]
            if {![llength $rows]} { lappend out [list "every gate" "" "not measured ($f holds no row)"]; return $out }
            foreach r $rows {
                dict with r {}
                if {$verdict ni {caught PASSED}} { error "$f: $gate $damage verdict '$verdict' is not caught or PASSED" }
                lappend out [list "$gate ($input, $damage)" [expr {$verdict eq "PASSED"}] [string range $said 0 100]]
            }
        }
        euler {
            # reports/euler.csv (scripts/euler_report.tcl): per cell 1 when
            # its Euler minimum is not proven (a cell over the exhaustive
            # limit whose breaks stay above the networks' lower bound), 0
            # when proven (exhaustive, or the lower bound reached)
            set f [dict get $ctx euler]
            set why [stale $f $since]
            if {$why ne ""} { lappend out [list "every cell" "" $why]; return $out }
            set rows [table_rows $f , {cell breaks_ilsynth proof breaks_min_or_bound}]
            if {![llength $rows]} { lappend out [list "every cell" "" "not measured ($f holds no cell)"]; return $out }
            foreach r $rows {
                dict with r {}
                foreach v [list $breaks_ilsynth $breaks_min_or_bound] { if {![string is integer -strict $v]} { error "$f: $cell: '$v' is not a whole number" } }
                switch -- $proof {
                    exhaustive { lappend out [list $cell 0 "$breaks_ilsynth breaks, the exhaustive minimum"] }
                    "lower bound reached" { lappend out [list $cell 0 "$breaks_ilsynth breaks, the lower bound reached"] }
                    "lower bound" { lappend out [list $cell 1 "$breaks_ilsynth breaks against a lower bound of $breaks_min_or_bound: the minimum is not proven"] }
                    default { error "$f: $cell: proof '$proof' is none of exhaustive, lower bound reached, lower bound" }
                }
            }
        }
        lib_states {
            # the Liberty's groups without `when` against every side state
            # run in full (checks/views_states.tcl): BUILD/views/states/
            # states.tsv, per cell and entry type the largest shortfall
            # under the reference, in %
            set f [file join [dict get $ctx build] views states states.tsv]
            set why [stale $f $since]
            if {$why ne ""} { lappend out [list "the state reference's cells" "" $why]; return $out }
            set rows [table_rows $f \t {cell entry worst_under_pct worst_over_pct at_under}]
            if {![llength $rows]} { lappend out [list "the state reference's cells" "" "not measured ($f holds no entry)"]; return $out }
            foreach r $rows {
                dict with r {}
                foreach v [list $worst_under_pct $worst_over_pct] { if {![string is double -strict $v]} { error "$f: $cell $entry: '$v' is not a number" } }
                lappend out [list "$cell $entry" $worst_under_pct \
                    "[format %.1f $worst_under_pct] % under every state in full at worst ($at_under), [format %.1f $worst_over_pct] % over"]
            }
        }
        libcheck {
            # the independent bench of the Liberty (scripts/libcheck/bench.tcl):
            # DIR/CORNER.tsv, one row per judged entry (corner cell entry
            # subject lib bench ratio lo hi verdict).  Per cell, corner and
            # entry type: the number of points outside the bench's limits,
            # with the worst ratio
            set dir [expr {[dict exists $ctx libcheck] ? [dict get $ctx libcheck] : [file join [dict get $ctx build] libcheck]}]
            foreach corner [dict get $m corners] {
                set f [file join $dir $corner.tsv]
                set why [stale $f $since]
                if {$why ne ""} { lappend out [list "every cell at $corner" "" $why]; continue }
                set lines [split [string trim [read_file $f]] \n]
                set head [split [lindex $lines 0] \t]
                foreach k {corner cell entry subject lib bench ratio lo hi verdict} { if {$k ni $head} { error "$f: no column $k" } }
                if {[llength $lines] < 2} { lappend out [list "every cell at $corner" "" "not measured ($f holds no entry)"]; continue }
                set agg [dict create]
                foreach line [lrange $lines 1 end] {
                    set r [split $line \t]
                    foreach k {cell entry subject lib bench ratio lo hi verdict} { set $k [lindex $r [lsearch $head $k]] }
                    if {$verdict ni {ok miss}} { error "$f: $cell $entry verdict '$verdict' is not ok or miss" }
                    set key [list $cell $entry]
                    if {![dict exists $agg $key]} { dict set agg $key [list 0 "" ""] }
                    lassign [dict get $agg $key] n worst wtext
                    if {$verdict eq "miss"} {
                        incr n
                        # the worst: farthest outside its limits (a ratio
                        # below lo as lo/ratio, above hi as ratio/hi)
                        if {[string is double -strict $ratio] && $ratio > 0} {
                            set far [expr {$ratio < $lo ? $lo / $ratio : $ratio / $hi}]
                        } else { set far 1e9 }
                        if {$worst eq "" || $far > $worst} {
                            set worst $far
                            # a report's figure (entries report_*) or the Liberty's
                            set wtext "ratio $ratio (limits $lo to $hi): $subject, [expr {[string match report_* $entry] ? "report" : "Liberty"}] $lib, bench $bench"
                        }
                    }
                    dict set agg $key [list $n $worst $wtext]
                }
                dict for {key v} $agg {
                    lassign $key cell entry; lassign $v n worst wtext
                    lappend out [list "$cell $corner $entry" $n [expr {$n ? "$n outside the limits, worst $wtext" : "every point within the limits"}]]
                }
            }
        }
        ci_time {
            if {![dict exists $ctx ci_seconds]} { return {} }
            set s [dict get $ctx ci_seconds]; set n [dict get $ctx cores]
            if {$n > [dict get $m cores]} {
                return [list [list ".ci/run" "" "not measured on [dict get $m cores] cores ($s s on $n cores)"]]
            }
            return [list [list ".ci/run" $s "$s s on $n cores"]]
        }
    }
    return $out
}

# The 8-bit adders' bench (specification S13, scripts/adders/bench.tcl): one result
# file per corner and supply, DIR/CORNER_MV.result (a Tcl dict: adder NAME
# {pass 0|1 leak_mean A vectors {K {delay {s7 S ...} ...}}} and sequence
# {{A B role label} ...}).  stat:
#   vmin   corner C, adders S: the stated lowest supply of each adder (the
#          lowest passing supply of the committed sweep, --adders-sweep,
#          from which every higher one passes) confirmed by this make
#          test's result at that supply (the adder passes there); mV
#   leak   corner C, mv M, adders S, reference R: standby leakage (mean over
#          the bench's states) of each adder over R's, at C and M
#   faster adder A, than B: the longest-carry S7 delay of A over B's, the
#          worst over every supply and corner this make test ran where both
#          pass and every supply of the committed sweep (its s7_s column)
#   rc_lowest  the longest carry with wiring R at each adder's stated
#          lowest supply (tests/checks/55_adders.sh writes DIR/rc_lowest.tsv:
#          adder, corner, mv, pass, settle_s, window_s; scripts/adders/check.tcl
#          --record): 1 where it passes, 0 where not; the file missing, empty
#          or garbled is an error (the check could not run)
proc unmet::adders_result {ctx corner mv} {
    set f [file join [dict get $ctx adders] ${corner}_$mv.result]
    set why [stale $f [dict get $ctx since]]
    if {$why ne ""} { return [list "" $why] }
    set r [read_file $f]
    if {[catch {dict size $r}] || ![dict exists $r adder] || ![dict exists $r sequence]} { error "$f: not an adders bench result" }
    return [list $r ""]
}
proc unmet::adders_sweep {f} {
    # corner -> adder -> {mv pass ...}, from the committed sweep table
    set lines [split [string trim [read_file $f]] \n]
    set head [split [lindex $lines 0] \t]
    foreach k {corner mv adder pass} { if {$k ni $head} { error "$f: no column $k" } }
    set t [dict create]
    foreach line [lrange $lines 1 end] {
        set r [split $line \t]
        foreach k {corner mv adder pass} { set $k [lindex $r [lsearch $head $k]] }
        if {![string is integer -strict $mv] || $pass ni {0 1}} { error "$f: bad row '$line'" }
        dict set t $corner $adder $mv $pass
        if {"s7_s" in $head} { dict set t s7 $corner $adder $mv [lindex $r [lsearch $head s7_s]] }
    }
    return $t
}
proc unmet::adders_s7 {r name} {
    set k [lsearch -index 2 [dict get $r sequence] longest]
    if {$k < 1 || ![dict exists $r adder $name vectors $k delay s7]} { return "" }
    return [dict get $r adder $name vectors $k delay s7]
}
proc unmet::adders_measure {m ctx} {
    set out {}
    switch [dict get $m stat] {
        sta_lv {
            # scripts/adders/sta_lv.tcl: OpenSTA at tt_025C_0v60 against the
            # bench at 0.6 V, |difference| in % per adder and output
            set f [file join [dict get $ctx adders] sta_lv.tsv]
            if {![file exists $f]} { return [list [list "rca, cla" "" "not measured ($f absent: tests/checks/55_adders.sh)"]] }
            foreach line [lrange [split [string trim [read_file $f]] \n] 1 end] {
                lassign [split $line \t] a o sta spice err
                if {![string is double -strict $err]} { error "$f: $a $o difference '$err' is not a number" }
                lappend out [list "$a $o" [expr {abs($err)}] [format "%+.1f %% (OpenSTA %.0f ns, ngspice %.0f ns)" $err $sta $spice]]
            }
        }
        rc_lowest {
            set f [file join [dict get $ctx adders] rc_lowest.tsv]
            if {![file exists $f]} { error "$f absent: the with-R check at the stated lowest supplies did not run (tests/checks/55_adders.sh)" }
            set why [stale $f [dict get $ctx since]]
            if {$why ne ""} { error "$f: $why" }
            set lines [split [string trim [read_file $f]] \n]
            if {[lindex $lines 0] ne [join {adder corner mv pass settle_s window_s} \t] || [llength $lines] < 2} { error "$f: not a with-R record (header or rows missing)" }
            foreach line [lrange $lines 1 end] {
                set r [split $line \t]
                lassign $r a c mv pass st w
                if {[llength $r] != 6 || $c ni {tt ss} || ![string is integer -strict $mv] || $pass ni {0 1} ||
                    ![string is double -strict $st] || ![string is double -strict $w]} { error "$f: bad row '$line'" }
                lappend out [list "$a $c $mv mV" $pass [format "%s with wiring R at %s %d mV (its stated lowest supply): longest carry settles %.4g s into its %s s window" \
                    [expr {$pass ? "passes" : "fails"}] $c $mv $st $w]]
            }
        }
        vmin {
            set corner [dict get $m corner]
            set f [dict get $ctx adders_sweep]
            if {![file exists $f]} { return [lmap a [dict get $m adders] {list $a "" "not measured ($f absent: make adders-sweep)"}] }
            set sw [adders_sweep $f]
            foreach a [dict get $m adders] {
                if {![dict exists $sw $corner $a]} { lappend out [list $a "" "not measured (no $corner rows for $a in $f)"]; continue }
                set low ""
                foreach mv [lsort -integer -decreasing [dict keys [dict get $sw $corner $a]]] {
                    if {[dict get $sw $corner $a $mv]} { set low $mv } else break
                }
                if {$low eq ""} { lappend out [list $a "" "not measured (fails at the sweep's first supply in $f)"]; continue }
                lassign [adders_result $ctx $corner $low] r why
                if {$why ne ""} { lappend out [list $a "" "$why (the stated lowest supply $low mV)"]; continue }
                if {![dict exists $r adder $a pass]} { lappend out [list $a "" "not measured (no $a in the $corner $low mV result)"]; continue }
                if {![dict get $r adder $a pass]} {
                    lappend out [list $a "" "not measured (fails at its stated lowest supply $low mV in this make test: [join [dict get $r adder $a fails] {; }])"]; continue
                }
                lappend out [list $a $low "$low mV ($corner, 25 mV steps, every vector within 10 % of the rails; stated in [file tail $f], passing in this make test)"]
            }
        }
        leak {
            set corner [dict get $m corner]; set mv [dict get $m mv]; set ref [dict get $m reference]
            lassign [adders_result $ctx $corner $mv] r why
            foreach a [dict get $m adders] {
                if {$why ne ""} { lappend out [list $a "" $why]; continue }
                if {![dict exists $r adder $a leak_mean] || ![dict exists $r adder $ref leak_mean]} {
                    lappend out [list $a "" "not measured (no leakage of $a or $ref at $corner $mv mV)"]; continue
                }
                set lo [dict get $r adder $a leak_mean]; set lk [dict get $r adder $ref leak_mean]
                if {$lk <= 0} { error "$corner $mv mV: $ref leakage $lk is not positive" }
                set x [expr {$lo / $lk}]
                lappend out [list $a $x [format "%.3fx (%.2f pA vs %s %.2f pA, mean of %d states)" $x [expr {$lo*1e12}] $ref [expr {$lk*1e12}] [dict size [dict get $r adder $a leak]]]]
            }
        }
        faster {
            set a [dict get $m adder]; set b [dict get $m than]
            set subj "$a vs $b"
            set files [glob -nocomplain -directory [dict get $ctx adders] {*_[0-9]*.result}]
            set worst ""; set wtext ""; set n 0; set fails {}
            foreach f [lsort $files] {
                if {![regexp {/(tt|ss)_(\d+)\.result$} $f -> corner mv]} continue
                lassign [adders_result $ctx $corner $mv] r why
                if {$why ne ""} continue
                if {![dict exists $r adder $a pass] || ![dict exists $r adder $b pass]} continue
                if {![dict get $r adder $a pass] || ![dict get $r adder $b pass]} continue
                set da [adders_s7 $r $a]; set db [adders_s7 $r $b]
                if {$da eq "" || $db eq "" || $db <= 0} { lappend fails "$corner $mv mV: no S7 delay"; continue }
                incr n
                set x [expr {$da / $db}]
                if {$worst eq "" || $x > $worst} {
                    set worst $x
                    set wtext [format "%.3fx at %s %d mV (S7 %.4g s vs %.4g s, longest carry)" $x $corner $mv $da $db]
                }
            }
            if {[llength $fails]} { return [list [list $subj "" "not measured ([join $fails {; }])"]] }
            if {!$n} { return [list [list $subj "" "not measured (no supply of this make test where both pass)"]] }
            # the committed sweep, every supply where both pass
            set f [dict get $ctx adders_sweep]
            set ns 0
            if {[file exists $f]} {
                set sw [adders_sweep $f]
                foreach corner {tt ss} {
                    if {![dict exists $sw s7 $corner $a] || ![dict exists $sw s7 $corner $b]} continue
                    dict for {mv da} [dict get $sw s7 $corner $a] {
                        if {![dict exists $sw s7 $corner $b $mv]} continue
                        if {![dict get $sw $corner $a $mv] || ![dict get $sw $corner $b $mv]} continue
                        set db [dict get $sw s7 $corner $b $mv]
                        if {![string is double -strict $da] || ![string is double -strict $db] || $db <= 0} continue
                        incr ns
                        set x [expr {$da / $db}]
                        if {$x > $worst} {
                            set worst $x
                            set wtext [format "%.3fx at %s %d mV in the sweep (S7 %.4g s vs %.4g s, longest carry)" $x $corner $mv $da $db]
                        }
                    }
                }
            }
            return [list [list $subj $worst "worst of $n supplies of this make test and $ns of the sweep: $wtext"]]
        }
        default { error "adders measure: unknown stat [dict get $m stat]" }
    }
    return $out
}

proc unmet::bound_text {t subject} {
    set b [expr {[dict exists $t bounds] ? [dict get $t bounds $subject] : [dict get $t bound]}]
    return "[dict get {le <= ge >=} [dict get $t cmp]] $b[dict get $t unit]"
}
proc unmet::is_met {t subject value} {
    if {$value eq ""} { return 0 }
    set b [expr {[dict exists $t bounds] ? [dict get $t bounds $subject] : [dict get $t bound]}]
    return [expr {[dict get $t cmp] eq "le" ? $value <= $b : $value >= $b}]
}

# every target measured -> {rows summary}; rows: lists of target subject
# bound measured report source; summary: target -> {checked met}
proc unmet::evaluate {targets ctx} {
    set rows {}; set summary [dict create]
    dict for {name t} $targets {
        set checked 0; set met 0
        foreach r [measure $name $t $ctx] {
            lassign $r subject value text
            incr checked
            if {[is_met $t $subject $value]} { incr met; continue }
            lappend rows [list $name $subject [bound_text $t $subject] $text [dict get $t report] [dict get $t source]]
        }
        dict set summary $name [list $checked $met]
    }
    return [list $rows $summary]
}

proc unmet::md_cell {s} { string map {| \\|} $s }
proc unmet::render_md {targets rows summary tfile} {
    set n [llength $rows]
    set md "# Figures not yet met\n\n"
    append md "Written by `make test` (`scripts/unmet.tcl`, `tests/checks/90_unmet.sh`) from the\
        figures it measured, against the targets declared in `$tfile`; never edited by hand.\
        One row per figure not met; a figure that could not be measured is not met.\
        `.ci/run` prints this list before its last line, adding the CI time when it misses\
        its target, and `make release` refuses while the list holds a row.\n\n"
    append md "**$n figure[expr {$n == 1 ? "" : "s"}] not yet met.**\n\n"
    if {$n} {
        append md "| target | cell or design | target value | measured | detail | source |\n|---|---|---|---|---|---|\n"
        foreach r $rows {
            append md "| [join [lmap x $r {md_cell $x}] { | }] |\n"
        }
        append md "\n"
    }
    append md "## Every target\n\n| target | figure | target value | checked | met |\n|---|---|---|---|---|\n"
    dict for {name t} $targets {
        set b [expr {[dict exists $t bounds] ? "[dict get {le <= ge >=} [dict get $t cmp]] per cell[dict get $t unit]" : [bound_text $t ""]}]
        if {[dict get $t measure kind] eq "ci_time"} {
            append md "| $name | [md_cell [dict get $t figure]] | $b | by .ci/run | - |\n"
            continue
        }
        lassign [dict get $summary $name] checked met
        append md "| $name | [md_cell [dict get $t figure]] | $b | $checked | $met |\n"
    }
    return $md
}

proc unmet::opts {argv defaults} {
    set o $defaults
    foreach {k v} $argv {
        if {![string match --* $k] || ![dict exists $defaults [string range $k 2 end]]} { error "unknown option $k" }
        dict set o [string range $k 2 end] $v
    }
    return $o
}

# the lines .ci/run prints: a count line, then one line a row
proc unmet::print_lines {rows} {
    set out [list "figures not yet met: [llength $rows] (reports/unmet.md; targets in cells/targets.tcl)"]
    foreach r $rows {
        lassign $r name subject bound text report source
        lappend out "  $name $subject: $text; target $bound; $report"
    }
    return $out
}

# the release decision on a CI log (the output of .ci/run) and its exit code
# -> {ok reasons list_lines}
proc unmet::release_decision {log rc} {
    set lines [split [string trimright $log \n] \n]
    set reasons {}
    if {$rc != 0} { lappend reasons "make test exited $rc" }
    set last [lindex $lines end]
    if {![regexp {^([0-9]+) passed, ([0-9]+) failed$} $last -> p f]} {
        lappend reasons "the log does not end with \"N passed, N failed\""
    } elseif {$f != 0 || $p == 0} {
        lappend reasons "make test: $p passed, $f failed"
    }
    set i [lsearch -regexp $lines {^figures not yet met: }]
    set list {}
    if {$i < 0} {
        lappend reasons "the log holds no list of figures not yet met"
    } else {
        set list [list [lindex $lines $i]]
        foreach l [lrange $lines $i+1 end] { if {[string match "  *" $l]} { lappend list $l } else break }
        if {![regexp {^figures not yet met: 0 } [lindex $lines $i]]} {
            lappend reasons [regsub { \(.*} [lindex $lines $i] {}]
        }
    }
    return [list [expr {![llength $reasons]}] $reasons $list]
}

proc unmet::read_rows {f} {
    set rows {}
    foreach line [split [string trimright [read_file $f] \n] \n] {
        if {$line eq ""} continue
        lappend rows [split $line \t]
    }
    return $rows
}

proc unmet::main {argv} {
    variable root
    set argv [lassign $argv cmd]
    switch -- $cmd {
        write {
            set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
            set o [opts $argv [dict create targets [file join $root cells targets.tcl] \
                manifest [file join $root cells cells.tcl] build build reports reports \
                kit-lef [file join $pdk sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef] \
                kit-lib [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
                char "" bench "" kitnet "" vmin "" vmin-kitnet "" adders "" adders-sweep "" libcheck "" euler "" since "" out "" rows "" \
                flow-spec [file join $root flow spec.tcl]]]
            foreach {k d} [list char [file join [dict get $o build] views kit characterisation.tsv] \
                    vmin [file join [dict get $o build] sim vmin.result] \
                    vmin-kitnet [file join [dict get $o build] kitnet vmin vmin.result] \
                    adders [file join [dict get $o build] adders sim] \
                    libcheck [file join [dict get $o build] libcheck] \
                    adders-sweep [file join [dict get $o reports] adders_sweep.tsv] \
                    bench [file join [dict get $o reports] bench.tsv] \
                    kitnet [file join [dict get $o reports] kitnet.tsv] \
                    euler [file join [dict get $o reports] euler.csv] \
                    out [file join [dict get $o reports] unmet.md] \
                    rows [file join [dict get $o build] unmet rows.tsv]] {
                if {[dict get $o $k] eq ""} { dict set o $k $d }
            }
            set targets [load_targets [dict get $o targets]]
            set ctx [dict create since [dict get $o since] manifest [load_manifest [dict get $o manifest]] \
                build [dict get $o build] leakage [file join [dict get $o reports] leakage.csv] \
                kit_lef [dict get $o kit-lef] char [dict get $o char] bench [dict get $o bench] \
                kit_lib [dict get $o kit-lib] kitnet [dict get $o kitnet] vmin [dict get $o vmin] vmin_kitnet [dict get $o vmin-kitnet] \
                adders [dict get $o adders] adders_sweep [dict get $o adders-sweep] flow_spec [dict get $o flow-spec] libcheck [dict get $o libcheck] euler [dict get $o euler]]
            lassign [evaluate $targets $ctx] rows summary
            set tfile [dict get $o targets]
            if {[string first $root/ [file normalize $tfile]] == 0} { set tfile [string range [file normalize $tfile] [string length $root/] end] }
            set md [render_md $targets $rows $summary $tfile]
            file mkdir [file dirname [dict get $o out]] [file dirname [dict get $o rows]]
            set f [open [dict get $o out] w]; puts -nonewline $f $md; close $f
            set f [open [dict get $o rows] w]
            foreach r $rows { puts $f [join $r \t] }
            close $f
            set checked 0; dict for {- s} $summary { incr checked [lindex $s 0] }
            puts "unmet: [llength $rows] figures not yet met of $checked measured, [dict size $targets] targets -> [dict get $o out]"
        }
        print {
            set o [opts $argv [dict create rows "" targets [file join $root cells targets.tcl] ci-seconds "" cores ""]]
            if {![file exists [dict get $o rows]]} {
                puts "figures not yet met: not computed ([dict get $o rows] absent: make test did not reach tests/checks/90_unmet.sh)"
                return 1
            }
            set rows [read_rows [dict get $o rows]]
            if {[dict get $o ci-seconds] ne ""} {
                set targets [dict filter [load_targets [dict get $o targets]] script {n t} {expr {[dict get $t measure kind] eq "ci_time"}}]
                set cores [expr {[dict get $o cores] ne "" ? [dict get $o cores] : 1}]
                lassign [evaluate $targets [dict create since "" manifest {} ci_seconds [dict get $o ci-seconds] cores $cores]] extra
                lappend rows {*}$extra
            }
            puts [join [print_lines $rows] \n]
        }
        release-check {
            lassign $argv log rc
            lassign [release_decision [read_file $log] $rc] ok reasons list
            if {$ok} { puts "release: ok (make test passed, no figure not yet met)"; return 0 }
            puts "release refused: [join $reasons {; }]"
            if {[llength $list]} { puts [join $list \n] }
            return 1
        }
        default { error "usage: unmet.tcl write|print|release-check ..." }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {unmet::main $argv} rc]} {
        puts stderr "unmet: error: $rc"
        exit 2
    }
    exit $rc
}
