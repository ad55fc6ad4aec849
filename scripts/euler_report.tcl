# reports/euler.csv: for every cell, the diffusion breaks of ilsynth's
# Euler ordering against what can be proved about the minimum.
#  - a cell of up to 16 devices: the exhaustive minimum over the whole cell
#    (every ordering, pairing and orientation);
#  - a larger cell: the lower bound from the networks' odd-degree nets
#    (order_lower_bound; reaching it proves the minimum), and for each of
#    its stages of up to 16 devices the stage's exhaustive minimum against
#    the stage's own Euler order.
# Exits 1 on any cell or stage where ilsynth's breaks exceed the proved
# minimum; a cell whose breaks stay above the lower bound is "undecided"
# (its minimum is not proven) and a row of the list of figures not yet met
# (cells/targets.tcl euler_proven), never a pass.  Usage: tclsh scripts/euler_report.tcl OUT.csv SCH...
source [file join [file dirname [file dirname [file normalize [info script]]]] src ilsynth.tcl]
source [file join $::ilsynth_root cells cells.tcl]
set out [lindex $argv 0]
set limit 16
set bad 0; set undecided 0
set f [open $out w]
puts $f "cell,devices,stages,breaks_ilsynth,proof,breaks_min_or_bound,orderings_enumerated,stages_proved"
foreach sch [lrange $argv 1 end] {
    set name [file rootname [file tail $sch]]
    set cell [fold_devices [check_cell [parse_spice [netlist_xschem $sch /tmp/ils_euler_[pid]] $name] [cell_function $name]]]
    set devs [dict get $cell devices]
    set stages [cell_stages $devs]
    set e [cell_order $devs]
    set breaks [dict get $e breaks]
    if {[llength $devs] <= $limit} {
        # enumerate without stopping at the lower bound, so the count is
        # every ordering the search had to consider
        set x [exhaustive_order $devs $limit 0]
        set min [dict get $x breaks]
        set ok [expr {$breaks == $min}]
        puts $f "$name,[llength $devs],[llength $stages],$breaks,exhaustive,$min,[dict get $x enumerated],"
        puts "euler $name: $breaks breaks, exhaustive minimum $min ([dict get $x enumerated] orderings) [expr {$ok ? "ok" : "FAIL"}]"
    } else {
        set bound [order_lower_bound [order_device_map $devs]]
        set proof [expr {$breaks == $bound ? "lower bound reached" : "lower bound"}]
        # each stage small enough: its Euler order against its exhaustive minimum
        set ok 1; set proved {}; set enumerated 0
        set i 0
        foreach s $stages {
            incr i
            set sdevs [lmap d $devs {expr {[dict get $d name] in $s ? $d : [continue]}}]
            if {[llength $sdevs] > $limit} { lappend proved "stage $i ([llength $sdevs] devices): not enumerated"; continue }
            set sb [dict get [euler_order $sdevs] breaks]
            set x [exhaustive_order $sdevs $limit 0]
            incr enumerated [dict get $x enumerated]
            if {$sb != [dict get $x breaks]} { set ok 0 }
            lappend proved "stage $i ([llength $sdevs] devices): $sb = exhaustive [dict get $x breaks]"
        }
        puts $f "$name,[llength $devs],[llength $stages],$breaks,$proof,$bound,$enumerated,\"[join $proved {; }]\""
        # the lower bound not reached: the cell's minimum is not proven
        # (its stages' minima say nothing of the breaks between them), a
        # row of the list of figures not yet met (target euler_proven)
        set verdict [expr {!$ok ? "FAIL" : ($breaks == $bound ? "ok" : "undecided: minimum not proven")}]
        if {$ok && $breaks != $bound} { incr undecided }
        puts "euler $name: $breaks breaks, $proof $bound; [join $proved {; }] $verdict"
    }
    if {!$ok} { incr bad }
}
close $f
file delete -force /tmp/ils_euler_[pid]
puts "euler: [expr {[llength $argv] - 1}] cells, $bad over the proved minimum, $undecided undecided (minimum not proven: rows of reports/unmet.md)"
exit [expr {$bad > 0}]
