# Planted copies of a committed Liberty that the independent bench
# (scripts/libcheck/bench.tcl) must reject.  Each copy is the committed file
# with one patch applied here, in the test, never in the product; its first
# line says it is a deliberate test bug and what it breaks.  The bench's
# judge reads each copy against the measurements of the corner's run (the
# same cells and indices) and must report a miss the committed file does
# not have: more points outside the limits for the planted cell and entry.
#
#   tclsh tests/libcheck/planted.tcl CORNER LIB WORK BASELINE.tsv OUTDIR
#
# Copies: edge (one cell_fall table scaled so its farthest point is 0.2 %
# past the bench's upper and lower limits, each beside a control 0.2 %
# inside, which must pass), x2 (one cell_fall table times 2), swap (one group's rise and
# fall tables exchanged: cell_, _transition and _power), sense (one
# timing_sense flipped), state (the least state's values, as the bench
# measured them, in place of the worst in one group's table at the points
# the bench checks).  Each is chosen from the baseline where the committed
# file passes, so a rejection is the patch's.  Writes OUTDIR/planted.tsv
# (the bench's row format: a copy not rejected is a row with verdict miss,
# listed as a figure not yet met) and prints one line per copy; exit 1
# when x2, swap or sense is not rejected, or anything cannot run.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv corner lib work base outdir
set bench [file join $root scripts libcheck bench.tcl]
file mkdir $outdir

