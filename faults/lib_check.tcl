# Liberty checks of one cell, COMMITTED against a REGENERATED Liberty file
# (scripts/liberty/characterise.tcl run again on the same extracted netlist).
# Usage: tclsh faults/lib_check.tcl regen|resim COMMITTED.lib REGEN.lib CELL
#   regen: the cell's group text must be identical (regenerated = committed)
#   resim: every cell_rise/cell_fall entry of every arc must agree with the
#          re-simulated one within 5 % (or 1 ps)
# Exit 0 on agreement, 1 with "FAIL" lines.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts liberty parse.tcl]
lassign $argv mode committed regen cell
proc rd {p} { set f [open $p]; set t [read $f]; close $f; return $t }
set a [lib_cell_text [rd $committed] $cell]
set b [lib_cell_text [rd $regen] $cell]
if {$mode eq "regen"} {
    if {$a eq $b} { puts "LIB regen $cell: committed equals regenerated"; exit 0 }
    set la [split $a \n]; set lb [split $b \n]; set n 0
    for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            if {[incr n] <= 2} { puts "  line [expr {$i+1}] of the cell: committed [string range [string trim [lindex $la $i]] 0 50]... | regenerated [string range [string trim [lindex $lb $i]] 0 50]..." }
        }
    }
    puts "FAIL LIB regen $cell: committed differs from regenerated ($n lines)"; exit 1
}
set arcsA [lib_cell_arcs [lib_body [lindex [lib_parse_text "library (x) { $a }"] 0 3 0]]]
set arcsB [lib_cell_arcs [lib_body [lindex [lib_parse_text "library (x) { $b }"] 0 3 0]]]
set bad 0; set n 0
foreach x $arcsA y $arcsB {
    set arc "[dict get $x related]->[dict get $x pin]"
    foreach k {cell_rise cell_fall} {
        set va [dict get $x tables $k values]; set vb [dict get $y tables $k values]
        set worst 0; set at ""
        foreach ra $va rb $vb {
            foreach p $ra q $rb {
                incr n
                set d [expr {abs($p - $q)}]
                if {$d > 0.001 && $d > 0.05 * abs($q) && $d > $worst} { set worst $d; set at [list $p $q] }
            }
        }
        if {$at ne ""} {
            incr bad
            puts [format "FAIL LIB resim %s %s %s: committed %.4f ns, re-simulated %.4f ns (%+.0f %%)" $cell $arc $k {*}$at [expr {100.0 * ([lindex $at 0] / [lindex $at 1] - 1)}]]
        }
    }
}
if {$bad} { exit 1 }
puts "LIB resim $cell: $n delays within 5 % of the re-simulation"
