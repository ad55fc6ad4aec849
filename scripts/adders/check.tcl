# A check of make test on the adders' bench results (tests/checks/55_adders.sh).
#
# Usage: tclsh scripts/adders/check.tcl DIR CORNER MV pass|fail ADDER...
#   DIR/CORNER_MV.result (scripts/adders/bench.tcl) must hold every ADDER,
#   each passing (every vector within 10 % of the rails) or, with fail,
#   failing.  Prints one line per adder (S7 and COUT delay of the longest
#   carry, the worst settle, energy, leakage) and a last line; exit 1 when
#   one is not as wanted.
#
#        tclsh scripts/adders/check.tcl --dc DIR CORNER MV ADDER...
#   DIR/dc_CORNER.result (scripts/adders/dcsweep.tcl): every ADDER's static
#   levels right at every 25 mV step from the top down to MV; prints where
#   each stops being right and whether it is wrong at MV - 25 (a wrong
#   static level fails with any settling time); exit 1 when not right down
#   to MV.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[lindex $argv 0] eq "--dc"} {
    set names [lassign [lrange $argv 1 end] dir corner mv]
    if {![llength $names] || ![string is integer -strict $mv]} { puts stderr "usage: tclsh scripts/adders/check.tcl --dc DIR CORNER MV ADDER..."; exit 2 }
    set f [file join $dir dc_$corner.result]
    if {![file exists $f]} { puts "FAIL: no $f"; exit 1 }
    set r [ils_read $f]
    set bad 0; set parts {}
    foreach n $names {
        if {![dict exists $r lowest $n]} { puts "FAIL: no $n in $f"; incr bad; continue }
        set low [dict get $r lowest $n]
        set below [expr {$mv - 25}]
        set bw [expr {$below >= 25 && ![dict get $r adder $n $below pass]}]
        puts "$n $corner: DC levels right from [dict get $r top] mV down to $low mV; at [expr {$mv - 25}] mV [expr {$bw ? "wrong ([lindex [dict get $r adder $n $below wrong] 0])" : "right"}]"
        if {$low eq "" || $low > $mv} { incr bad; puts "FAIL: $n DC levels wrong above $mv mV" }
        lappend parts "$n right down to $low mV, [expr {$bw ? "wrong" : "right"}] at $below mV"
    }
    puts [format "adders DC %s (ngspice %.1f s): %s" $corner [dict get $r seconds] [join $parts {; }]]
    exit [expr {$bad > 0 || [dict get $r composed]}]
}
if {[llength $argv] < 5} { puts stderr "usage: tclsh scripts/adders/check.tcl DIR CORNER MV pass|fail ADDER..."; exit 2 }
set adders_list [lassign $argv dir corner mv want]
if {$want ni {pass fail}} { puts stderr "check: want pass or fail, not '$want'"; exit 2 }
set f [file join $dir ${corner}_$mv.result]
if {![file exists $f]} { puts "FAIL: no $f"; exit 1 }
set r [ils_read $f]
set k [lsearch -index 2 [dict get $r sequence] longest]
set bad 0; set parts {}
foreach n $adders_list {
    if {![dict exists $r adder $n]} { puts "FAIL: no $n in $f"; incr bad; continue }
    set a [dict get $r adder $n]
    set x [dict get $a vectors $k]
    set ws 0; set wl ""
    dict for {j y} [dict get $a vectors] { if {[dict get $y settle] > $ws} { set ws [dict get $y settle]; set wl [lindex [dict get $r sequence] $j 3] } }
    set s7 [dict get $x delay s7]; set co [dict get $x delay cout]
    puts [format "%s %s %d mV %s: %s; longest carry S7 %s s, COUT %s s, energy %.4g fJ; worst settle %.4g s (%s); leakage %.4g pA (mean of %d states)" \
        $n $corner $mv [expr {[dict get $a pass] ? "passes" : "FAILS"}] \
        [expr {[dict get $a pass] ? "every output within 10 % of its rail" : [join [dict get $a fails] {; }]}] \
        [expr {$s7 eq "" ? "-" : [format %.4g $s7]}] [expr {$co eq "" ? "-" : [format %.4g $co]}] \
        [expr {[dict get $x energy] * 1e15}] $ws $wl [expr {[dict get $a leak_mean] * 1e12}] [dict size [dict get $a leak]]]
    if {[dict get $a pass] != ($want eq "pass")} { incr bad; puts "FAIL: $n at $corner $mv mV [expr {$want eq "pass" ? "fails" : "passes"}], want it to $want" }
    lappend parts "$n [expr {[dict get $a pass] ? "pass" : "fail"}]"
}
puts [format "adders %s %d mV (window %s s, ngspice %.1f s): %s%s" $corner $mv [dict get $r window] [dict get $r seconds] [join $parts {, }] \
    [expr {[dict get $r composed] ? " (rca composed: no routed block)" : ""}]]
exit [expr {$bad > 0 || [dict get $r composed]}]
