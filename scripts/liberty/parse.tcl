# Liberty reading: a small parser, table look-up with bilinear
# interpolation, and the delay-table interface for other tools.
# Standalone (no other file needed):
#   source scripts/liberty/parse.tcl
#   lib_delay_table lib/ils_hd__tt_025C_1v80.lib ?SLEW_NS? ?LOAD_PF?
#     -> {{cell arc rise fall} ...}, arc "A->Y", rise/fall = cell_rise /
#        cell_fall in ns, interpolated at SLEW_NS, LOAD_PF.
# A parsed statement is a list {kind name args body}:
#   kind attr    : name : value ;        (args = value, unquoted)
#   kind complex : name (a, b, ...) ;    (args = list, unquoted)
#   kind group   : name (a, ...) { body }  (body = list of statements)

proc lib_tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    return [regexp -all -inline {"[^"]*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
}

proc lib_unquote {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# Parse statements from token list starting at index (var); stops at the
# "}" that closes a group (DEPTH > 0) or at the end of the text (DEPTH 0).
# A text cut short (a group or a parenthesis never closed) and a "}" that
# closes nothing are errors, never a shorter library.
proc lib_parse_body {tokens iVar {depth 0}} {
    upvar 1 $iVar i
    set n [llength $tokens]
    set out {}
    while {$i < $n} {
        set t [lindex $tokens $i]
        if {$t eq "\}"} {
            if {!$depth} { error "liberty: '\}' that closes no group" }
            incr i; return $out
        }
        if {$t eq ";"} { incr i; continue }
        set name $t; incr i
        set nx [lindex $tokens $i]
        if {$nx eq ":"} {
            incr i
            set val {}
            while {$i < $n && [lindex $tokens $i] ni {; \} \{}} {
                lappend val [lib_unquote [lindex $tokens $i]]; incr i
            }
            if {[llength $val] == 1} { set val [lindex $val 0] }
            lappend out [list attr $name $val {}]
        } elseif {$nx eq "("} {
            incr i
            set args {}
            while {$i < $n && [lindex $tokens $i] ne ")"} {
                set a [lindex $tokens $i]
                if {$a ne ","} { lappend args [lib_unquote $a] }
                incr i
            }
            if {$i >= $n} { error "liberty: '$name (' not closed: the text ends first" }
            incr i
            if {[lindex $tokens $i] eq "\{"} {
                incr i
                set body [lib_parse_body $tokens i [expr {$depth + 1}]]
                lappend out [list group $name $args $body]
            } else {
                lappend out [list complex $name $args {}]
            }
        } else {
            error "liberty: unexpected token '$nx' after '$name'"
        }
    }
    if {$depth} { error "liberty: a group not closed: the text ends inside it (cut short?)" }
    return $out
}

proc lib_parse_text {text} {
    set i 0
    return [lib_parse_body [lib_tokens $text] i]
}

proc lib_parse_file {path} {
    set f [open $path]; set text [read $f]; close $f
    return [lib_parse_text $text]
}

# Statements of BODY that are groups of TYPE (and first arg ARG if given).
proc lib_groups {body type {arg *}} {
    set r {}
    foreach s $body {
        lassign $s kind name args
        if {$kind eq "group" && $name eq $type && [string match $arg [lindex $args 0]]} {
            lappend r $s
        }
    }
    return $r
}
proc lib_group {body type {arg *}} {
    set g [lib_groups $body $type $arg]
    if {![llength $g]} { return {} }
    return [lindex $g 0]
}
proc lib_attr {body name {default ""}} {
    foreach s $body {
        if {[lindex $s 0] in {attr complex} && [lindex $s 1] eq $name} { return [lindex $s 2] }
    }
    return $default
}
proc lib_body {g} { lindex $g 3 }

# A table group -> dict index_1 index_2 values (values: list of rows)
proc lib_table {g} {
    set b [lib_body $g]
    set split {{s} {lmap x [split $s ,] {string trim $x}}}
    set t [dict create index_1 {} index_2 {} values {}]
    foreach k {index_1 index_2} {
        set a [lib_attr $b $k]
        if {$a ne ""} { dict set t $k [apply $split [lindex $a 0]] }
    }
    dict set t values [lmap row [lib_attr $b values] {apply $split $row}]
    return $t
}

# Bilinear interpolation (linear extrapolation outside) of a 2-D table.
proc lib_interp_axis {axis x} {
    set n [llength $axis]
    if {$n == 1} { return [list 0 0 0.0] }
    set k 0
    while {$k < $n - 2 && $x > [lindex $axis [expr {$k + 1}]]} { incr k }
    set a [lindex $axis $k]; set b [lindex $axis [expr {$k + 1}]]
    return [list $k [expr {$k + 1}] [expr {($x - $a) / double($b - $a)}]]
}
proc lib_lookup {table x1 x2} {
    lassign [lib_interp_axis [dict get $table index_1] $x1] i0 i1 u
    set v [dict get $table values]
    if {[llength [dict get $table index_2]] == 0} {
        set r0 [lindex $v 0]
        return [expr {(1 - $u) * [lindex $r0 $i0] + $u * [lindex $r0 $i1]}]
    }
    lassign [lib_interp_axis [dict get $table index_2] $x2] j0 j1 w
    set a [lindex $v $i0 $j0]; set b [lindex $v $i0 $j1]
    set c [lindex $v $i1 $j0]; set d [lindex $v $i1 $j1]
    return [expr {(1-$u)*(1-$w)*$a + (1-$u)*$w*$b + $u*(1-$w)*$c + $u*$w*$d}]
}

# Text of one cell group of a (large) Liberty file, without parsing all of it.
proc lib_cell_text {text cell} {
    set i [string first "cell (\"$cell\")" $text]
    if {$i < 0} { set i [string first "cell(\"$cell\")" $text] }
    if {$i < 0} { error "liberty: no cell $cell" }
    set depth 0
    set j [string first "\{" $text $i]
    set n [string length $text]
    for {set k $j} {$k < $n} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} {
            incr depth -1
            if {$depth == 0} { return [string range $text $i $k] }
        }
    }
    error "liberty: cell $cell not closed"
}

