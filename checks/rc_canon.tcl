# Magic lists parasitic R and C in an order that depends on its memory
# layout, which the environment (paths, variables) moves even with address
# randomisation off; ngspice's results then differ in the sixth digit.
# Magic also sums a parasitic capacitance in that order, so its last digit
# (0.01 aF) can move too: capacitances are given to 1 aF.  Each element
# kind is put in one canonical order (plain Tcl: Magic's extract_rc.tcl
# and tests/unit/test_views.tcl source it): sorted by its nodes and value,
# and numbered in that order.
proc canonical_rc {text} {
    set lines [split $text \n]
    foreach kind {C R} {
        set at {}; set body {}
        set i 0
        foreach line $lines {
            if {[regexp "^${kind}\\d+ " $line]} {
                set b [lrange $line 1 end]
                if {$kind eq "C" && [regexp {^([0-9.eE+-]+)f$} [lindex $b 2] -> v]} {
                    lset b 2 [format %.3ff $v]
                }
                lappend at $i; lappend body $b
            }
            incr i
        }
        set n 0
        foreach i $at b [lsort $body] { lset lines $i "$kind$n $b"; incr n }
    }
    return [join $lines \n]
}
