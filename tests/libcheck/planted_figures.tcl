# Planted copies of the reports whose figures the independent bench
# simulates a second time (scripts/libcheck/bench.tcl figures-judge), which
# the bench must reject.  Each copy is the committed report with one patch
# applied here, in the test, never in the product; its first line says it
# is a deliberate test bug and what it breaks.  The judge reads each copy
# (the other reports as committed) against the measurements of the run
# and must report misses the committed report does not have: more rows
# outside the limits for the planted cell and entries.
#
#   tclsh tests/libcheck/planted_figures.tcl WORK BASELINE.tsv OUTDIR SIM.md HYST.md CSTH.md ADDERS.md
#
# Copies (each chosen where the committed report passes, so a rejection
# is the patch's):
#   lowest_x2    one cell's lowest supply times 2
#   lowest_step  one cell's lowest supply one 25 mV step lower (a supply
#                where a state fails: the least passing for the lowest
#                from which every step above passes)
#   hyst_x2      one Schmitt cell's VT+ - VT- and its fraction of VDD
#                times 2 at one corner
#   hyst_least   at the corner where a Schmitt cell's (VT+ - VT-) / VDD is
#                least, the thresholds and hysteresis of its corner where
#                it is largest in their place
#   static_x2    the current-summing gate's mean static current times 2 at
#                one operating point
#   static_least at one operating point, the smallest state's static
#                current in the largest state's place
#   adder_delay_x2     one adder's longest-carry delay to S7 times 2
#   adder_delay_least  the longest carry's delay to COUT (the lesser of
#                its two) in the place of its delay to S7
#   adder_static_x2    one adder's lowest supply with right static levels
#                times 2
#   adder_static_step  the same one 25 mV step lower (a step where a
#                static level is wrong)
# Writes OUTDIR/planted.tsv (the bench's row format: a copy not rejected is
# a row with verdict miss, listed as a figure not yet met) and prints one
# line per copy; exit 1 when a copy is not rejected or anything cannot run.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv work base outdir simmd hystmd csthmd addmd
set bench [file join $root scripts libcheck bench.tcl]
file mkdir $outdir

source [file join $root tests libcheck tsv.tcl]
proc misses {rows cell entries} {
    set n 0
    foreach r $rows {
        if {[dict get $r cell] eq $cell && [dict get $r entry] in $entries && [dict get $r verdict] eq "miss"} { incr n }
    }
    return $n
}
proc passes {rows cell entries} { expr {![misses $rows $cell $entries]} }
# a table row's cells, and the row rebuilt from them
proc cells {line} { lmap c [split [string range [string trim $line] 1 end-1] |] {string trim $c} }
proc row {cells} { return "| [join $cells { | }] |" }
# the same number of decimals as the report's figure
proc like {old v} {
    if {[regexp {\.([0-9]+)$} $old -> d]} { return [format %.[string length $d]f $v] }
    if {[regexp -nocase {e} $old]} { return [format %.3g $v] }
    if {[string is integer -strict $old]} { return [expr {round($v)}] }
    return [format %.3g $v]
}

set rows [tsv $base]
set results {}
set hard_fail 0
proc judge_copy {name which text cell entries what} {
    global bench work outdir rows results hard_fail simmd hystmd csthmd addmd
    set f [file join $outdir $name.md]
    set h [open $f w]
    puts $h "<!-- DELIBERATE TEST BUG (tests/libcheck/planted_figures.tcl, planted copy '$name'): $what; not a report -->"
    puts -nonewline $h $text
    close $h
    set reps [dict create sim $simmd hyst $hystmd csth $csthmd adders $addmd]
    dict set reps $which $f
    set out [file join $outdir $name.tsv]
    set rc [catch {exec tclsh $bench figures-judge --work $work --out $out --sim-report [dict get $reps sim] \
        --hysteresis-report [dict get $reps hyst] --csth-report [dict get $reps csth] --adders-report [dict get $reps adders]} msg]
    if {$rc} { puts "FAIL planted $name: the judge did not run: [lindex [split $msg \n] end]"; set hard_fail 1; return }
    set got [tsv $out]
    set new [expr {[misses $got $cell $entries] - [misses $rows $cell $entries]}]
    set rej [expr {$new > 0}]
    puts "[expr {$rej ? "rejected" : "NOT rejected"}] planted $name: $what ($new new misses of $cell [join $entries /])"
    lappend results [list planted $cell planted_$name $what 1 $rej $rej 1 1 [expr {$rej ? "ok" : "miss"}]]
    if {!$rej} { set hard_fail 1 }
}

