# Damage a COPY of a Liberty file: scale every value of one delay table
# (TABLE, e.g. cell_rise) of the first timing group of RELATED in CELL by
# FACTOR (default 0.5: halved).
# Usage: tclsh faults/lib_halve.tcl IN.lib OUT.lib CELL RELATED TABLE ?FACTOR?
# Prints "LIB fault: ..." (exit 1 if the table is not found).
lassign $argv in out cell rel table factor
if {$factor eq ""} { set factor 0.5 }
if {![string is double -strict $factor] || $factor <= 0} { puts "FAIL: factor '$factor' is not a positive number"; exit 1 }
set f [open $in]; set text [read $f]; close $f
set c0 [string first "cell (\"$cell\")" $text]
if {$c0 < 0} { puts "FAIL: no cell $cell in $in"; exit 1 }
set r0 [string first "related_pin : \"$rel\"" $text $c0]
set t0 [expr {$r0 < 0 ? -1 : [string first "$table (" $text $r0]}]
set v0 [expr {$t0 < 0 ? -1 : [string first "values(" $text $t0]}]
set v1 [expr {$v0 < 0 ? -1 : [string first ");" $text $v0]}]
set next [string first "cell (\"" $text [expr {$c0 + 1}]]
if {$v1 < 0 || ($next > 0 && $v1 > $next)} { puts "FAIL: no $table of $rel in $cell"; exit 1 }
set vals [string range $text $v0 $v1]
set new ""; set pos 0; set n 0
foreach m [regexp -all -inline -indices -- {-?[0-9]+(?:\.[0-9]*)?(?:[eE]-?[0-9]+)?} $vals] {
    lassign $m s e
    append new [string range $vals $pos [expr {$s - 1}]] [format %.9g [expr {[string range $vals $s $e] * $factor}]]
    set pos [expr {$e + 1}]; incr n
}
append new [string range $vals $pos end]
set text "[string range $text 0 [expr {$v0 - 1}]]$new[string range $text [expr {$v1 + 1}] end]"
# the damaged copy says what it is (a Liberty comment first)
set f [open $out w]; puts $f "/* DELIBERATE TEST BUG (faults/lib_halve.tcl): $cell $rel $table times $factor */"; puts -nonewline $f $text; close $f
puts "LIB fault: $cell $rel: $table times $factor ($n values)"
