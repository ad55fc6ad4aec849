# Magic batch on the merged final GDS of the block.
# Env: ILS_GDS, ILS_TOP, ILS_MODE (drc | extract), ILS_OUT (extract: .spice)
# drc:     drc(full) over the whole top cell; prints "DRC TOP: N errors"
#          and one line per rule; exit 1 on errors.
# extract: extract do local; extract all; ext2spice lvs -> ILS_OUT.
source [file join [file dirname [info script]] common.tcl]
set gds $env(ILS_GDS); set top $env(ILS_TOP); set mode $env(ILS_MODE)
drc off
gds readonly true
gds rescale false
gds read $gds
load $top -silent
select top cell
if {$mode eq "drc"} {
  puts "\[drc\] $top ($gds) ..."
  drc style drc(full)
  drc on
  drc check
  drc catchup
  # the proof that it ran: drc(full) in force, a non-empty top cell, and
  # Magic's count a whole number (checks/common.tcl)
  ils_drc_ran $top
  set n [ils_drc_count $top]
  puts "DRC $top: $n errors"
  if {$n > 0} {
    foreach {why boxes} [drc listall why] { puts "  [llength $boxes]  $why" }
  }
  quit -noprompt
  exit [expr {$n > 0}]
} else {
  puts "\[extract\] $top ..."
  set dir [file dirname $env(ILS_OUT)]
  extract path $dir
  extract no all
  extract do local
  extract all
  ext2spice lvs
  ext2spice -p $dir -o $env(ILS_OUT)
  if {![file exists $env(ILS_OUT)]} { puts "EXT $top: FAIL (no $env(ILS_OUT))"; exit 1 }
  puts "EXT $top: ok $env(ILS_OUT)"
  quit -noprompt
}
