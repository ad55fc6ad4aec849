# A layout with met1 straps, for the met1 sign-off check
# (tests/checks/25_met1.sh): maj3_1's order B A A C C B Xb in 8 sites
# without short contact strips, which li1 alone cannot route (a unit test
# says so), routed with met1 straps allowed, drawn by Magic into
# BUILD/met1 under the cell's own name, so the usual DRC, extraction and
# LVS scripts check it against the cell's xschem netlist.
# Usage: tclsh checks/met1_build.tcl BUILD
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src ilsynth.tcl]
source [file join $root cells cells.tcl]
set build [lindex $argv 0]
set name ils_hd__maj3_1
set f [open [file join $build netlist $name.spice]]; set text [read $f]; close $f
set cell [fold_devices [check_cell [parse_spice $text $name] [cell_function $name]]]
set var ""
foreach v [order_variants [dict get $cell devices] [cell_order [dict get $cell devices]] 240] {
    if {[lmap c [dict get $v columns] {dict get $c gate}] eq "B A A C C B Xb"} { set var $v }
}
if {$var eq ""} { puts "FAIL met1: no order B A A C C B Xb"; exit 1 }
set place [place_cell $cell $var {} 0 0 0]
dict set place met1 1
set routed [route_cell $cell $place 8 1]
set nv [dict size [dict get $routed jump m1vias]]
if {$nv == 0} { puts "FAIL met1: routed without a met1 strap"; exit 1 }
set out [file join $build met1]
foreach d {mag gds magic netlist} { file mkdir [file join $out $d] }
file copy -force [file join $build netlist $name.spice] [file join $out netlist $name.spice]
set script [magic_script $cell $place $routed [cell_function $name] \
    [file normalize [file join $out mag]] [file normalize [file join $out gds]]]
set sf [file join $out magic $name.tcl]
set f [open $sf w]; puts $f $script; close $f
run_magic $sf [file join $out magic $name.log]
if {![file exists [file join $out gds $name.gds]]} { puts "FAIL met1: magic wrote no GDS"; exit 1 }
gds_fixed_dates [file join $out gds $name.gds]
puts "met1: $name in [dict get $place sites] sites with $nv mcons on [llength [lsort -unique [lmap {kj n} [dict get $routed jump m1] {lindex [split $kj ,] 1}]]] met1 rows -> $out"
