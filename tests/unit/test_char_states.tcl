# Unit test of the characteriser's side states, without any tool
# (scripts/liberty/characterise.tcl): the state run in full
# (char_primary), the when-less group as the worst over the states
# (char_scale_worst), the `when` groups of the states under it (char_assemble)
# and their Liberty text (scripts/liberty/write.tcl).  Each case is given
# its states in both orders: a least taken for a greatest, or the first
# state kept whatever it is, fails one order or the other.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here harness.tcl]
source [file join $root src function.tcl]
foreach f {parse func sim write} { source [file join $root scripts liberty $f.tcl] }

# characterise.tcl's procs, without running its command line
proc source_procs {file} {
    set h [open $file]; set text [read $h]; close $h
    set cmd ""
    foreach line [split $text \n] {
        if {$cmd eq "" && ![regexp {^(proc |set ::char_)} $line]} continue
        append cmd $line \n
        if {[info complete $cmd]} { uplevel #0 $cmd; set cmd "" }
    }
}
source_procs [file join $root scripts liberty characterise.tcl]

proc orders {a b} { list [list $a $b] [list $b $a] }

# --- char_primary: probe tables of two states (keys q,i,j)
proc ptab {cr cf rt ft rp fp} {
    set d [dict create]
    foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} v [list $cr $cf $rt $ft $rp $fp] {
        dict set d $q,0,0 $v
    }
    return $d
}
set slow [ptab 0.50 0.40 0.30 0.20 0.010 0.008]
set fast [ptab 0.30 0.25 0.20 0.15 0.006 0.005]
foreach o [orders $slow $fast] {
    set pr [dict create 0 [lindex $o 0] 1 [lindex $o 1]]
    set want [expr {[lindex $o 0] eq $slow ? 0 : 1}]
    check "primary: the slower of two ([expr {$want ? "second" : "first"}] given)" {[char_primary $pr 1.8] eq $want}
}
# within the tolerance (1 %) of the worst counts as the worst
set near [ptab 0.4990 0.40 0.30 0.20 0.010 0.008]
set lower [ptab 0.4940 0.40 0.30 0.20 0.010 0.008]
foreach o [orders $near $lower] {
    set pr [dict create 0 [lindex $o 0] 1 [lindex $o 1]]
    # near: 0.2 % under the worst (its own 0.4990 is the worst here? no: it
    # is the largest), lower: 1.0 % under 0.4990 less a step -- both cover
    # the five other entries, only near covers cell_rise
    set want [expr {[lindex $o 0] eq $near ? 0 : 1}]
    check "primary: 1.01 % under the worst in one entry loses it" {[char_primary $pr 1.8] eq $want}
}
set within [ptab 0.4945 0.40 0.30 0.20 0.010 0.008]
foreach o [orders $near $within] {
    set pr [dict create 0 [lindex $o 0] 1 [lindex $o 1]]
    check "primary: 0.9 % under the worst is the worst: a tie, to the lower state" {[char_primary $pr 1.8] eq 0}
}
# energy near zero: judged against the floor (1 % of 2 fJ at 1.8 V = 20
# aJ), not against its own size
set e1 [ptab 0.50 0.40 0.30 0.20 0.00002 0.00800]
set e2 [ptab 0.50 0.40 0.30 0.20 0.00001 0.00800]
foreach o [orders $e1 $e2] {
    set pr [dict create 0 [lindex $o 0] 1 [lindex $o 1]]
    check "primary: energies 10 aJ apart are a tie" {[char_primary $pr 1.8] eq 0}
}
set e3 [ptab 0.50 0.40 0.30 0.20 0.00005 0.00800]
foreach o [orders $e3 $e2] {
    set pr [dict create 0 [lindex $o 0] 1 [lindex $o 1]]
    set want [expr {[lindex $o 0] eq $e3 ? 0 : 1}]
    check "primary: energies 40 aJ apart are not" {[char_primary $pr 1.8] eq $want}
}
check "primary: one state" {[char_primary [dict create 0 $slow] 1.8] eq 0}

