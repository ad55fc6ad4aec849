# Magic drc(full) of one cell between two tap cells: tap | CELL | tap.
# Env: ILS_BUILD, ILS_CELL.  Exit status 1 if errors, 2 on setup failure.
source [file join [file dirname [info script]] common.tcl]
ils_setup
set cell $env(ILS_CELL)
puts "\[drc\] $cell ..."
load ils_drc_tapped_top -silent
ils_row [list [list $ils_tap ""] [list $cell ""] [list $ils_tap ""]] 0 0
set n [ils_drc "$cell tapped"]
exit [expr {$n > 0}]
