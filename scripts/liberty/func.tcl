# Function analysis for the Liberty views, from the declared function
# (cells/cells.tcl, procs cell_function / eval_function of src/function.tcl):
# input states, timing arcs with their sense and sensitising side inputs,
# the Liberty function string and `when` strings.

# Every input state, as a list of dicts pin -> 0/1; the first input is the
# most significant bit (A=0,B=0 ... first).
proc fn_states {inputs} {
    set n [llength $inputs]
    set out {}
    for {set m 0} {$m < (1 << $n)} {incr m} {
        set s [dict create]
        set k 0
        foreach p $inputs {
            dict set s $p [expr {($m >> ($n - 1 - $k)) & 1}]
            incr k
        }
        lappend out $s
    }
    return $out
}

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

# Minimal sum of products (Quine-McCluskey, greedy cover) -> Liberty string.
proc fn_sop {fn} {
    set inputs [dict get $fn inputs]
    set n [llength $inputs]
    set minterms {}
    set m 0
    foreach y [fn_truth $fn] {
        if {$y} { lappend minterms $m }
        incr m
    }
    if {![llength $minterms]} { return 0 }
    if {[llength $minterms] == (1 << $n)} { return 1 }
    # implicants as strings over 0 1 -
    set cur [lmap m $minterms {
        set s ""
        for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} { append s [expr {($m >> $k) & 1}] }
        set s
    }]
    set primes {}
    while {[llength $cur]} {
        set next {}; set used [dict create]
        foreach a $cur {
            foreach b $cur {
                if {$a >= $b} continue
                set diff 0; set pos -1
                for {set k 0} {$k < $n} {incr k} {
                    if {[string index $a $k] ne [string index $b $k]} { incr diff; set pos $k }
                }
                if {$diff == 1 && "-" ni [list [string index $a $pos] [string index $b $pos]]} {
                    lappend next [string replace $a $pos $pos -]
                    dict set used $a 1; dict set used $b 1
                }
            }
        }
        foreach a $cur { if {![dict exists $used $a]} { lappend primes $a } }
        set cur [lsort -unique $next]
    }
    set primes [lsort -unique $primes]
    # cover: essential primes, then the prime covering most remaining
    set covers {{p m n} {
        for {set k 0} {$k < $n} {incr k} {
            set c [string index $p $k]
            set b [expr {($m >> ($n - 1 - $k)) & 1}]
            if {$c ne "-" && $c != $b} { return 0 }
        }
        return 1
    }}
    set left $minterms; set chosen {}
    while {[llength $left]} {
        set best ""; set bestn -1
        foreach m $left {
            set cov [lmap p $primes {if {[apply $covers $p $m $n]} {set p} else continue}]
            if {[llength $cov] == 1} { set best [lindex $cov 0]; set bestn 99; break }
        }
        if {$best eq ""} {
            foreach p $primes {
                set k 0
                foreach m $left { incr k [apply $covers $p $m $n] }
                if {$k > $bestn} { set best $p; set bestn $k }
            }
        }
        lappend chosen $best
        set left [lmap m $left {if {[apply $covers $best $m $n]} continue; set m}]
    }
    set terms {}
    foreach p $chosen {
        set lits {}
        for {set k 0} {$k < $n} {incr k} {
            switch -- [string index $p $k] {
                1 { lappend lits [lindex $inputs $k] }
                0 { lappend lits "![lindex $inputs $k]" }
            }
        }
        lappend terms "([join $lits &])"
    }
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