# --- char_scale_worst: a 3x3 grid of places 0 3 6; the primary state P's
# full table v(i,j) = 1 + i + 10 j; the other state 1.5x P at (6,6) only
# (1x elsewhere at the probe points): the worst is P's times a factor 1.5
# at (6,6), 1.25 at (6,... halfway (i 6, j 4.5 is not a place: j 5 is 2/3)
proc fullv {q i j} { expr {$q in {rise_power fall_power} ? 0.001 * (1 + $i) - 0.002 : 1.0 + $i + 10 * $j} }
foreach pst {0 1} {
    set ost [expr {1 - $pst}]
    set fullp [dict create]; set probe [dict create]
    foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        for {set i 0} {$i < 7} {incr i} { for {set j 0} {$j < 7} {incr j} { dict set fullp $q,$i,$j [fullv $q $i $j] } }
        foreach i {0 3 6} { foreach j {0 3 6} {
            set v [fullv $q $i $j]
            dict set probe $pst $q,$i,$j $v
            dict set probe $ost $q,$i,$j [expr {$i == 6 && $j == 6 ? ($q in {rise_power fall_power} ? $v + 0.003 : 1.5 * $v) : $v}]
        } }
    }
    set w [char_scale_worst $fullp $probe $pst 7 7]
    check "scale: at the probe point the worst state's value (primary $pst)" {abs([dict get $w cell_rise,6,6] - 1.5 * 67) < 1e-9}
    check "scale: at a place between, the factor linear in the places (primary $pst)" \
        {abs([dict get $w cell_fall,6,5] - (1 + 2.0/3 * 0.5) * 57) < 1e-9 && abs([dict get $w cell_fall,5,5] - (1 + 4.0/9 * 0.5) * 56) < 1e-9}
    check "scale: where the other state is not slower, the primary's own (primary $pst)" \
        {[dict get $w rise_transition,2,3] == [fullv rise_transition 2 3] && [dict get $w rise_transition,6,3] == [fullv rise_transition 6 3]}
    # an energy crosses zero: a difference, not a factor
    check "scale: energy as a difference (primary $pst)" \
        {abs([dict get $w fall_power,6,6] - ([fullv fall_power 6 6] + 0.003)) < 1e-12 && abs([dict get $w rise_power,6,5] - ([fullv rise_power 6 5] + 0.002)) < 1e-12}
    # the worst never under the primary's table
    set under 0
    dict for {k v} $w { if {$v < [dict get $fullp $k] - 1e-12} { incr under } }
    check "scale: never under the primary state's table (primary $pst)" {$under == 0}
}

# --- char_differs: more than 5 % under the worst somewhere
set worst [dict create cell_rise,0,0 1.0 cell_fall,0,0 1.0]
check "differs: 5.1 % under" {[char_differs [dict create cell_rise,0,0 0.949 cell_fall,0,0 1.0] $worst]}
check "differs: 4.9 % under" {![char_differs [dict create cell_rise,0,0 0.951 cell_fall,0,0 1.0] $worst]}
check "differs: energy alone does not count" {![char_differs [dict create cell_rise,0,0 1.0 cell_fall,0,0 1.0 rise_power,0,0 0.1] [dict merge $worst {rise_power,0,0 1.0}]]}

