# Usage: tclsh checks/views_functions.tcl VERILOG LIB...
# Every cell's Liberty `function` and its Verilog model (`assign OUT = ...`)
# give the same output for every input state, and both agree with the
# function declared in cells/cells.tcl: every output of a multi-output cell
# (each output pin needs its own function and assign, and no other output
# may have one); a tie cell's constant on its one state.  Prints one line per file and
# "FUNCTIONS: N cells x M files, S states, 0 mismatches"; exit 1 on any
# mismatch or a cell missing from a file, unless the file's header names it
# as not in that corner (a low-supply corner's cells declared unusable in
# scripts/liberty/sim.tcl ::sim_unusable, which the characteriser checks
# on every run); a cell both named so and present is a mismatch.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root src function.tcl]
source [file join $root cells cells.tcl]
source [file join $root scripts liberty parse.tcl]
source [file join $root scripts liberty func.tcl]

if {[llength $argv] < 2} { puts stderr "usage: views_functions.tcl VERILOG LIB..."; exit 2 }
set argv [lassign $argv vfile]
set f [open $vfile]; set vtext [read $f]; close $f

# Verilog model expressions: module NAME ... assign OUT = EXPR; (cell ->
# out -> expression)
set vexpr [dict create]
# (one chunk per module: Tcl's regexp makes .*? greedy after a greedy atom)
foreach body [lrange [split [string map {endmodule \x01} $vtext] \x01] 0 end-1] {
    if {![regexp {module\s+(\w+)} $body - cell]} continue
    foreach {- out e} [regexp -all -inline {assign\s+(\w+)\s*=\s*([^;]+);} $body] {
        dict set vexpr $cell $out [string map {"1'b0" 0 "1'b1" 1} $e]
    }
}

set bad 0; set states 0; set ncells 0
dict for {cell fn} $::declared {
    incr ncells
    if {![dict exists $vexpr $cell]} { puts "MISMATCH $cell: no model in $vfile"; incr bad; continue }
    if {[lsort [dict keys [dict get $vexpr $cell]]] ne [lsort [function_outputs $fn]]} {
        puts "MISMATCH $cell: Verilog drives {[dict keys [dict get $vexpr $cell]]}, declared {[function_outputs $fn]}"; incr bad; continue
    }
    foreach out [function_outputs $fn] {
        set e [dict get $vexpr $cell $out]
        set fo [function_output $fn $out]
        foreach s [function_states $fn] {
            incr states
            set want [eval_function $fo $s]
            if {[fn_eval_liberty $e $s] != $want} {
                puts "MISMATCH $cell $out [fn_when $s]: Verilog gives [fn_eval_liberty $e $s], declared $want"; incr bad
            }
        }
    }
}
foreach lib $argv {
    set cells [lib_cells [lib_parse_file $lib]]
    set f [open $lib]; set head [read $f 4000]; close $f
    set notin {}
    if {[regexp {Not in this corner[^\n]*\n[^\n]*\n((?:     \S+: [^\n]*\n)+)} $head - block]} {
        foreach {- c} [regexp -all -inline -line {^     (\S+):} $block] { lappend notin $c }
    }
    set n 0
    dict for {cell fn} $::declared {
        if {$cell in $notin} {
            if {[dict exists $cells $cell]} { puts "MISMATCH $cell: in $lib, whose header says it is not"; incr bad }
            continue
        }
        if {![dict exists $cells $cell]} { puts "MISMATCH $cell: not in $lib"; incr bad; continue }
        set strs [dict create]
        foreach p [lib_groups [dict get $cells $cell] pin] {
            set fs [lib_attr [lib_body $p] function]
            if {$fs ne ""} { dict set strs [lindex $p 2 0] $fs }
        }
        if {[lsort [dict keys $strs]] ne [lsort [function_outputs $fn]]} {
            puts "MISMATCH $cell: functions on {[dict keys $strs]} in $lib, declared outputs {[function_outputs $fn]}"; incr bad; continue
        }
        foreach out [function_outputs $fn] {
            set str [dict get $strs $out]
            set fo [function_output $fn $out]
            foreach s [function_states $fn] {
                incr states
                if {[fn_eval_liberty $str $s] != [eval_function $fo $s]} {
                    puts "MISMATCH $cell $out [fn_when $s]: [file tail $lib] gives [fn_eval_liberty $str $s]"; incr bad
                }
            }
        }
        incr n
    }
    puts "[file tail $lib]: $n cells, functions as declared[expr {[llength $notin] ? "; not in this corner by its header: [join $notin {, }]" : ""}]"
}
puts "FUNCTIONS: $ncells cells x [expr {[llength $argv] + 1}] files, $states states, $bad mismatches"
exit [expr {$bad > 0}]
