# Library GDS: every cell placed side by side under a top cell ils_hd,
# written to ILS_BUILD/gds/ils_hd.gds.  Env: ILS_BUILD, ILS_CELLS.
source [file join [file dirname [info script]] common.tcl]
ils_setup
load ils_hd -silent
set x 0
foreach c $env(ILS_CELLS) { set x [expr {$x + [ils_place $c $x 0] + 92}] }
select top cell
gds write [file normalize $env(ILS_BUILD)/gds/ils_hd.gds]
puts "EXT library: ok [llength $env(ILS_CELLS)] cells"
quit -noprompt
