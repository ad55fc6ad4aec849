# tclsh checks/block_picked.tcl SYNTH.v ROUTED.v LIBERTY DESIGN [--adders]
# A block on the user's path (no hand-written instance, ils_hd free for
# synthesis): which ils_hd cells Yosys and ABC picked (SYNTH.v, ORFS's
# 1_synth.v) and what the resizer did to them by the routed netlist
# (ROUTED.v, 6_final.v): per cell the count at synthesis and routed, and
# per instance every swap to another cell, every instance removed and every
# ils_hd instance the flow added.  Fails (exit 1) when a netlist cannot be
# read or holds no cell instance, when synthesis picked no ils_hd cell,
# when either netlist holds a cell LIBERTY marks dont_use (cells to be
# instantiated by hand only) and, with --adders (the design maps its adders
# onto ours, lib/ils_hd_adders.v), when synthesis left no ils_hd adder.
# The last line is the result.
proc fail {msg} { puts "picked: FAIL ($msg)"; exit 1 }
proc read_file {f} {
    if {![file readable $f]} { fail "cannot read $f" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
set args $argv
set adders [expr {[lsearch $args --adders] >= 0}]
set args [lsearch -all -inline -not $args --adders]
if {[llength $args] != 4} {
    puts stderr "usage: tclsh checks/block_picked.tcl SYNTH.v ROUTED.v LIBERTY DESIGN \[--adders\]"; exit 2
}
lassign $args synth_file routed_file lib_file design

# a netlist's statements must all read: comments and attributes taken out,
# each statement (up to ";", and endmodule) a declaration, an assign, a
# module header or a cell instance "CELL NAME (...)" with its parentheses
# balanced; anything else (a line cut or garbled) fails
proc check_syntax {file text} {
    set t [regsub -all {/\*.*?\*/} $text " "]
    set t [regsub -all {\(\*.*?\*\)} $t " "]
    set t [regsub -all -line {//.*$} $t " "]
    set t [regsub -all {\mendmodule\M} $t "endmodule;"]
    set n 0
    foreach st [lrange [split $t ";"] 0 end-1] {
        set st [string trim $st]
        incr n
        if {$st eq ""} continue
        if {[regexp -all {\(} $st] != [regexp -all {\)} $st]} { fail "$file: statement $n, parentheses do not balance: [string range $st 0 60]" }
        if {[regexp {^(endmodule|module\s+\S+|input\M|output\M|inout\M|wire\M|assign\M|supply0\M|supply1\M)} $st]} continue
        if {[regexp {^\\?[A-Za-z_][A-Za-z0-9_$]*\s+\\?\S+\s*\(.*\)$} $st]} continue
        fail "$file: statement $n is not a netlist statement: [string range $st 0 60]"
    }
    if {[string trim [lindex [split $t ";"] end]] ne ""} { fail "$file: text after the last statement (cut short?)" }
    if {![regexp {\mendmodule\M} $text]} { fail "$file: no endmodule (cut short?)" }
}
# a netlist's cell instances, NAME -> CELL ("CELL NAME (", kit and ours)
proc instances {file} {
    set d [dict create]
    set text [read_file $file]
    check_syntax $file $text
    foreach line [split $text \n] {
        if {[regexp {^\s*((?:ils_hd|sky130_fd_sc_hd)__\w+)\s+(\S+)\s*\(} $line -> cell name]} {
            dict set d [string trimleft $name \\] $cell
        }
    }
    if {![dict size $d]} { fail "no cell instance in $file" }
    return $d
}
# the cells marked dont_use in the Liberty
proc dont_use {file} {
    set t [read_file $file]
    set out {}
    # each cell's text: from its "cell (" to the next one's
    set starts [regexp -all -indices -inline {\n\s*cell \("[^"]+"\)} $t]
    foreach s $starts next [lrange $starts 1 end] {
        set a [lindex $s 0]
        set b [expr {$next eq "" ? [string length $t] : [lindex $next 0]}]
        set body [string range $t $a $b]
        regexp {cell \("([^"]+)"\)} $body -> cell
        if {[regexp {\n\s*dont_use\s*:\s*true\s*;} $body]} { lappend out $cell }
    }
    if {![regexp {cell \("ils_hd__} $t]} { fail "no ils_hd cell in $file" }
    return $out
}
# "cell xN, ..." of the ils_hd instances of a netlist
proc counts {inst} {
    set c [dict create]
    dict for {n cell} $inst { if {[string match ils_hd__* $cell]} { dict incr c $cell } }
    return $c
}
proc show {c} {
    if {![dict size $c]} { return "none" }
    join [lmap k [lsort [dict keys $c]] {string cat [string range $k 8 end] " x" [dict get $c $k]}] ", "
}
proc total {c} { set s 0; dict for {k v} $c { incr s $v }; return $s }

set syn [instances $synth_file]
set rou [instances $routed_file]
set du [dont_use $lib_file]
set cs [counts $syn]; set cr [counts $rou]
set bad {}
foreach {what inst} [list synthesis $syn routed $rou] {
    dict for {n cell} $inst {
        if {$cell in $du} { lappend bad "$what: $n is $cell, dont_use in [file tail $lib_file]" }
    }
}
puts "  synthesis picked: [show $cs]"
puts "  routed:           [show $cr]"
# what the resizer did, instance by instance
set swaps 0; set gone 0; set added 0
dict for {n cell} $syn {
    if {![string match ils_hd__* $cell]} continue
    if {![dict exists $rou $n]} { puts "  removed: $n ($cell)"; incr gone; continue }
    set rc [dict get $rou $n]
    if {$rc ne $cell} { puts "  swapped: $n $cell -> $rc"; incr swaps }
}
dict for {n cell} $rou {
    if {[string match ils_hd__* $cell] && ![dict exists $syn $n]} { puts "  added:   $n ($cell)"; incr added }
}
if {![total $cs]} { lappend bad "synthesis picked no ils_hd cell" }
if {$adders} {
    set na 0
    dict for {k v} $cs { if {[regexp {^ils_hd__(fa|ha)(lp)?_[0-9]+$} $k]} { incr na $v } }
    if {!$na} { lappend bad "the adder map left no ils_hd full or half adder" }
}
set summary "synthesis picked [total $cs] ils_hd instances of [dict size $cs] cells, routed [total $cr]; the resizer swapped $swaps, removed $gone, added $added"
if {[llength $bad]} {
    foreach b $bad { puts "  $b" }
    puts "picked $design: FAIL ([llength $bad] problems; $summary)"; exit 1
}
puts "picked $design: $summary"
