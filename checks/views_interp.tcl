# tclsh checks/views_interp.tcl LIB NETDIR MAGDIR WORK CELL...
# One arc per cell re-simulated at a slew and a load between grid points
# (geometric means of index points 3,4 and 4,5) with the characteriser's
# own decks, in every sensitising side state of its sense; the worst
# (largest) over the states of cell_rise, cell_fall, rise/fall_transition
# must agree with the bilinear interpolation of LIB's tables of the group
# without `when` within 10 %.  The corner is LIB's
# (library name ils_hd__<corner>).  Prints one line per cell and
# "INTERP: N arcs, worst X %"; exit 1 if any is over 10 %.
set root [file dirname [file dirname [file normalize [info script]]]]
# One entry: {its error (%, |table - simulated| over the simulated, at
# least 5 ps) and WORST, the largest error so far, with it}
proc interp_entry {worst sim tab} {
    set e [expr {100.0 * abs($tab - $sim) / max(abs($sim), 0.005)}]
    return [list $e [expr {max($worst, $e)}]]
}
source [file join $root scripts liberty characterise.tcl]
source [file join $root cells cells.tcl]
set cells [lassign $argv libfile netdir magdir work]
set limit 10.0
set lib [lib_parse_file $libfile]
set libname [lindex [lib_groups $lib library] 0 2 0]
regsub {^.*__} $libname {} corner_name
set corner [sim_corner $corner_name]
set lcells [lib_cells $lib]
set cis [dict create]; set jobs {}; set id 0; set expect [dict create]
foreach c $cells {
    # a cell absent from the Liberty: only one declared unusable at this
    # corner (scripts/liberty/sim.tcl ::sim_unusable) may be
    if {![dict exists $lcells $c]} {
        if {[dict exists $::sim_unusable $corner_name $c]} { puts "$c: not in $libfile (declared unusable at $corner_name)"; continue }
        puts "INTERP: FAIL: $c is not in $libfile and not declared unusable at $corner_name"; exit 1
    }
    # the characteriser's own netlist of the cell (resistors shorted, sim_canonical)
    set net [sim_canonical [file join $netdir $c.spice] [file join $work interp.net]]
    set ci [char_cell_info $c $net $magdir $corner]
    # a tie cell has no arc (its Liberty has none either)
    if {![llength [dict get $ci arcs]]} { puts "$c: no arc (a tie cell)"; continue }
    dict set ci window [expr {[dict get $corner window] * [sim_lmax $net] / 0.15 * 3}]
    dict set cis $c $ci
    set arc [lindex [dict get $ci arcs] 0]
    set dir [expr {[llength [dict get $arc pos]] ? "pos" : "neg"}]
    set i1 [dict get $ci index1]; set i2 [dict get $ci index2]
    set slew [expr {sqrt([lindex $i1 2] * [lindex $i1 3])}]
    set load [expr {sqrt([lindex $i2 3] * [lindex $i2 4])}]
    # every sensitising side state of the arc's sense: the when-less group
    # holds the worst of them
    foreach side [dict get $arc $dir] {
        lappend jobs [dict create id [incr id] cell $c pin [dict get $arc pin] out [dict get $arc out] \
            dir $dir side $side slews [list $slew] load $load j 0 window [dict get $ci window]]
    }
    foreach a [lib_cell_arcs [dict get $lcells $c]] {
        if {[dict get $a related] eq [dict get $arc pin] && [dict get $a pin] eq [dict get $arc out] && [dict get $a when] eq ""} {
            if {[dict exists $expect $c]} { puts "INTERP: FAIL: $c: two timing groups without `when` for [dict get $arc pin]->[dict get $arc out]"; exit 1 }
            dict set expect $c $a
        }
    }
    if {![dict exists $expect $c]} { puts "INTERP: FAIL: $c: no timing group without `when` for [dict get $arc pin]->[dict get $arc out] in $libfile"; exit 1 }
}
if {[catch {
    set run [sim_run $corner $cis $jobs {} $work interp]
    lassign [sim_results $corner $jobs {} $run] res problems
    if {[dict size $problems]} { error [lindex [dict values $problems] 0] }
} msg]} { puts "INTERP: FAIL: $msg"; exit 1 }
if {![llength $jobs]} { puts "INTERP: FAIL: no arc to re-simulate in $libfile (cells: [join $cells { }])"; exit 1 }
set worst 0; set bad 0; set narcs 0
set nstates [dict create]; set at [dict create]
# the worst (largest) simulated value over the side states of each cell
set simmax [dict create]
foreach job $jobs {
    set c [dict get $job cell]
    set r [dict get $res [dict get $job id],0]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set v [dict get $r $k]
        if {[dict exists $simmax $c $k]} { set v [expr {max($v, [dict get $simmax $c $k])}] }
        dict set simmax $c $k $v
    }
    dict lappend nstates $c [dict get $job side]
    dict set at $c $job
}
dict for {c job} $at {
    incr narcs
    set a [dict get $expect $c]
    set line [format "%-20s %s->%s slew %.4f ns load %.5f pF, worst of %d side states:" $c [dict get $job pin] [dict get $job out] \
        [lindex [dict get $job slews] 0] [dict get $job load] [llength [dict get $nstates $c]]]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set sim [dict get $simmax $c $k]
        set tab [lib_lookup [dict get $a tables $k] [lindex [dict get $job slews] 0] [dict get $job load]]
        lassign [interp_entry $worst $sim $tab] e worst
        if {$e > $limit} { incr bad }
        append line [format " %s %.4f/%.4f (%.1f%%)" $k $sim $tab $e]
    }
    puts $line
}
if {$narcs != [dict size $cis]} { puts "INTERP: FAIL: [dict size $cis] cells with an arc, $narcs compared"; exit 1 }
puts [format "INTERP %s: %d arcs (simulated/table), worst %.1f %% (limit %.0f %%)" $corner_name $narcs $worst $limit]
exit [expr {$bad > 0}]
