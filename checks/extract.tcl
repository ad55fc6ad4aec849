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
# "extract all" writes .ext next to the .mag unless "extract path" is set;
# ext2spice reads .ext from the cwd (silently writes nothing if absent).
extract path $out
cd $out
extract all
ext2spice lvs
ext2spice -o $out/$cell.ext.spice
if {[file exists $out/$cell.ext.spice]} {
    puts "EXT $cell: ok $out/$cell.ext.spice"
} else {
    puts "FAIL: EXT $cell: no netlist written"
    exit 1
}
exit 0
