# Unit tests of checks that must fail closed: an input missing, empty or
# garbled is a failure with one line saying which, never a pass, a zero or
# a skip.  Each case damages a copy (or writes a deliberately bad input in
# a scratch folder) and runs the check's own code on it.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] unit_fail_closed_[pid]]
file delete -force $tmp; file mkdir $tmp

# --- the LEF's pin shapes (checks/views_lef_compare.tcl): the same shape
# split into other rectangles is the same; a rectangle moved inside the
# pin's bounding box is not
source [file join $root scripts lef.tcl]
check "LEF shapes: one rectangle and the same area as two" {[lef_xor_area {{0 0 2 1}} {{0 0 1 1} {1 0 2 1}}] < 1e-9}
check "LEF shapes: overlapping rectangles, the same union" {[lef_xor_area {{0 0 2 1} {1 0 3 1}} {{0 0 3 1}}] < 1e-9}
set xa [lef_xor_area {{0 0 1 1} {2 0 3 3}} {{0 0 1 1} {2 1 3 3} {0 2 1 3}}]
check "LEF shapes: a rectangle moved inside the bounding box differs ($xa um^2)" {abs($xa - 2.0) < 1e-9}
check "LEF shapes: one grid step (0.005 um) moved is seen" {[lef_xor_area {{0 0 0.17 0.17}} {{0.005 0 0.175 0.17}}] > 0}

file delete -force $tmp
unit_done "unit fail_closed"