# Cell groups of a parsed library: dict cell -> body
proc lib_cells {lib} {
    set cells [dict create]
    foreach g [lib_groups $lib library] {
        foreach c [lib_groups [lib_body $g] cell] {
            dict set cells [lindex $c 2 0] [lib_body $c]
        }
    }
    return $cells
}

# Timing arcs of a cell body: list of dicts cell pin related sense tables
# (tables: dict cell_rise/cell_fall/rise_transition/fall_transition -> table)
proc lib_cell_arcs {body} {
    set arcs {}
    foreach p [lib_groups $body pin] {
        set pname [lindex $p 2 0]
        foreach t [lib_groups [lib_body $p] timing] {
            set tb [lib_body $t]
            set tables [dict create]
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                set g [lib_group $tb $k]
                if {$g ne ""} { dict set tables $k [lib_table $g] }
            }
            lappend arcs [dict create pin $pname related [lib_attr $tb related_pin] \
                sense [lib_attr $tb timing_sense] when [lib_attr $tb when] tables $tables]
        }
    }
    return $arcs
}

# Interface for the Verilog model: {cell arc rise fall} per timing arc,
# delays in ns at SLEW (ns) and LOAD (pF).  Several arcs with the same
# pins (non-unate, 'when') give the worst (largest) rise and fall.
proc lib_delay_table {path {slew 0.05} {load 0.005}} {
    set out {}
    dict for {cell body} [lib_cells [lib_parse_file $path]] {
        set worst [dict create]
        foreach a [lib_cell_arcs $body] {
            set arc "[dict get $a related]->[dict get $a pin]"
            set r [lib_lookup [dict get $a tables cell_rise] $slew $load]
            set f [lib_lookup [dict get $a tables cell_fall] $slew $load]
            if {[dict exists $worst $arc]} {
                lassign [dict get $worst $arc] r0 f0
                set r [expr {max($r, $r0)}]; set f [expr {max($f, $f0)}]
            }
            dict set worst $arc [list $r $f]
        }
        dict for {arc rf} $worst {
            lappend out [list $cell $arc [format %.4f [lindex $rf 0]] [format %.4f [lindex $rf 1]]]
        }
    }
    return $out
}

# Cell bodies of the named cells only, from a Liberty file of any size
# (the kit's are 13 MB): each cell's text is cut out and parsed alone.
# -> dict cell -> body
proc lib_read_cells {path cells} {
    set f [open $path]; set text [read $f]; close $f
    set out [dict create]
    foreach c $cells {
        dict set out $c [lib_body [lindex [lib_parse_text [lib_cell_text $text $c]] 0]]
    }
    return $out
}

# Figures of one cell body at one operating point, bilinear in the tables
# (linear outside them): SLEW input transition (ns), LOAD output load (pF).
# -> dict
#   caps  : dict input pin -> capacitance (pF)
#   arcs  : list of dicts related pin sense when cell_rise cell_fall
#           rise_transition fall_transition (ns) rise_energy fall_energy
#           (internal_power of the output pin for that related pin, in the
#           library's energy unit, pJ for 1V x 1mA x 1ns; "" if none)
# An internal_power group with a 'when' serves the arc with the same 'when',
# otherwise the one without; several for one arc give their mean.
proc lib_cell_figures {body {slew 0.05} {load 0.005}} {
    set caps [dict create]
    set energy [dict create]
    foreach p [lib_groups $body pin] {
        set pname [lindex $p 2 0]
        set pb [lib_body $p]
        if {[lib_attr $pb direction] eq "input"} {
            dict set caps $pname [lib_attr $pb capacitance]
            continue
        }
        foreach g [lib_groups $pb internal_power] {
            set gb [lib_body $g]
            set rel [lib_attr $gb related_pin]
            if {$rel eq ""} continue
            set key [list $pname $rel [lib_attr $gb when]]
            foreach k {rise_power fall_power} {
                set t [lib_group $gb $k]
                if {$t ne ""} { dict lappend energy [concat $key $k] [lib_lookup [lib_table $t] $slew $load] }
            }
        }
    }
    set arcs {}
    foreach a [lib_cell_arcs $body] {
        set r [dict create pin [dict get $a pin] related [dict get $a related] \
            sense [dict get $a sense] when [dict get $a when]]
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            dict set r $k [expr {[dict exists $a tables $k] ? [lib_lookup [dict get $a tables $k] $slew $load] : ""}]
        }
        foreach {k e} {rise_power rise_energy fall_power fall_energy} {
            set v ""
            foreach w [list [dict get $a when] ""] {
                set key [list [dict get $a pin] [dict get $a related] $w $k]
                if {[dict exists $energy $key]} {
                    set l [dict get $energy $key]
                    set v [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]
                    break
                }
            }
            dict set r $e $v
        }
        lappend arcs $r
    }
    return [dict create caps $caps arcs $arcs]
}

# tclsh scripts/liberty/parse.tcl LIB ?SLEW LOAD?  prints the delay table
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: parse.tcl LIB ?SLEW_NS LOAD_PF?"; exit 2
    }
    foreach row [lib_delay_table {*}$argv] { puts [join $row \t] }
}
