# Assertions for the unit tests: check NAME COND, fails NAME SCRIPT PATTERN
# (the script must raise an error matching PATTERN).  Counts in ::pass and
# ::fail; unit_done LABEL prints "LABEL: N passed, M failed" and exits.
set pass 0; set fail 0
proc check {name cond} {
    if {[uplevel 1 [list expr $cond]]} { incr ::pass } else { incr ::fail; puts "FAIL: $name" }
}
proc fails {name script pattern} {
    if {[catch {uplevel 1 $script} msg] && [string match $pattern $msg]} { incr ::pass } else {
        incr ::fail; puts "FAIL: $name (got: $msg)"
    }
}
proc unit_done {label} {
    puts "$label: $::pass passed, $::fail failed"
    exit [expr {$::fail > 0}]
}

# Routing grid check shared by the tests: pairs of 8-neighbouring li1
# nodes owned by two nets (li.3 is kept by construction when there are none)
proc grid_clashes {grid} {
    set clash 0
    dict for {key net} $grid {
        lassign [split $key ,] k j
        foreach {dk dj} {1 0 0 1 1 1 1 -1} {
            set k2 [expr {$k+$dk}],[expr {$j+$dj}]
            if {[dict exists $grid $k2] && [dict get $grid $k2] ne $net} { incr clash }
        }
    }
    return $clash
}

# File and command helpers for the tests that run the project's scripts:
# readf F, writef F TEXT, run_cmd CMD... -> {rc output} (stderr with stdout)
proc readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc run_cmd {args} { list [catch {exec {*}$args 2>@1} out] $out }
