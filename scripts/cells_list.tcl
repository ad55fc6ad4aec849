# The library's cells, in manifest order (cells/cells.tcl), one line:
# the Makefile reads its list from here rather than repeating it.
# "tclsh scripts/cells_list.tcl kit": their nearest kit cells instead
# (sky130_fd_sc_hd__NAME, each once), for the benches that extract them;
# "schmitt": the Schmitt-trigger cells (declared `schmitt 1`); "build":
# every cell, the costliest build first (below).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src function.tcl]
source [file join $root cells cells.tcl]
# "bias": the cells with a bias pin (declare_cell ... bias {VGG}: the
# current-summing gate), which have their own bench (scripts/sim/csth.tcl)
# at their stated supply and bias; "logic": every other cell, the ones the
# library-wide simulation benches (scripts/sim/sim.tcl, vmin.tcl) drive
# with logic levels alone.
if {[lindex $argv 0] eq "schmitt"} {
    # the cells declared `schmitt 1` (the hysteresis bench's)
    puts [lmap {c f} $::declared {expr {[dict exists $f schmitt] ? $c : [continue]}}]
} elseif {[lindex $argv 0] eq "kit"} {
    puts [lsort -unique [lmap {c f} $::declared {string cat sky130_fd_sc_hd__ [dict get $f kit]}]]
} elseif {[lindex $argv 0] in {bias logic}} {
    set want [expr {[lindex $argv 0] eq "bias"}]
    puts [lmap {c f} $::declared {expr {([llength [function_bias $f]] > 0) == $want ? $c : [continue]}}]
} elseif {[lindex $argv 0] eq "build"} {
    # "build": the same cells in the order `make` starts their builds, the
    # costliest first (the CPU seconds reports/bench.tsv, written by make
    # bench, records for each), so that the longest build never starts
    # last while the other cores idle; a cell bench.tsv does not list
    # comes first (its cost unknown).  The order alone changes: each cell
    # builds alone, into its own files, the same layout in any order.
    set cost [dict create]
    set bf [file join $root reports bench.tsv]
    if {[file readable $bf]} {
        set h [open $bf]; set lines [split [read $h] \n]; close $h
        set head [split [lindex $lines 0] \t]
        set ci [lsearch -exact $head cpu_s]
        if {$ci >= 0} {
            foreach l [lrange $lines 1 end] {
                set r [split $l \t]
                if {[string is double -strict [lindex $r $ci]]} { dict set cost [lindex $r 0] [lindex $r $ci] }
            }
        }
    }
    set known {}; set unknown {}
    foreach c [dict keys $::declared] {
        if {[dict exists $cost $c]} { lappend known [list $c [dict get $cost $c]] } else { lappend unknown $c }
    }
    # (lsort is a merge sort, stable: equal costs keep manifest order)
    puts [concat $unknown [lmap p [lsort -real -decreasing -index 1 $known] {lindex $p 0}]]
} else {
    puts [dict keys $::declared]
}
