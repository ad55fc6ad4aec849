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
#
#        tclsh scripts/adders/check.tcl --leak DIR CORNER MV ADDER...
#   every ADDER's standby leakage in DIR/CORNER_MV.result (an op-only adder
#   of bench.tcl --op-only, or one with a transient): present, positive,
#   one figure a state, the op's output levels right in every state; exit 1
#   when not.
#
#        tclsh scripts/adders/check.tcl --record TSV DIR CORNER MV ADDER...
#   the longest carry of every ADDER in DIR/CORNER_MV.result as a row of
#   TSV (appended; header adder, corner, mv, pass, settle_s, window_s
#   written when TSV is new): a failing adder is a result for the list of
#   figures not yet met (scripts/unmet.tcl, adders stat rc_lowest), not a
#   failure here; exit 1 only when the result is missing or garbled or an
#   ADDER is not in it.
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
if {[lindex $argv 0] eq "--leak"} {
    set names [lassign [lrange $argv 1 end] dir corner mv]
    if {![llength $names]} { puts stderr "usage: tclsh scripts/adders/check.tcl --leak DIR CORNER MV ADDER..."; exit 2 }
    set f [file join $dir ${corner}_$mv.result]
    if {![file exists $f]} { puts "FAIL: no $f"; exit 1 }
    set r [ils_read $f]
    if {[catch {dict get $r adder}] || [catch {dict get $r states} states]} { puts "FAIL: $f is not an adders bench result"; exit 1 }
    set bad 0; set parts {}
    foreach n $names {
        if {![dict exists $r adder $n leak_mean] || ![dict exists $r adder $n leak]} { puts "FAIL: no leakage of $n in $f"; incr bad; continue }
        set a [dict get $r adder $n]
        set lm [dict get $a leak_mean]
        if {![string is double -strict $lm] || $lm <= 0} { puts "FAIL: $n leakage '$lm' is not a positive number"; incr bad; continue }
        if {[dict size [dict get $a leak]] != [llength $states]} { puts "FAIL: $n has [dict size [dict get $a leak]] leakage states, want [llength $states]"; incr bad }
        if {[llength [dict get $a op_wrong]]} { puts "FAIL: $n op levels wrong: [join [dict get $a op_wrong] {; }]"; incr bad }
        puts [format "%s %s %d mV: standby leakage %.4g pA (mean of %d states%s)" $n $corner $mv [expr {$lm * 1e12}] [dict size [dict get $a leak]] \
            [expr {[dict exists $a op_only] ? ", op only" : ""}]]
        lappend parts [format "%s %.3g pA" $n [expr {$lm * 1e12}]]
    }
    puts "adders leakage $corner $mv mV: [join $parts {, }]"
    exit [expr {$bad > 0}]
}
if {[lindex $argv 0] eq "--record"} {
    set names [lassign [lrange $argv 1 end] tsv dir corner mv]
    if {![llength $names]} { puts stderr "usage: tclsh scripts/adders/check.tcl --record TSV DIR CORNER MV ADDER..."; exit 2 }
    set f [file join $dir ${corner}_$mv.result]
    if {![file exists $f]} { puts "FAIL: no $f"; exit 1 }
    set r [ils_read $f]
    if {[catch {dict get $r sequence} seq] || [catch {dict get $r adder}]} { puts "FAIL: $f is not an adders bench result"; exit 1 }
    set k [lsearch -index 2 $seq longest]
    set rows {}
    foreach n $names {
        if {![dict exists $r adder $n pass] || ![dict exists $r adder $n vectors $k settle]} { puts "FAIL: no longest carry of $n in $f"; exit 1 }
        set a [dict get $r adder $n]
        set w [adders::window_of $r $n]
        set st [dict get $a vectors $k settle]
        lappend rows [join [list $n $corner $mv [dict get $a pass] [format %.4g $st] $w] \t]
        puts [format "%s %s %d mV: longest carry %s, settles %.4g s into its %s s window%s" $n $corner $mv \
            [expr {[dict get $a pass] ? "passes" : "FAILS"}] $st $w [expr {[dict get $a pass] ? "" : " ([join [dict get $a fails] {; }]): a row of reports/unmet.md (adders_rc_lowest)"}]]
    }
    set new [expr {![file exists $tsv]}]
    set h [open $tsv a]
    if {$new} { puts $h [join {adder corner mv pass settle_s window_s} \t] }
    puts $h [join $rows \n]; close $h
    puts "recorded in $tsv: [join $names {, }]"
    exit 0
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
    if {![dict exists $r adder $n pass]} { puts "FAIL: no transient of $n in $f (leakage ops alone)"; incr bad; continue }
    set a [dict get $r adder $n]
    set x [dict get $a vectors $k]
    set ws 0; set wl ""
    dict for {j y} [dict get $a vectors] { if {[dict get $y settle] > $ws} { set ws [dict get $y settle]; set wl [lindex [dict get $r sequence] $j 3] } }
    set s7 [dict get $x delay s7]; set co [dict get $x delay cout]
    puts [format "%s %s %d mV (window %s s) %s: %s; longest carry S7 %s s, COUT %s s, energy %.4g fJ; worst settle %.4g s (%s); leakage %.4g pA (mean of %d states)" \
        $n $corner $mv [adders::window_of $r $n] [expr {[dict get $a pass] ? "passes" : "FAILS"}] \
        [expr {[dict get $a pass] ? "every output within 10 % of its rail" : [join [dict get $a fails] {; }]}] \
        [expr {$s7 eq "" ? "-" : [format %.4g $s7]}] [expr {$co eq "" ? "-" : [format %.4g $co]}] \
        [expr {[dict get $x energy] * 1e15}] $ws $wl [expr {[dict get $a leak_mean] * 1e12}] [dict size [dict get $a leak]]]
    if {[dict get $a pass] != ($want eq "pass")} { incr bad; puts "FAIL: $n at $corner $mv mV [expr {$want eq "pass" ? "fails" : "passes"}], want it to $want" }
    lappend parts "$n [expr {[dict get $a pass] ? "pass" : "fail"}]"
}
puts [format "adders %s %d mV (windows %s s, ngspice %.1f s): %s%s" $corner $mv [join [lsort -unique [lmap n $adders_list {expr {[dict exists $r adder $n] ? [adders::window_of $r $n] : [continue]}}]] ,] [dict get $r seconds] [join $parts {, }] \
    [expr {[dict get $r composed] ? " (rca composed: no routed block)" : ""}]]
exit [expr {$bad > 0 || [dict get $r composed]}]
