# POST_GLOBAL_ROUTE hook of ils_vote (config.mk): what the resizer made of
# the sized instances (hook_size_pre.tcl), then every ils_hd instance
# dont_touch again
source [file join [file dirname [info script]] .. common ils_touch.tcl]
set h [open [file join [file dirname [info script]] instances.txt]]
while {[gets $h line] >= 0} {
  if {[string index [string trim $line] 0] eq "#" || [llength $line] != 3 || [lindex $line 2] ne "sized"} continue
  set inst [[ord::get_db_block] findInst [lindex $line 0]]
  puts "ils: [lindex $line 0] written [lindex $line 1], after global route [expr {$inst eq "NULL" ? "gone" : [[$inst getMaster] getName]}]"
}
close $h
ils_dont_touch 1
