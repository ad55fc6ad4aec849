# C-only Magic extraction of ILS_BUILD/mag/ILS_CELL.mag into
# ILS_OUT/CELL.spice (a .subckt; for the characteriser when
# checks/extract_rc.sh is not there).  extract all; ext2spice cthresh 0.
source [file join [file dirname [info script]] common.tcl]
ils_setup
set cell $env(ILS_CELL)
set out [file normalize $env(ILS_OUT)]
file mkdir $out
load $cell
select top cell
extract path $out
cd $out
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $out/$cell.spice
if {[file exists $out/$cell.spice]} { puts "EXT $cell: ok $out/$cell.spice" } else { puts "FAIL: EXT $cell: no netlist"; exit 1 }
exit 0
