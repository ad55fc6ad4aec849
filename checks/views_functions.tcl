# Usage: tclsh checks/views_functions.tcl VERILOG LIB...
# Every cell's Liberty `function` and its Verilog model (`assign OUT = ...`)
# give the same output for every input state, and both agree with the
# function declared in cells/cells.tcl.  Prints one line per file and
# "FUNCTIONS: N cells x M files, S states, 0 mismatches"; exit 1 on any
# mismatch or a cell missing from a file.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src function.tcl]
source [file join $root cells cells.tcl]
source [file join $root scripts liberty parse.tcl]
source [file join $root scripts liberty func.tcl]

if {[llength $argv] < 2} { puts stderr "usage: views_functions.tcl VERILOG LIB..."; exit 2 }
set argv [lassign $argv vfile]
set f [open $vfile]; set vtext [read $f]; close $f

# Verilog model expressions: module NAME ... assign OUT = EXPR;
set vexpr [dict create]
# (one chunk per module: Tcl's regexp makes .*? greedy after a greedy atom)
foreach body [lrange [split [string map {endmodule \x01} $vtext] \x01] 0 end-1] {
    if {[regexp {module\s+(\w+)} $body - cell] && [regexp {assign\s+(\w+)\s*=\s*([^;]+);} $body - out e]} {
        dict set vexpr $cell [list $out [string map {"1'b0" 0 "1'b1" 1} $e]]
    }
}

set bad 0; set states 0; set ncells 0
dict for {cell fn} $::declared {
    incr ncells
    if {![dict exists $vexpr $cell]} { puts "MISMATCH $cell: no model in $vfile"; incr bad; continue }
    lassign [dict get $vexpr $cell] out e
    if {$out ne [dict get $fn output]} { puts "MISMATCH $cell: Verilog drives $out"; incr bad }
    foreach s [function_states $fn] {
        incr states
        set want [eval_function $fn $s]
        if {[fn_eval_liberty $e $s] != $want} {
            puts "MISMATCH $cell [fn_when $s]: Verilog gives [fn_eval_liberty $e $s], declared $want"; incr bad
        }
    }
}
foreach lib $argv {
    set cells [lib_cells [lib_parse_file $lib]]
    set n 0
    dict for {cell fn} $::declared {
        if {![dict exists $cells $cell]} { puts "MISMATCH $cell: not in $lib"; incr bad; continue }
        set str ""
        foreach p [lib_groups [dict get $cells $cell] pin] {
            set fs [lib_attr [lib_body $p] function]
            if {$fs ne ""} { set str $fs; set pin [lindex $p 2 0] }
        }
        if {$str eq "" || $pin ne [dict get $fn output]} { puts "MISMATCH $cell: no function on [dict get $fn output] in $lib"; incr bad; continue }
        foreach s [function_states $fn] {
            incr states
            if {[fn_eval_liberty $str $s] != [eval_function $fn $s]} {
                puts "MISMATCH $cell [fn_when $s]: [file tail $lib] gives [fn_eval_liberty $str $s]"; incr bad
            }
        }
        incr n
    }
    puts "[file tail $lib]: $n cells, functions as declared"
}
puts "FUNCTIONS: $ncells cells x [expr {[llength $argv] + 1}] files, $states states, $bad mismatches"
exit [expr {$bad > 0}]