# --- char_assemble on a made-up cell: Y = maj(A,B,C) with 7x7 indices;
# arc A->Y in two side states {B 0 C 1} and {B 1 C 0}; results for a full
# table of one state and the probe points of both
set i1 {0.01 0.02 0.05 0.1 0.2 0.5 1.5}
set i2 {0.0005 0.001 0.002 0.005 0.01 0.02 0.05}
set sA [dict create B 0 C 1]; set sB [dict create B 1 C 0]
# value of state S at point i j: the slow state is SLOWER times the fast one
proc val {q i j slower} { expr {(0.1 + 0.01 * $i + 0.02 * $j) * ($q eq "rise_power" || $q eq "fall_power" ? 0.01 : 1) * $slower} }
proc build {fullstates slowst} {
    global i1 i2 sA sB
    set ci [dict create name c fn [dict create inputs {A B C}] index1 $i1 index2 $i2 \
        arcs [list [dict create pin A out Y sense positive_unate pos [list $sA $sB] neg {}]]]
    set jobs {}; set res [dict create]; set id 0
    foreach st {0 1} {
        set k [expr {$st == $slowst ? 1.2 : 1.0}]
        # probe jobs of every state
        foreach j {0 3 6} {
            lappend jobs [dict create id [incr id] cell c pin A out Y dir pos st $st nst 2 si {0 3 6} j $j]
            foreach i {0 3 6} kk {0 1 2} {
                foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    dict set res $id,$kk $q [val $q $i $j $k]
                }
                dict set res $id,$kk rise_capacitance 0.002; dict set res $id,$kk fall_capacitance 0.002
            }
        }
        if {$st ni $fullstates} continue
        for {set j 0} {$j < 7} {incr j} {
            lappend jobs [dict create id [incr id] cell c pin A out Y dir pos st $st nst 2 si {0 1 2 3 4 5 6} j $j]
            for {set i 0} {$i < 7} {incr i} {
                foreach q {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    dict set res $id,$i $q [val $q $i $j $k]
                }
                dict set res $id,$i rise_capacitance 0.002; dict set res $id,$i fall_capacitance 0.002
            }
        }
    }
    char_assemble $ci $jobs {} $res
}
foreach slowst {0 1} {
    set fastst [expr {1 - $slowst}]
    set cd [build [list $slowst] $slowst]
    set a [lindex [dict get $cd arcs] 0]
    check "assemble: when-less cell_rise is the slow state's (state $slowst slow)" \
        {abs([lindex [dict get $a tables cell_rise] 6 6] - [val cell_rise 6 6 1.2]) < 1e-12}
    check "assemble: when-less energy is the slow state's (state $slowst slow)" \
        {abs([lindex [dict get $a power fall_power] 2 5] - [val fall_power 2 5 1.2]) < 1e-15}
    set w [dict get $a whens]
    check "assemble: one when group, the fast state's (state $slowst slow)" \
        {[llength $w] == 1 && [dict get [lindex $w 0] when] eq [fn_when [expr {$fastst ? $sB : $sA}]]}
    check "assemble: the fast state's group on its 3x3 probe points" \
        {[dict get [lindex $w 0] index1] eq {0.01 0.1 1.5} && [dict get [lindex $w 0] index2] eq {0.0005 0.005 0.05} &&
         abs([lindex [dict get [lindex $w 0] tables cell_fall] 1 2] - [val cell_fall 3 6 1.0]) < 1e-12 &&
         ![dict get [lindex $w 0] full]}
    check "assemble: sdf_cond of the fast state" \
        {[dict get [lindex $w 0] sdf] eq [expr {$fastst ? "B == 1'b1 && C == 1'b0" : "B == 1'b0 && C == 1'b1"}]}
    # the fast state run in full: the when-less group its table scaled to
    # the slow state (1.2x at every probe point, hence everywhere)
    set cd2 [build [list $fastst] $slowst]
    set a2 [lindex [dict get $cd2 arcs] 0]
    check "assemble: the fast state in full, scaled to the slow one (state $slowst slow)" \
        {abs([lindex [dict get $a2 tables rise_transition] 4 2] - [val rise_transition 4 2 1.2]) < 1e-12}
    set w2 [lindex [dict get $a2 whens] 0]
    check "assemble: the state run in full has its 7x7 table in its own group" \
        {[dict get $w2 full] && [llength [dict get $w2 tables cell_rise]] == 7 && abs([lindex [dict get $w2 tables cell_rise] 4 2] - [val cell_rise 4 2 1.0]) < 1e-12}
    # every state in full (--states full): the largest at every point
    set a3 [lindex [dict get [build {0 1} $slowst] arcs] 0]
    check "assemble: every state in full, the when-less group the larger (state $slowst slow)" \
        {abs([lindex [dict get $a3 tables cell_fall] 5 1] - [val cell_fall 5 1 1.2]) < 1e-12 &&
         abs([lindex [dict get $a3 power rise_power] 1 5] - [val rise_power 1 5 1.2]) < 1e-15}
    # the Liberty text: the default group first, then the when group
    set text [lib_write_cell [dict merge $cd [dict create area 1.0 footprint ils_c functions {Y (A&B)|(A&C)|(B&C)} \
        fn [dict create name c inputs {A B C} outputs {Y {maj(A,B,C)}}] pins [dict create A {rise_capacitance 0.002 fall_capacitance 0.002} \
        B {rise_capacitance 0.002 fall_capacitance 0.002} C {rise_capacitance 0.002 fall_capacitance 0.002}] \
        leak {{{} 1.0}}]]]
    check "write: a when group after the default one" \
        {[regexp {timing \(\) \{[^\}]*related_pin : "A";\s*timing_sense : "positive_unate";\s*timing_type : "combinational";\s*cell_rise} $text] &&
         [regexp {when : "[^"]+";\s*sdf_cond : "[^"]+";} $text]}
}
unit_done "char states"
