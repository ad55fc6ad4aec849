# The supply sweep of the adders' bench (make adders-sweep): tt from 1.8 V
# and ss from 1.6 V down in 25 mV steps, each adder until it fails (a
# supply below the first failure is not run for it: the lowest supply is
# the lowest of the grid from which every higher one passes).
#
# Usage: tclsh scripts/adders/sweep.tcl BUILD CORNER ?--out DIR? ?--chunk N? ?--adders A,...?
#   Runs scripts/adders/bench.tcl on N supplies at a time (one ngspice
#   session each, default 4), the full vector sequence at the first supply
#   (the worst-vector search), the issue's vectors below; OUT defaults to
#   BUILD/adders/sweep.  Prints each step's time.  Exit 1 if a bench fails
#   or an adder fails at the first supply.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc usage {} { puts stderr "usage: tclsh scripts/adders/sweep.tcl BUILD CORNER ?--out DIR? ?--chunk N? ?--adders A,...?"; exit 2 }
if {[llength $argv] < 2} usage
set argv [lassign $argv build corner]
if {![dict exists $adders::corners $corner]} usage
set out [file join [file normalize $build] adders sweep]; set chunk 4
set alive {}
foreach n $adders::names { if {[file exists [file join $build adders net adder_$n.spice]]} { lappend alive $n } }
foreach {k v} $argv {
    switch -- $k {
        --out { set out [file normalize $v] }
        --chunk { if {![string is integer -strict $v] || $v < 1} usage; set chunk $v }
        --adders { set alive [split $v ,] }
        default usage
    }
}
set top [expr {round([dict get $adders::corners $corner vnom] * 1000)}]
set here [file dirname [file normalize [info script]]]
proc bench {args} {
    global here build out corner
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh [file join $here bench.tcl] $build $corner {*}$args --out $out 2>@1} text]
    puts $text
    if {$rc} { puts "FAIL sweep: bench $corner $args"; exit 1 }
    puts [format "step: sweep %s %s: %.1f s" $corner [join $args] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
proc verdicts {mvs} {
    global out corner alive
    set failed {}
    foreach mv $mvs {
        set r [ils_read [file join $out ${corner}_$mv.result]]
        foreach n $alive {
            if {$n ni $failed && ![dict get $r adder $n pass]} { lappend failed $n; puts "sweep $corner: $n fails at $mv mV: [join [dict get $r adder $n fails] {; }]" }
        }
    }
    return $failed
}
file mkdir $out
set t0 [clock seconds]
bench $top --adders [join $alive ,] --vectors full
set failed [verdicts $top]
if {[llength $failed]} { puts "FAIL sweep: [join $failed] fail at $top mV"; exit 1 }
set mv [expr {$top - 25}]
while {[llength $alive] && $mv >= 25} {
    set mvs {}
    for {set i 0} {$i < $chunk && $mv >= 25} {incr i} { lappend mvs $mv; incr mv -25 }
    bench {*}$mvs --adders [join $alive ,] --vectors short
    # an adder that fails at a supply of this chunk leaves the sweep (its
    # results at lower supplies of the chunk are kept but not counted)
    set failed {}
    foreach m $mvs {
        foreach n [verdicts $m] { if {$n ni $failed} { lappend failed $n } }
        set alive [lmap n $alive {expr {$n in $failed ? [continue] : $n}}]
    }
}
puts "SWEEP $corner: done in [expr {[clock seconds] - $t0}] s"
