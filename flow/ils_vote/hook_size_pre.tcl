# PRE_REPAIR_TIMING_POST_PLACE hook of ils_vote (config.mk): the resizer's
# repair_timing after detailed placement may size the instances that
# instances.txt marks "sized" (u_wake, issue 15), each only within its own
# ils_hd family: the cells of the ils_hd Liberty with its cell_footprint.
# Every other ils_hd cell stays dont_use (this stage of ORFS does not set
# DONT_USE_CELLS itself; resize.tcl and global_route.tcl do) and every
# other ils_hd instance dont_touch.  hook_size_post.tcl sets dont_touch
# again; checks/block_check.sh instances holds the result to the family.
source [file join [file dirname [info script]] .. common hook_pad.tcl]
set ils_lib ""
foreach l $::env(ADDITIONAL_LIBS) { if {[string match *ils_hd__* [file tail $l]]} { set ils_lib $l } }
if {$ils_lib eq ""} { error "ils: no ils_hd Liberty in ADDITIONAL_LIBS" }
# cell -> cell_footprint, from the Liberty
set ils_fp [dict create]
set h [open $ils_lib]; set cell ""
while {[gets $h line] >= 0} {
  if {[regexp {^\s*cell \("([^"]+)"\)} $line -> cell]} continue
  if {[regexp {^\s*cell_footprint : "([^"]+)"} $line -> fp]} { dict set ils_fp $cell $fp }
}
close $h
set_dont_use $::env(DONT_USE_CELLS)
set h [open [file join [file dirname [info script]] instances.txt]]
while {[gets $h line] >= 0} {
  if {[string index [string trim $line] 0] eq "#" || [llength $line] != 3 || [lindex $line 2] ne "sized"} continue
  lassign $line name cell
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL" || [[$inst getMaster] getName] ne $cell} { error "ils: no instance $name of $cell to size" }
  set fam [dict keys [dict filter $ils_fp value [dict get $ils_fp $cell]]]
  unset_dont_use [get_lib_cells $fam]
  $inst setDoNotTouch 0
  puts "ils: $name ($cell) may be sized within [dict get $ils_fp $cell]: $fam"
}
close $h
