# Declared cell functions: written once, independently of any schematic, in
# a manifest (cells/cells.tcl) of `declare_cell` lines.  Later checks compare
# schematic ports, layout behaviour and views against these.

set ::declared [dict create]

# declare_cell NAME OUTPUT EXPR KITCELL ?key value ...?
# EXPR is a Tcl expression over input pins written $A, $B ...
proc declare_cell {name output expr kit args} {
    set inputs {}
    foreach {- v} [regexp -all -inline {\$([A-Za-z_][A-Za-z0-9_]*)} $expr] {
        if {$v ni $inputs} { lappend inputs $v }
    }
    if {![llength $inputs]} { error "declare_cell $name: function has no inputs" }
    dict set ::declared $name [dict merge [dict create name $name output $output \
        inputs [lsort $inputs] expr $expr kit $kit] $args]
}

proc cell_function {name} {
    if {![dict exists $::declared $name]} { error "$name: no declared function" }
    return [dict get $::declared $name]
}

# Value of the output (0/1) for one input state, a dict pin -> 0/1.
proc eval_function {function state} {
    set vals {}
    foreach p [dict get $function inputs] { lappend vals [dict get $state $p] }
    set lambda [list [dict get $function inputs] [list expr [dict get $function expr]]]
    return [expr {[apply $lambda {*}$vals] ? 1 : 0}]
}
