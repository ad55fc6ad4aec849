# Magic batch on the merged final GDS of the block.
# Env: ILS_GDS, ILS_TOP, ILS_MODE (drc | extract), ILS_OUT (extract: .spice)
# drc:     drc(full) over the whole top cell; prints "DRC TOP: N errors"
#          and one line per rule; exit 1 on errors.
# extract: extract do local; extract all; ext2spice lvs -> ILS_OUT.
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
  # Magic's count a whole number
  set style [drc list style]
  if {$style ne "drc(full)"} { puts "DRC $top: FAIL (style in force '$style', not drc(full))"; quit -noprompt; exit 1 }
  select top cell
  set b [box values]
  if {[llength $b] != 4 || [lindex $b 2] <= [lindex $b 0] || [lindex $b 3] <= [lindex $b 1]} {
    puts "DRC $top: FAIL (the checked area is empty: top cell box '$b')"; quit -noprompt; exit 1
  }
  puts "DRC $top: style drc(full), area $b"
  set n [drc list count total]
  if {![string is integer -strict $n]} { puts "DRC $top: FAIL (Magic's error count is '$n', not a number)"; quit -noprompt; exit 1 }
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
