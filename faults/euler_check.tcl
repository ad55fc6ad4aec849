# The diffusion-break check of scripts/euler_report.tcl, on one order:
# ilsynth's Euler order of CELL (from its schematic netlist), or that order
# damaged.  Passes (exit 0) when the order has the exhaustive minimum of
# breaks; fails (exit 1, "FAIL" line) when it has more.
# Usage: tclsh faults/euler_check.tcl NETLIST.spice CELL ?--damage?
#   --damage: one device whose left net is shared with its neighbour is
#   turned round (source and drain swapped in the row), which breaks the
#   shared diffusion at that net boundary; the order stays valid
#   (validate_order: same devices, gates, nets), only its breaks change.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src ilsynth.tcl]
source [file join $root cells cells.tcl]
lassign $argv netlist name flag
set f [open $netlist]; set text [read $f]; close $f
set cell [fold_devices [check_cell [parse_spice $text $name] [cell_function $name]]]
set devs [dict get $cell devices]
set order [cell_order $devs]
set min [dict get [exhaustive_order $devs 16 1] breaks]
set what "ilsynth's Euler order"
if {$flag eq "--damage"} {
    set cols [dict get $order columns]
    set base [count_breaks $cols]
    set done 0
    for {set i 1} {$i < [llength $cols] && !$done} {incr i} {
        foreach row {n p} {
            set prev [dict get [lindex $cols [expr {$i-1}]] $row]
            set e [dict get [lindex $cols $i] $row]
            if {$prev eq "" || $e eq "" || [dict get $prev right] ne [dict get $e left]} continue
            set net [dict get $e left]
            set e2 [dict replace $e left [dict get $e right] right [dict get $e left]]
            set c2 [lreplace $cols $i $i [dict replace [lindex $cols $i] $row $e2]]
            if {[count_breaks $c2] > $base} {
                set order [dict create columns $c2 breaks [count_breaks $c2] method damaged]
                set what "Euler order with [dict get $e dev] ($row row, column $i) turned round at net $net"
                set done 1; break
            }
        }
    }
    if {!$done} { puts "FAIL: no shared net boundary to break in $name"; exit 2 }
}
validate_order $devs $order
set b [count_breaks [dict get $order columns]]
if {$b > $min} {
    puts "FAIL euler $name: $what: $b breaks, exhaustive minimum $min"
    exit 1
}
puts "euler $name: $what: $b breaks, exhaustive minimum $min ok"
