# Extract ILS_BUILD/mag/ILS_CELL.mag to ILS_BUILD/lvs/CELL.ext.spice (LVS
# netlist, no parasitics).  .ext files also go to ILS_BUILD/lvs.
source [file join [file dirname [info script]] common.tcl]
ils_setup
set cell $env(ILS_CELL)
set out [file normalize $env(ILS_BUILD)/lvs]
file mkdir $out
puts "\[extract\] $cell ..."
load $cell
select top cell
# a .mag that Magic could not read (a format error) loads as a new, empty
# cell: the cell must carry its FIXED_BBOX, as every generated cell does
if {[catch {property FIXED_BBOX} fb] || [llength $fb] != 4} {
    puts "FAIL: EXT $cell: the loaded cell has no FIXED_BBOX (an unreadable or empty .mag?)"; exit 1
}
# "extract all" writes .ext next to the .mag unless "extract path" is set;
# ext2spice reads .ext from the cwd (silently writes nothing if absent).
extract path $out
cd $out
extract all
ext2spice lvs
ext2spice -o $out/$cell.ext.spice
if {[file exists $out/$cell.ext.spice]} {
    # and the netlist holds devices
    set h [open $out/$cell.ext.spice]; set t [read $h]; close $h
    set ndev [llength [regexp -all -line -inline {^[XxMm]\S*\s} $t]]
    if {!$ndev} { puts "FAIL: EXT $cell: the netlist holds no device"; exit 1 }
    puts "EXT $cell: ok $out/$cell.ext.spice ($ndev devices)"
} else {
    puts "FAIL: EXT $cell: no netlist written"
    exit 1
}
exit 0
