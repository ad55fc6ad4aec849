# reports/euler.csv: for every cell, the diffusion breaks of ilsynth's
# Euler ordering against the exhaustive minimum.  Exits 1 on any cell where
# they differ.  Usage: tclsh scripts/euler_report.tcl OUT.csv SCH...
source [file join [file dirname [file dirname [file normalize [info script]]]] src ilsynth.tcl]
source [file join $::ilsynth_root cells cells.tcl]
set out [lindex $argv 0]
set bad 0
set f [open $out w]
puts $f "cell,devices,breaks_ilsynth,breaks_exhaustive_min,orderings_enumerated,partial_orderings_expanded"
foreach sch [lrange $argv 1 end] {
    set name [file rootname [file tail $sch]]
    set cell [fold_devices [check_cell [parse_spice [netlist_xschem $sch /tmp/ils_euler_[pid]] $name] [cell_function $name]]]
    set devs [dict get $cell devices]
    set e [cell_order $devs]
    # enumerate without stopping at the lower bound, so the count is every
    # ordering the search had to consider
    set x [exhaustive_order $devs 16 0]
    puts $f "$name,[llength $devs],[dict get $e breaks],[dict get $x breaks],[dict get $x enumerated],[dict get $x nodes]"
    set ok [expr {[dict get $e breaks] == [dict get $x breaks]}]
    if {!$ok} { incr bad }
    puts "euler $name: [dict get $e breaks] breaks, exhaustive minimum [dict get $x breaks] ([dict get $x enumerated] orderings) [expr {$ok ? "ok" : "FAIL"}]"
}
close $f
file delete -force /tmp/ils_euler_[pid]
exit [expr {$bad > 0}]
