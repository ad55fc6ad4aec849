# Function analysis for the Liberty views, from the declared function
# (cells/cells.tcl, procs cell_function / eval_function of src/function.tcl):
# input states, timing arcs with their sense and sensitising side inputs,
# the Liberty function string and `when` strings.

# Every input state, as a list of dicts pin -> 0/1; the first input is the
# most significant bit (A=0,B=0 ... first).
proc fn_states {inputs} { function_states [dict create inputs $inputs] }

# Liberty `when` string of a state: "A&!B&C"
proc fn_when {state} {
    set t {}
    dict for {p v} $state { lappend t [expr {$v ? $p : "!$p"}] }
    return [join $t &]
}

# Arcs from each input to the output.  Returns a list of dicts:
#   pin P sense positive_unate|negative_unate|non_unate
#   pos {side-states where out follows P}  neg {side-states where out = !P}
# side-states are dicts over the other inputs.  Pins that never change the
# output give no arc.
proc fn_arcs {fn} {
    set inputs [dict get $fn inputs]
    set arcs {}
    foreach p $inputs {
        set others [lsearch -all -inline -not -exact $inputs $p]
        set pos {}; set neg {}
        foreach side [fn_states $others] {
            set s0 [dict merge $side [dict create $p 0]]
            set s1 [dict merge $side [dict create $p 1]]
            set y0 [eval_function $fn $s0]; set y1 [eval_function $fn $s1]
            if {$y0 == 0 && $y1 == 1} { lappend pos $side }
            if {$y0 == 1 && $y1 == 0} { lappend neg $side }
        }
        if {![llength $pos] && ![llength $neg]} continue
        set sense [expr {![llength $neg] ? "positive_unate" :
                         ![llength $pos] ? "negative_unate" : "non_unate"}]
        lappend arcs [dict create pin $p sense $sense pos $pos neg $neg]
    }
    return $arcs
}

# Truth table as a list of 0/1 over fn_states order.
proc fn_truth {fn} {
    lmap s [fn_states [dict get $fn inputs]] {eval_function $fn $s}
}

# Evaluate a Liberty function string (operators ! & | and parentheses,
# pins as names, constants 0/1) for one state.
proc fn_eval_liberty {str state} {
    set e [string map {& && | ||} $str]
    regsub -all {([A-Za-z_][A-Za-z0-9_]*)} $e {$\1} e
    set lambda [list [dict keys $state] [list expr $e]]
    return [expr {[apply $lambda {*}[dict values $state]] ? 1 : 0}]
}

# Liberty string of the function's sum of products (src/function.tcl).
proc fn_sop {fn} {
    set terms [function_sum_of_products $fn]
    if {![llength $terms]} { return 0 }
    if {$terms eq {{}}} { return 1 }
    set terms [lmap lits $terms { string cat ( [join $lits &] ) }]
    return [join [lsort -command {apply {{a b} {
        expr {[string length $a] != [string length $b] ?
              [string length $a] - [string length $b] : [string compare $a $b]}}}} $terms] " | "]
}

# Liberty function string of a declared function.  An expression over
# ! && || ( ) and pins converts one to one; anything else (arithmetic,
# comparisons: threshold gates) becomes a minimal sum of products.  Either
# way it is checked against eval_function on every state.
proc fn_liberty {fn} {
    set e [dict get $fn expr]
    # a tie cell's constant, written as the kit's conb_1 has it
    if {$e in {0 1}} { return $e }
    set s [string map {&& & || | $ "" " " "" "\t" ""} $e]
    if {[regexp {^[A-Za-z0-9_()!&|]+$} $s] && ![regexp {&&|\|\|} $s]} {
        if {[regexp {^!?\w+$} $s]} { set s "($s)" }
    } else {
        set s [fn_sop $fn]
    }
    foreach st [fn_states [dict get $fn inputs]] {
        if {[catch {fn_eval_liberty $s $st} v] || $v != [eval_function $fn $st]} {
            set s [fn_sop $fn]
            break
        }
    }
    foreach st [fn_states [dict get $fn inputs]] {
        if {[fn_eval_liberty $s $st] != [eval_function $fn $st]} {
            error "[dict get $fn name]: Liberty function '$s' differs from the declared one at [fn_when $st]"
        }
    }
    return $s
}