# --- the lowest supply (reports/sim.md, section "DC lowest supply")
set lines [split [slurp $simmd] \n]
set a [lsearch -exact $lines "## DC lowest supply"]
if {$a < 0} { puts "FAIL planted: $simmd has no section \"DC lowest supply\""; exit 1 }
set vrows {}
for {set i $a} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {$i > $a && [string match "## *" $l]} break
    if {[regexp {^\| (ils_hd__[a-z0-9_]+) \| ([0-9]+) \|} $l -> c mv]} { lappend vrows [list $i $c $mv] }
}
set pick ""
foreach v $vrows {
    lassign $v i c mv
    if {$mv >= 50 && 2 * $mv <= 1800 && [passes $rows $c report_lowest_supply]} { set pick $v; break }
}
if {$pick eq ""} { puts "FAIL planted lowest: no cell passing with a lowest supply of 50 to 900 mV"; exit 1 }
lassign $pick i c mv
foreach {name nv what} [list lowest_x2 [expr {2 * $mv}] "$c lowest supply $mv mV times 2" \
                             lowest_step [expr {$mv - 25}] "$c lowest supply one 25 mV step lower ($mv -> [expr {$mv - 25}] mV, a step where a state fails)"] {
    set cl [cells [lindex $lines $i]]
    lset cl 1 $nv
    judge_copy $name sim [join [lreplace $lines $i $i [row $cl]] \n] $c {report_lowest_supply} $what
}

# --- hysteresis (reports/hysteresis.md): rows | corner | VDD | CELL (ours) | VT+ | VT- | VT+ - VT- | / VDD |
set lines [split [slurp $hystmd] \n]
set hrows [dict create]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {![regexp {^\| [a-z]+ -?[0-9]+ C \| [0-9.]+ \| (ils_hd__[a-z0-9_]+) \(ours\) \|} $l -> c]} continue
    dict lappend hrows $c $i
}
set hent {report_vt_plus report_vt_minus report_hysteresis report_hysteresis_vdd report_least_hysteresis}
set pick ""
dict for {c is} $hrows { if {[llength $is] >= 2 && [passes $rows $c $hent]} { set pick $c; break } }
if {$pick eq ""} { puts "FAIL planted hysteresis: no Schmitt cell at two corners or more passing"; exit 1 }
set c $pick
set is [dict get $hrows $c]
# x2 at its first corner
set i [lindex $is 0]
set cl [cells [lindex $lines $i]]
lset cl 5 [like [lindex $cl 5] [expr {2 * [lindex $cl 5]}]]
lset cl 6 [like [lindex $cl 6] [expr {2 * [lindex $cl 6]}]]
judge_copy hyst_x2 hyst [join [lreplace $lines $i $i [row $cl]] \n] $c $hent "$c VT+ - VT- and its fraction of VDD times 2 at [lindex $cl 0] [lindex $cl 1] V"
# the largest in the least's place
set lo ""; set hi ""
foreach i $is {
    set fr [lindex [cells [lindex $lines $i]] 6]
    if {$lo eq "" || $fr < [lindex [cells [lindex $lines $lo]] 6]} { set lo $i }
    if {$hi eq "" || $fr > [lindex [cells [lindex $lines $hi]] 6]} { set hi $i }
}
set cl [cells [lindex $lines $lo]]; set ch [cells [lindex $lines $hi]]
foreach k {3 4 5 6} { lset cl $k [lindex $ch $k] }
judge_copy hyst_least hyst [join [lreplace $lines $lo $lo [row $cl]] \n] $c $hent \
    "$c at [lindex $cl 0] [lindex $cl 1] V (least hysteresis over VDD) the figures of [lindex $ch 0] [lindex $ch 1] V (the largest)"

