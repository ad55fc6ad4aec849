# Damage a COPY of a LEF: move every RECT of PIN in MACRO CELL by DX um.
# Usage: tclsh faults/lef_move.tcl IN.lef OUT.lef CELL PIN DX
# Prints "LEF fault: CELL/PIN: N rects moved by DX um" (exit 1 if none).
lassign $argv in out cell pin dx
set f [open $in]; set lines [split [read $f] \n]; close $f
set inMacro 0; set inPin 0; set n 0; set res {}
foreach l $lines {
    if {[regexp {^\s*MACRO\s+(\S+)} $l -> m]} { set inMacro [expr {$m eq $cell}] }
    if {$inMacro && [regexp {^\s*PIN\s+(\S+)} $l -> p]} { set inPin [expr {$p eq $pin}] }
    if {$inMacro && [regexp {^\s*END\s+(\S+)} $l -> p] && $p eq $pin} { set inPin 0 }
    if {$inMacro && $inPin && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> ind x1 y1 x2 y2]} {
        set l [format "%s%.3f %s %.3f %s ;" $ind [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
        incr n
    }
    lappend res $l
}
if {!$n} { puts "FAIL: no RECT of $cell/$pin in $in"; exit 1 }
# the damaged copy says what it is (a LEF comment line first)
set f [open $out w]; puts $f "# DELIBERATE TEST BUG (faults/lef_move.tcl): pin $pin of $cell moved by $dx um"; puts -nonewline $f [join $res \n]; close $f
puts "LEF fault: $cell/$pin: $n rects moved by $dx um"
