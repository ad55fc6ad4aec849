# The bench's soundness check (like for like, specification S1.2): the kit's inv_1, simulated from its
# own layout extracted like ours (checks/extract_kit_rc.sh) and from the
# kit's SPICE netlist in the same session (scripts/sim/sim.tcl, cell
# "sanity"), must agree at tt: mean standby leakage over the input states
# within LIMIT (5 %).  At tt junction leakage, which the netlist lacks, is
# negligible; a larger gap means the extraction or the bench is wrong.
#
# Usage: tclsh scripts/sim/kit_agree.tcl RESULT ?LIMIT_PCT?
#   RESULT: BUILD/sim/tt.result.  Prints one line with the number; exit 1
#   when over the limit or when the result lacks the pair.
source [file join [file dirname [file normalize [info script]]] common.tcl]
lassign $argv f limit
if {$f eq ""} { puts stderr "usage: tclsh scripts/sim/kit_agree.tcl RESULT ?LIMIT_PCT?"; exit 2 }
if {$limit eq ""} { set limit 5.0 }
if {![file exists $f]} { puts "FAIL: no $f (scripts/sim/sim.tcl)"; exit 1 }
set r [ils_read $f]
if {[dict get $r corner] ne "tt"} { puts "FAIL: $f is corner [dict get $r corner], the check is at tt"; exit 1 }
set sum [dict create kit 0.0 kitx 0.0]; set n [dict create kit 0 kitx 0]
set per {}
dict for {id s} [dict get $r static] {
    if {[dict get $s cell] ne "sanity"} continue
    dict set sum [dict get $s kind] [expr {[dict get $sum [dict get $s kind]] + [dict get $s total]}]
    dict incr n [dict get $s kind]
    dict set per [ils_state_label [dict get $s state]] [dict get $s kind] [dict get $s total]
}
if {[dict get $n kit] == 0 || [dict get $n kit] != [dict get $n kitx]} {
    puts "FAIL: $f holds [dict get $n kit] netlist and [dict get $n kitx] extracted states of the kit's inv_1"; exit 1
}
set mk [expr {[dict get $sum kit] / [dict get $n kit]}]
set mx [expr {[dict get $sum kitx] / [dict get $n kitx]}]
set dev [expr {100.0 * ($mx - $mk) / $mk}]
set states [join [lmap {st v} $per {format "%s %.3f/%.3f pA" $st [expr {[dict get $v kitx]*1e12}] [expr {[dict get $v kit]*1e12}]}] ", "]
set line [format "kit inv_1 at tt, extracted vs netlist: mean %.3f vs %.3f pA, %+.2f %% (limit %g %%; %s)" \
    [expr {$mx*1e12}] [expr {$mk*1e12}] $dev $limit $states]
if {abs($dev) > $limit} { puts "FAIL: $line"; exit 1 }
puts $line
