# A check of make test on the adders' bench results (tests/checks/55_adders.sh).
#
# Usage: tclsh scripts/adders/check.tcl DIR CORNER MV pass|fail ADDER...
#   DIR/CORNER_MV.result (scripts/adders/bench.tcl) must hold every ADDER,
#   each passing (every vector within 10 % of the rails) or, with fail,
#   failing.  Prints one line per adder (S7 and COUT delay of the longest
#   carry, the worst settle, energy, leakage) and a last line; exit 1 when
#   one is not as wanted.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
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