source [file join $root tests libcheck tsv.tcl]
# the misses of (cell, entry) in a result file
proc misses {rows cell entry} {
    set n 0
    foreach r $rows { if {[dict get $r cell] eq $cell && [dict get $r entry] eq $entry && [dict get $r verdict] eq "miss"} { incr n } }
    return $n
}
# the text range {a b} of the group that opens at the first match of RE
# from FROM (b: its closing brace)
proc group {text re from} {
    if {![regexp -indices -start $from $re $text m]} { return "" }
    set a [lindex $m 0]
    set i [string first "\{" $text [lindex $m 1]]
    set depth 0
    for {set j $i} {$j < [string length $text]} {incr j} {
        set ch [string index $text $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return [list $a $j] } }
    }
    return ""
}
# the range of the when-less GROUP (timing / internal_power) of CELL's
# output O related to P
proc arc_group {text cell o p type} {
    set c [group $text "cell \\(\"$cell\"\\) \\x7b" 0]
    if {$c eq ""} { error "no cell $cell" }
    set pg [group $text "pin \\(\"$o\"\\) \\x7b" [lindex $c 0]]
    if {$pg eq "" || [lindex $pg 0] > [lindex $c 1]} { error "no pin $o in $cell" }
    set at [lindex $pg 0]
    while {1} {
        set g [group $text "$type \\(\\) \\x7b" $at]
        if {$g eq "" || [lindex $g 0] > [lindex $pg 1]} { error "no $type $p->$o in $cell" }
        set body [string range $text {*}$g]
        if {[regexp "related_pin : \"$p\";" $body] && ![regexp {when :} $body]} { return $g }
        set at [expr {[lindex $g 1] + 1}]
    }
}
# the values() rows of table TAB inside range G -> {range rows}
proc table_of {text g tab} {
    set t [group $text "$tab \\(" [lindex $g 0]]
    if {$t eq "" || [lindex $t 1] > [lindex $g 1]} { error "no $tab" }
    set body [string range $text {*}$t]
    regexp -indices {values\((.*?)\);} $body -> vi
    set vs [string range $body {*}$vi]
    set rows {}
    foreach r [regexp -all -inline {"[^"]*"} $vs] { lappend rows [regexp -all -inline {[-+0-9.eE]+} $r] }
    return [list [list [expr {[lindex $t 0] + [lindex $vi 0]}] [expr {[lindex $t 0] + [lindex $vi 1]}]] $rows]
}
proc values_text {rows} {
    join [lmap r $rows {string cat "\"" [join [lmap v $r {format %.6g $v}] ", "] "\""}] ", \\\n                        "
}
proc write_copy {name text what} {
    global outdir
    set f [file join $outdir $name.lib]
    set h [open $f w]
    puts $h "/* DELIBERATE TEST BUG (tests/libcheck/planted.tcl, planted copy '$name'): $what; not a library file */"
    puts -nonewline $h $text
    close $h
    return $f
}

set text [slurp $lib]
set rows [tsv $base]
set states [tsv $base.states]
set plan [slurp [file join $work $corner plan.tcl]]
# the checked arcs: {cell output pin} whose timing rows all pass for ENTRIES
proc candidates {entries} {
    global rows plan
    set out {}
    dict for {c cp} [dict get $plan cells] {
        dict for {o p} [dict get $cp arcs] {
            set ok 1
            foreach e $entries { if {[misses $rows $c $e]} { set ok 0 } }
            if {$ok} { lappend out [list $c $o $p] }
        }
    }
    return $out
}
set results {}
set hard_fail 0
# judge_new NAME FILE CELL ENTRIES: the new misses the judge finds in the
# copy FILE for CELL's ENTRIES (beside the corner run's own), -1 when it
# did not run (a failure)
proc judge_new {name f cell entries} {
    global bench corner work outdir rows hard_fail
    set out [file join $outdir $name.tsv]
    set rc [catch {exec tclsh $bench judge --corner $corner --lib $f --work [file dirname $work/x] --out $out} msg]
    if {$rc} { puts "FAIL planted $name: the judge did not run: [lindex [split $msg \n] end]"; set hard_fail 1; return -1 }
    set got [tsv $out]
    set new 0
    foreach e $entries { incr new [expr {[misses $got $cell $e] - [misses $rows $cell $e]}] }
    return $new
}
proc judge_copy {name f cell entries what must} {
    global results hard_fail
    set new [judge_new $name $f $cell $entries]
    if {$new < 0} return
    set rej [expr {$new > 0}]
    puts "[expr {$rej ? "rejected" : "NOT rejected"}] planted $name: $what ($new new misses of $cell [join $entries /])"
    lappend results [list planted $cell planted_$name $what 1 $rej $rej 1 1 [expr {$rej ? "ok" : "miss"}]]
    if {!$rej && $must} { set hard_fail 1 }
}

# --- x2: one cell_fall table times 2
set cand [candidates {cell_fall}]
if {![llength $cand]} { puts "FAIL planted x2: no arc passes cell_fall at $corner"; exit 1 }
lassign [lindex $cand 0] c o p
set g [arc_group $text $c $o $p timing]
lassign [table_of $text $g cell_fall] r vals
set t2 [string replace $text {*}$r [values_text [lmap row $vals {lmap v $row {expr {2 * $v}}}]]]
judge_copy x2 [write_copy x2 $t2 "$c $p->$o cell_fall times 2"] $c {cell_fall} "$c $p->$o cell_fall x2" 1

# --- swap: rise and fall tables exchanged (timing and internal power);
# an arc whose rise and fall delays differ by more than 1.6x at a point
set pick ""
foreach x [candidates {cell_rise cell_fall}] {
    lassign $x c o p
    set g [arc_group $text $c $o $p timing]
    lassign [table_of $text $g cell_rise] - vr; lassign [table_of $text $g cell_fall] - vf
    foreach i {0 end} {
        set a [lindex $vr $i $i]; set b [lindex $vf $i $i]
        if {$a > 0 && $b > 0 && max($a / $b, $b / $a) > 1.6} { set pick $x; break }
    }
    if {$pick ne ""} break
}
if {$pick eq ""} { puts "FAIL planted swap: no arc with rise and fall apart at $corner"; exit 1 }
lassign $pick c o p
set t3 $text
foreach {type pair} {timing {cell_rise cell_fall} timing {rise_transition fall_transition} internal_power {rise_power fall_power}} {
    set g [arc_group $t3 $c $o $p $type]
    lassign [table_of $t3 $g [lindex $pair 0]] ra va
    lassign [table_of $t3 $g [lindex $pair 1]] rb vb
    # the later range first, so the earlier one's offsets hold
    if {[lindex $ra 0] > [lindex $rb 0]} {
        set t3 [string replace $t3 {*}$ra [values_text $vb]]; set t3 [string replace $t3 {*}$rb [values_text $va]]
    } else {
        set t3 [string replace $t3 {*}$rb [values_text $va]]; set t3 [string replace $t3 {*}$ra [values_text $vb]]
    }
}
judge_copy swap [write_copy swap $t3 "$c $p->$o rise and fall tables exchanged (delay, transition, power)"] $c \
    {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} "$c $p->$o rise and fall swapped" 1

# --- sense: one timing_sense flipped
set pick ""
foreach x [candidates {timing_sense}] {
    lassign $x c o p
    set g [arc_group $text $c $o $p timing]
    if {[regexp -indices {timing_sense : "(positive|negative)_unate"} [string range $text {*}$g] - s]} { set pick [list $c $o $p $g $s]; break }
}
if {$pick eq ""} { puts "FAIL planted sense: no unate arc at $corner"; exit 1 }
lassign $pick c o p g s
set old [string range $text [expr {[lindex $g 0] + [lindex $s 0]}] [expr {[lindex $g 0] + [lindex $s 1]}]]
set new [expr {$old eq "positive" ? "negative" : "positive"}]
set t4 [string replace $text [expr {[lindex $g 0] + [lindex $s 0]}] [expr {[lindex $g 0] + [lindex $s 1]}] $new]
judge_copy sense [write_copy sense $t4 "$c $p->$o timing_sense $old -> $new"] $c {timing_sense} "$c $p->$o timing_sense flipped" 1

# --- state: the least state's values in place of the worst, at the points
# the bench checks (the rest of the table scaled by the middle's ratio)
set pick ""
foreach ent {cell_fall cell_rise fall_transition rise_transition} {
    foreach x [candidates [list $ent]] {
        lassign $x c o p
        set pts [dict create]
        foreach st $states {
            if {[dict get $st cell] ne $c || [dict get $st output] ne $o || [dict get $st entry] ne $ent} continue
            dict lappend pts [dict get $st point] [dict get $st value]
        }
        if {![dict exists $pts middle] || [llength [dict get $pts middle]] < 2} continue
        set lo [tcl::mathfunc::min {*}[dict get $pts middle]]; set hi [tcl::mathfunc::max {*}[dict get $pts middle]]
        if {$lo / $hi < 0.75} { set pick [list $c $o $p $ent $pts]; break }
    }
    if {$pick ne ""} break
}
if {$pick eq ""} {
    puts "NOT rejected planted state: no checked arc passing at $corner has a state 25 % below its worst (listed as a miss)"
    lappend results [list planted - planted_state "no arc to plant: no passing arc with a state 25 % below the worst" 1 0 0 1 1 miss]
} else {
    lassign $pick c o p ent pts
    set g [arc_group $text $c $o $p timing]
    lassign [table_of $text $g $ent] r vals
    set n1 [llength $vals]; set n2 [llength [lindex $vals 0]]
    set mid [expr {[tcl::mathfunc::min {*}[dict get $pts middle]] / [lindex $vals [expr {$n1 / 2}] [expr {$n2 / 2}]]}]
    set nv [lmap row $vals {lmap v $row {expr {$v * $mid}}}]
    foreach {pt i j} [list small 0 0 middle [expr {$n1 / 2}] [expr {$n2 / 2}] largest [expr {$n1 - 1}] [expr {$n2 - 1}]] {
        lset nv $i $j [tcl::mathfunc::min {*}[dict get $pts $pt]]
    }
    set t5 [string replace $text {*}$r [values_text $nv]]
    judge_copy state [write_copy state $t5 "$c $p->$o $ent: the least side state's values (as measured by the bench) in place of the worst"] $c [list $ent] "$c $p->$o $ent least state for worst" 0
}

# --- edge: one cell_fall table scaled so that its farthest point sits just
# past the bench's limit, 0.2 % above its upper bound and 0.2 % under its
# lower one (each must be rejected), beside a control 0.2 % inside it
# (which must not be); the factors come from the corner run's own ratios
# (Liberty over bench at the points it checks)
proc judge_control {name f cell entries what} {
    global results hard_fail
    set new [judge_new $name $f $cell $entries]
    if {$new < 0} return
    set ok [expr {$new == 0}]
    puts "[expr {$ok ? "passed" : "REJECTED"}] control $name: $what ($new new misses of $cell [join $entries /])"
    lappend results [list planted $cell planted_$name $what 1 $ok $ok 1 1 [expr {$ok ? "ok" : "miss"}]]
    if {!$ok} { set hard_fail 1 }
}
set cand [candidates {cell_fall}]
lassign [lindex $cand 0] c o p
set rs {}; set lo ""; set hi ""
foreach r $rows {
    if {[dict get $r cell] ne $c || [dict get $r entry] ne "cell_fall" || ![string match "$p->$o *" [dict get $r subject]]} continue
    set b [dict get $r bench]
    if {![string is double -strict $b] || $b <= 0} continue
    lappend rs [expr {[dict get $r lib] / $b}]
    set lo [dict get $r lo]; set hi [dict get $r hi]
}
if {![llength $rs]} { puts "FAIL planted edge: no cell_fall ratio of $c $p->$o at $corner"; exit 1 }
set rmax [tcl::mathfunc::max {*}$rs]; set rmin [tcl::mathfunc::min {*}$rs]
set g [arc_group $text $c $o $p timing]
lassign [table_of $text $g cell_fall] r vals
foreach {name k must what} [list \
    edge_hi [expr {$hi * 1.002 / $rmax}] 1 "0.2 % over the upper limit $hi" \
    edge_hi_ok [expr {$hi * 0.998 / $rmax}] 0 "0.2 % under the upper limit $hi" \
    edge_lo [expr {$lo * 0.998 / $rmin}] 1 "0.2 % under the lower limit $lo" \
    edge_lo_ok [expr {$lo * 1.002 / $rmin}] 0 "0.2 % over the lower limit $lo"] {
    set tk [string replace $text {*}$r [values_text [lmap row $vals {lmap v $row {expr {$k * $v}}}]]]
    set desc "$c $p->$o cell_fall times [format %.5f $k]: its farthest point $what"
    if {$must} {
        judge_copy $name [write_copy $name $tk $desc] $c {cell_fall} $desc 1
    } else {
        set h [open [file join $outdir $name.lib] w]
        puts $h "/* a control of tests/libcheck/planted.tcl ('$name'): $desc; it must pass */"
        puts -nonewline $h $tk; close $h
        judge_control $name [file join $outdir $name.lib] $c {cell_fall} $desc
    }
}

set f [open [file join $outdir planted.tsv] w]
puts $f [join {corner cell entry subject lib bench ratio lo hi verdict} \t]
foreach r $results { puts $f [join $r \t] }
close $f
set nrej [llength [lsearch -all -index end $results ok]]
puts "planted copies: $nrej of [llength $results] as they must be (the damaged rejected, the controls passed)"
exit $hard_fail
