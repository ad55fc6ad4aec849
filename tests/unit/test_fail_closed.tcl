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

# --- port order beyond LVS: a cell instantiated by position (its CDL
# .SUBCKT line, its Verilog module with power pins) must see the same port
# order in both; the cell LVS holds the schematic's to the layout's, and
# views_same holds lib/ils_hd.cdl to the schematic netlists.  (LEF and
# Liberty name their pins: no tool connects them by position.)
proc cdl_ports {text} {
    set d [dict create]
    foreach {- c ports} [regexp -all -line -inline {^\.SUBCKT (\S+) (.*)$} $text] { dict set d $c [regexp -all -inline {\S+} $ports] }
    return $d
}
proc verilog_ports {text} {
    set d [dict create]
    foreach {- c ports} [regexp -all -inline {module (\S+) \(\n`ifdef USE_POWER_PINS\n([^\n]*)\n} $text] { dict set d $c [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $ports] }
    return $d
}
proc port_order_problems {cdl v} {
    set bad {}
    dict for {c p} $cdl {
        if {![dict exists $v $c]} { lappend bad "$c: no Verilog module"; continue }
        if {[dict get $v $c] ne $p} { lappend bad "$c: CDL ($p) vs Verilog ([dict get $v $c])" }
    }
    if {![dict size $cdl]} { lappend bad "no .SUBCKT in the CDL" }
    return $bad
}
set cdlp [cdl_ports [readf [file join $root lib ils_hd.cdl]]]
set vp [verilog_ports [readf [file join $root lib ils_hd.v]]]
set pb [port_order_problems $cdlp $vp]
check "every cell's port order is the same in lib/ils_hd.cdl and lib/ils_hd.v ([dict size $cdlp] cells; [join $pb {; }])" {[llength $pb] == 0 && [dict size $cdlp] >= 38}
# a deliberate test bug: a copy of the CDL with two ports of fa_1 swapped
set swapped [string map {".SUBCKT ils_hd__fa_1 A B CIN COUT SUM" ".SUBCKT ils_hd__fa_1 A B CIN SUM COUT"} [readf [file join $root lib ils_hd.cdl]]]
set pb2 [port_order_problems [cdl_ports $swapped] $vp]
check "a CDL with two ports of fa_1 swapped is found ($pb2)" {[llength $pb2] == 1 && [string match "ils_hd__fa_1: *" [lindex $pb2 0]]}

file delete -force $tmp
unit_done "unit fail_closed"
