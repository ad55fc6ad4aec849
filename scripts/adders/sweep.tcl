# The supply sweep of the adders' bench (make adders-sweep), one corner:
#   1. the static levels at every 25 mV from the corner's top (tt 1.8 V,
#      ss 1.6 V) down to 25 mV, every state of the sequence, every adder
#      (scripts/adders/dcsweep.tcl, one DC sweep a state: seconds);
#   2. the transient bench (scripts/adders/bench.tcl) at the top with the
#      full sequence (the worst-vector search), then with the named
#      vectors at 0.6 (tt) and 0.3 V and, for each adder, at its lowest supply
#      with right DC levels and 25 mV either side (a transient costs
#      minutes: it runs where the lowest supply is, the DC levels cover
#      every step of the grid);
#   3. for an adder whose transient fails above its lowest supply with
#      right static levels, the supplies between its lowest passing run
#      and its first failing one, halved on the 25 mV grid until 25 mV
#      apart (below).
# An adder's lowest supply (scripts/adders/report.tcl) is the lowest grid
# point L at which the transient ran and passed, with the transient passing
# at every supply it ran above L and the DC levels right at every 25 mV
# step from the top down to L.
#
# Usage: tclsh scripts/adders/sweep.tcl BUILD CORNER ?--out DIR? ?--chunk N? ?--adders A,...?
#   OUT defaults to BUILD/adders/sweep; N supplies a session (default 3);
#   --adders: the transient's adders (default rca,cla,rcalp,clalp,kit; the
#   DC part runs every adder of BUILD/adders/net).  Prints each step's time.
#   Exit 1 if a bench fails or an adder fails at the top.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc usage { } { puts stderr "usage: tclsh scripts/adders/sweep.tcl BUILD CORNER ?--out DIR? ?--chunk N? ?--adders A,...?"; exit 2 }
if {[llength $argv] < 2} usage
set argv [lassign $argv build corner]
if {![dict exists $adders::corners $corner]} usage
set build [file normalize $build]
set out [file join $build adders sweep]; set chunk 3; set tran_adders {rca cla rcalp clalp kit}
foreach {k v} $argv {
    switch -- $k {
        --out { set out [file normalize $v] }
        --chunk { if {![string is integer -strict $v] || $v < 1} usage; set chunk $v }
        --adders { set tran_adders [split $v ,] }
        default usage
    }
}
set tran_adders [lmap n $tran_adders {expr {[file exists [file join $build adders net adder_$n.spice]] ? $n : [continue]}}]
set top [expr {round([dict get $adders::corners $corner vnom] * 1000)}]
set here [file dirname [file normalize [info script]]]
file mkdir $out
proc step {what args} {
    global here
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh {*}$args 2>@1} text]
    puts $text
    if {$rc} { puts "FAIL sweep: $what"; exit 1 }
    puts [format "step: %s: %.1f s" $what [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
# the adders of LIST whose result at a supply is not there yet: a sweep
# stopped half-way goes on where it was, and a sweep of some adders
# (--adders) adds them to the results of the others (bench.tcl --merge:
# each adder keeps its own window, lib.tcl; adders with different windows
# run in sessions of their own)
proc missing {mv list} {
    global out corner
    set f [file join $out ${corner}_$mv.result]
    if {![file exists $f]} { return $list }
    set r [ils_read $f]
    lmap n $list {expr {[dict exists $r adder $n] ? [continue] : $n}}
}
proc done {mv} { global tran_adders; expr {![llength [missing $mv $tran_adders]]} }
set t0 [clock seconds]
if {![file exists [file join $out dc_$corner.result]]} {
    step "DC levels $corner" [file join $here dcsweep.tcl] $build $corner --out $out
}
set dc [ils_read [file join $out dc_$corner.result]]
set mvs {}
# 0.6 V at tt: the user's and the paper's other supply
foreach mv [expr {$corner eq "tt" ? {600 300} : {300}}] { if {$mv < $top} { lappend mvs $mv } }
foreach n $tran_adders {
    set low [dict get $dc lowest $n]
    if {$low eq ""} { puts "FAIL sweep: $n has no supply with right DC levels"; exit 1 }
    foreach mv [list [expr {$low + 25}] $low [expr {$low - 25}]] {
        if {$mv >= 25 && $mv < $top && $mv ni $mvs} { lappend mvs $mv }
    }
}
set mvs [lsort -integer -decreasing $mvs]
# the kit layout extracted joins at the top (its leakage and delay like
# for like)
set top_adders $tran_adders
if {[file exists [file join $build adders net adder_kitx.spice]] && "kitx" ni $top_adders} { lappend top_adders kitx }
set top_adders [missing $top $top_adders]
if {[llength $top_adders]} {
    step "transient $corner $top mV, full sequence" [file join $here bench.tcl] $build $corner $top --adders [join $top_adders ,] --vectors full --out $out --merge
}
# supplies grouped by the adders they lack, a chunk a session
set todo [dict create]
foreach mv $mvs { set l [missing $mv $tran_adders]; if {[llength $l]} { dict lappend todo $l $mv } }
dict for {list ms} $todo {
    while {[llength $ms]} {
        set part [lrange $ms 0 $chunk-1]; set ms [lrange $ms $chunk end]
        step "transient $corner [join $part ,] mV ([join $list ,])" [file join $here bench.tcl] $build $corner {*}$part --adders [join $list ,] --vectors short --out $out --merge
    }
}
# 3. An adder whose transient fails above its lowest supply with right
# static levels (its window too short there, as the lp adders' at tt
# 0.3 V): the supplies between its lowest passing run (every run above it
# passing) and the first failing one are halved on the 25 mV grid until
# the two are 25 mV apart, so that its lowest passing supply is found to a
# step.  Each refining supply runs the adders that need it (bench.tcl
# --merge keeps those a result there already holds).
proc ran {mv} {
    global out corner
    set f [file join $out ${corner}_$mv.result]
    expr {[file exists $f] ? [ils_read $f] : ""}
}
proc refine_need {} {
    global out corner tran_adders dc
    set need [dict create]
    set runs [dict create]
    foreach f [glob -nocomplain -directory $out ${corner}_*.result] {
        if {![regexp "/${corner}_(\\d+)\\.result\$" $f -> mv]} continue
        set r [ils_read $f]
        # a run below the adder's lowest supply with right static levels
        # counts as failing (no supply there can be its lowest)
        foreach n $tran_adders {
            if {![dict exists $r adder $n pass]} continue
            set dl [dict get $dc lowest $n]
            dict set runs $n $mv [expr {[dict get $r adder $n pass] && $dl ne "" && $mv >= $dl}]
        }
    }
    foreach n $tran_adders {
        if {![dict exists $runs $n]} continue
        set pass ""; set fail ""
        foreach mv [lsort -integer -decreasing [dict keys [dict get $runs $n]]] {
            if {[dict get $runs $n $mv]} { set pass $mv } else { set fail $mv; break }
        }
        if {$pass eq "" || $fail eq "" || $pass - $fail <= 25} continue
        dict lappend need [expr {$fail + 25 * (($pass - $fail) / 50)}] $n
    }
    return $need
}
for {set need [refine_need]} {[dict size $need]} {set need [refine_need]} {
    dict for {mv names} $need {
        step "transient $corner $mv mV (the lowest passing supply of [join [dict get $need $mv] {, }] between two runs)" \
            [file join $here bench.tcl] $build $corner $mv --adders [join $names ,] --vectors short --out $out --merge
    }
}
puts "SWEEP $corner: done in [expr {[clock seconds] - $t0}] s"
