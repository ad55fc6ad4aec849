# The library's cells, in manifest order (cells/cells.tcl), one line:
# the Makefile reads its list from here rather than repeating it.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src function.tcl]
source [file join $root cells cells.tcl]
puts [dict keys $::declared]
