# PRE_GLOBAL_ROUTE hook of ils_vote (config.mk): the resizer's repair_design
# and repair_timing after global route (ORFS global_route.tcl, with global
# route parasitics) may size the instances that instances.txt marks "sized"
# (u_wake), each only within its own ils_hd family: the cells of
# the ils_hd Liberty with its cell_footprint.  global_route.tcl sets
# dont_use from DONT_USE_CELLS after this hook, so the hook narrows this
# stage's copy of it: every ils_hd cell stays dont_use but that family's,
# and every other ils_hd instance stays dont_touch.  hook_size_post.tcl
# sets dont_touch again; checks/block_check.sh instances holds the result
# to the family.
source [file join [file dirname [info script]] .. common hook_pad.tcl]
set ils_lib ""
foreach v {ADDITIONAL_LIBS LIB_FILES} {
  if {$ils_lib ne "" || ![info exists ::env($v)]} continue
  foreach l $::env($v) { if {[string match ils_hd__* [file tail $l]]} { set ils_lib $l } }
}
if {$ils_lib eq ""} { error "ils: no ils_hd Liberty in ADDITIONAL_LIBS or LIB_FILES" }
# cell -> cell_footprint, from the Liberty
set ils_fp [dict create]
set h [open $ils_lib]; set cell ""
while {[gets $h line] >= 0} {
  if {[regexp {^\s*cell \("([^"]+)"\)} $line -> cell]} continue
  if {[regexp {^\s*cell_footprint : "([^"]+)"} $line -> fp]} { dict set ils_fp $cell $fp }
}
close $h
set ils_sizable {}
set h [open [file join [file dirname [info script]] instances.txt]]
while {[gets $h line] >= 0} {
  if {[string index [string trim $line] 0] eq "#" || [llength $line] != 3 || [lindex $line 2] ne "sized"} continue
  lassign $line name cell
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL" || [[$inst getMaster] getName] ne $cell} { error "ils: no instance $name of $cell to size" }
  if {![dict exists $ils_fp $cell]} { error "ils: $cell has no cell_footprint in $ils_lib" }
  set fam [dict keys [dict filter $ils_fp value [dict get $ils_fp $cell]]]
  lappend ils_sizable {*}$fam
  $inst setDoNotTouch 0
  puts "ils: $name ($cell) may be sized within [dict get $ils_fp $cell]: $fam"
}
close $h
# DONT_USE_CELLS with each ils_hd pattern expanded to its cells, less the
# families above
set dont_use {}
foreach pat $::env(DONT_USE_CELLS) {
  if {![string match ils_hd__* $pat]} { lappend dont_use $pat; continue }
  foreach c [lsearch -all -inline -glob [dict keys $ils_fp] $pat] {
    if {$c ni $ils_sizable} { lappend dont_use $c }
  }
}
set ::env(DONT_USE_CELLS) [join $dont_use]
puts "ils: dont_use for global route: [llength $dont_use] cells and patterns, every ils_hd cell but [lsort -unique $ils_sizable]"
