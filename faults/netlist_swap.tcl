# Usage: tclsh faults/netlist_swap.tcl IN.v OUT.v INSTANCE PIN1 PIN2
# Writes OUT.v: the Verilog netlist IN.v with the nets on PIN1 and PIN2 of
# INSTANCE exchanged (fault 13: a threshold gate's weight-2 input swapped
# with a weight-1 input in the routed netlist).  Prints what it changed;
# a one-line error and exit 1 if the instance or a pin is not there once.
lassign $argv in out inst p1 p2
if {[llength $argv] != 5} { puts stderr "usage: tclsh faults/netlist_swap.tcl IN.v OUT.v INSTANCE PIN1 PIN2"; exit 2 }
if {[catch {set f [open $in]; set text [read $f]; close $f} err]} { puts "FAIL netlist_swap: $err"; exit 1 }
# the instance statement: "CELL INSTANCE ( ... );" (instance names of the
# routed netlist are plain identifiers here: u_cla_*)
set re "(\\m\[A-Za-z_\]\[A-Za-z0-9_\]*\\s+[string map {\\ \\\\} $inst]\\s*\\()(\[^;\]*)(\\)\\s*;)"
set n [regexp -all -indices -- $re $text]
if {$n != 1} { puts "FAIL netlist_swap: instance $inst found $n times in $in"; exit 1 }
regexp -indices -- $re $text all head body tail
set conns [string range $text {*}$body]
foreach p [list $p1 $p2] {
    set pre "\\.$p\\s*\\(\\s*(\[^()\]*?)\\s*\\)"
    if {[regexp -all -- $pre $conns] != 1} { puts "FAIL netlist_swap: pin $p of $inst not connected once in $in"; exit 1 }
    regexp -- $pre $conns -> net($p)
}
# swap with placeholders so that one net never replaces the other twice
set new [regsub -- "\\.$p1\\s*\\(\[^()\]*\\)" $conns "\x01"]
set new [regsub -- "\\.$p2\\s*\\(\[^()\]*\\)" $new "\x02"]
set new [string map [list "\x01" ".$p1\($net($p2)\)" "\x02" ".$p2\($net($p1)\)"] $new]
set text [string replace $text {*}$body $new]
# the damaged copy says what it is (a Verilog comment first)
set f [open $out w]; puts $f "// DELIBERATE TEST BUG (faults/netlist_swap.tcl): $inst's pins $p1 and $p2 exchanged"; puts -nonewline $f $text; close $f
puts "$inst: .${p1}($net($p1)) .${p2}($net($p2)) -> .${p1}($net($p2)) .${p2}($net($p1))"