# --- the current-summing gate (reports/csth_CELL.md): its first operating point
set lines [split [slurp $csthmd] \n]
set t [lsearch -glob $lines "# *"]
if {$t < 0 || ![regexp {^# (ils_hd__[a-z0-9_]+): } [lindex $lines $t] -> c]} { puts "FAIL planted static: $csthmd names no cell"; exit 1 }
set sent {report_static_current report_static_mean}
if {![passes $rows $c $sent]} { puts "FAIL planted static: $c misses at some point of the committed report"; exit 1 }
set a [lsearch -regexp $lines {^## [A-Za-z0-9_]+: (tt|ss|ff) }]
if {$a < 0} { puts "FAIL planted static: $csthmd has no operating point"; exit 1 }
regexp {^## ([A-Za-z0-9_]+):} [lindex $lines $a] -> pt
set hdr ""; set st {}; set mean ""
for {set i [expr {$a + 1}]} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {[string match "## *" $l]} break
    if {![string match "|*" $l]} continue
    set cl [cells $l]
    if {[lindex $cl 0] eq "state"} { set hdr [lsearch -exact $cl "static nA"]; continue }
    if {$hdr eq "" || [regexp {^-+$} [lindex $cl 0]]} continue
    if {[lindex $cl 0] eq "mean"} { set mean $i } else { lappend st [list $i [lindex $cl $hdr]] }
}
if {$hdr eq "" || $hdr < 0 || $mean eq "" || [llength $st] < 2} { puts "FAIL planted static: no table of static current at $pt"; exit 1 }
set cl [cells [lindex $lines $mean]]
set old [lindex $cl $hdr]
lset cl $hdr [like $old [expr {2 * $old}]]
judge_copy static_x2 csth [join [lreplace $lines $mean $mean [row $cl]] \n] $c $sent "$c mean static current at $pt times 2 ($old -> [lindex $cl $hdr] nA)"
set st [lsort -real -index 1 $st]
lassign [lindex $st 0] - small; lassign [lindex $st end] ib big
set cl [cells [lindex $lines $ib]]
lset cl $hdr $small
judge_copy static_least csth [join [lreplace $lines $ib $ib [row $cl]] \n] $c $sent \
    "$c at $pt: the smallest state's static current ($small nA) in place of the largest's ([lindex $cl 0], $big nA)"

# --- the adders (reports/adders.md): the longest carry's delays and the
# lowest supply with right static levels, of our ripple-carry adder
set lines [split [slurp $addmd] \n]
set i [lsearch -regexp $lines {^\| tt [0-9.]+ V \| ripple-carry \(ours\) \|}]
if {$i < 0} { puts "FAIL planted adders: $addmd has no delay row of the ripple-carry adder at tt"; exit 1 }
set c adder_rca
if {![passes $rows $c {report_adder_delay report_adder_static_supply}]} { puts "FAIL planted adders: $c misses in the committed report"; exit 1 }
set cl [cells [lindex $lines $i]]
if {![regexp {^([0-9.]+) (ns|ps|us)$} [lindex $cl 3] -> v u]} { puts "FAIL planted adders: S7 delay '[lindex $cl 3]' is not a time"; exit 1 }
set c2 $cl
lset c2 3 "[like $v [expr {2 * $v}]] $u"
judge_copy adder_delay_x2 adders [join [lreplace $lines $i $i [row $c2]] \n] $c {report_adder_delay} "$c S7 delay of the longest carry at [lindex $cl 0] times 2 ([lindex $cl 3] -> [lindex $c2 3])"
set c2 $cl
lset c2 3 [lindex $cl 4]
judge_copy adder_delay_least adders [join [lreplace $lines $i $i [row $c2]] \n] $c {report_adder_delay} \
    "$c at [lindex $cl 0]: the longest carry's delay to COUT ([lindex $cl 4]) in the place of its delay to S7 ([lindex $cl 3])"
set i [lsearch -regexp $lines {^\| tt \| [0-9.]+ V}]
if {$i < 0} { puts "FAIL planted adders: $addmd has no row of the lowest supply with right static levels at tt"; exit 1 }
set cl [cells [lindex $lines $i]]
if {![regexp {^([0-9.]+) V(.*)$} [lindex $cl 1] -> v rest]} { puts "FAIL planted adders: '[lindex $cl 1]' is not a supply"; exit 1 }
foreach {name nv what} [list adder_static_x2 [expr {2 * $v}] "$c lowest supply with right static levels at tt times 2" \
                             adder_static_step [expr {$v - 0.025}] "$c lowest supply with right static levels at tt one 25 mV step lower (a step where a level is wrong)"] {
    set c2 $cl
    lset c2 1 "[format %.3f $nv] V$rest"
    judge_copy $name adders [join [lreplace $lines $i $i [row $c2]] \n] $c {report_adder_static_supply} "$what ([lindex $cl 1] -> [lindex $c2 1])"
}

set f [open [file join $outdir planted.tsv] w]
puts $f [join {corner cell entry subject lib bench ratio lo hi verdict} \t]
foreach r $results { puts $f [join $r \t] }
close $f
set nrej [llength [lsearch -all -index end $results ok]]
puts "planted copies of the reports: $nrej of [llength $results] rejected"
exit $hard_fail
