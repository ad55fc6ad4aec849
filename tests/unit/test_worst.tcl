# Unit tests of every worst, least or greatest value the project judges,
# reports or writes to Liberty, without any tool: each reduction is given
# two unequal inputs in both orders, and must give the same, right one of
# them both times (a min taken for a max, or the first input kept whatever
# it is, fails one order or the other).
#   max_capacitance     scripts/liberty/write.tcl max_load_for_transition
#   max_transition      scripts/liberty/write.tcl lib_max_transition_of,
#                       max_load_for_transition (over the limit at the
#                       smallest load)
#   a non-unate arc     scripts/liberty/characterise.tcl char_keep_worst
#   specify delays      scripts/liberty/parse.tcl lib_delay_table
#                       (scripts/verilog.tcl's worst over an arc's cases)
#   characteriser error scripts/liberty/validate.tcl val_compare,
#                       val_delay_figures, val_worst_outliers,
#                       val_kit_tables
#   views re-simulated  checks/views_interp.tcl interp_entry
#   the bench's kit arc scripts/sim/report.tcl lib_arc
#   drive strength      scripts/unmet.tcl drive_vs_kit (delay, transition)
#   hysteresis          scripts/unmet.tcl hysteresis,
#                       scripts/sim/hysteresis.tcl hyst_smallest
#   adders              scripts/unmet.tcl adders (faster, vmin, sta_lv),
#                       scripts/adders/report.tcl worst, lowest_of,
#                       lowest_of_both, scripts/adders/lib.tcl
#                       stack_currents (slower_current), judge (settle),
#                       scripts/adders/sta_lv.tcl (the max path)
#   lowest supply       scripts/sim/vmin.tcl vmin_lowest
#   block slack         checks/block_sta.tcl least_slack_path
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here harness.tcl]
source [file join $root scripts liberty validate.tcl]
source [file join $root scripts unmet.tcl]
set tmp [exec mktemp -d /tmp/ils_worst_test.XXXXXX]

# The top-level `proc NAME` commands of FILE (a script that runs tools
# when run), defined here without running anything else of it
proc source_procs {file names} {
    set h [open $file]; set text [read $h]; close $h
    set cmd ""; set found {}
    foreach line [split $text \n] {
        append cmd $line \n
        if {![info complete $cmd]} continue
        if {[regexp {^\s*proc\s+(\S+)} $cmd -> n] && $n in $names} { uplevel #0 $cmd; lappend found $n }
        set cmd ""
    }
    check "[file tail $file]: procs [join $names {, }] found" {[lsort $found] eq [lsort $names]}
}
proc write_file {f text} { set h [open $f w]; puts -nonewline $h $text; close $h; return $f }
# both orders of two items
proc orders {a b} { list [list $a $b] [list $b $a] }

# --- max_capacitance: the least load at which any arc's transition reaches
# the limit.  Arc S crosses 1.5 ns at 0.01 + 0.09 * 0.5 / 1.0 = 0.055 pF,
# arc L at 0.01 + 0.09 * 0.5 / 0.5 = 0.1 pF, minus nothing: 0.055 either way
set ::lib_max_transition 1.5
set i2 {0.001 0.01 0.1}
set arcS [dict create pin A out Y tables [dict create rise_transition {{0.1 1.0 2.0}} fall_transition {{0.1 0.2 0.3}}]]
set arcL [dict create pin B out Y tables [dict create rise_transition {{0.1 0.2 0.3}} fall_transition {{0.1 1.0 1.5}}]]
foreach o [orders $arcS $arcL] {
    set c [dict create name t index2 $i2 arcs $o]
    check "max_capacitance: the least crossing over arcs [join [lmap a $o {dict get $a pin}] ,]" \
        {abs([max_load_for_transition $c] - 0.055) < 1e-12}
}
# the same two crossings as two slew rows of one arc, and as the two edges
foreach o [orders {0.1 1.0 2.0} {0.1 1.0 1.5}] {
    set a [dict create pin A out Y tables [dict create rise_transition $o fall_transition {{0.1 0.2 0.3} {0.1 0.2 0.3}}]]
    check "max_capacitance: the least crossing over slew rows ([lindex $o 0 end] first)" \
        {abs([max_load_for_transition [dict create name t index2 $i2 arcs [list $a]]] - 0.055) < 1e-12}
}
foreach {r f} {{{0.1 1.0 2.0}} {{0.1 1.0 1.5}}  {{0.1 1.0 1.5}} {{0.1 1.0 2.0}}} {
    set a [dict create pin A out Y tables [dict create rise_transition $r fall_transition $f]]
    check "max_capacitance: the least crossing over edges (rise ends [lindex $r 0 end])" \
        {abs([max_load_for_transition [dict create name t index2 $i2 arcs [list $a]]] - 0.055) < 1e-12}
}

# --- max_transition: the top of the corner's slew index, whatever order
# it is given in; the kit's 1.5 ns without one.  A cell over it at the
# smallest load is an error naming the arc that is over, first or second
foreach o [orders 6.4 6200] {
    check "max_transition: the largest slew ([lindex $o 0] first)" {[lib_max_transition_of [dict create slews $o]] == 6200}
}
check "max_transition: the kit's 1.5 ns with no slews of its own" \
    {[lib_max_transition_of [dict create slews ""]] == 1.5 && [lib_max_transition_of [dict create]] == 1.5}
set ::lib_max_transition 1.5
set over [dict create pin B out Y tables [dict create rise_transition {{1.6 2.0 3.0}} fall_transition {{0.1 0.2 0.3}}]]
set under [dict create pin A out Y tables [dict create rise_transition {{1.4 2.0 3.0}} fall_transition {{0.1 0.2 0.3}}]]
foreach o [orders $over $under] {
    fails "max_transition: the arc over it at the smallest load ([dict get [lindex $o 0] pin] first)" \
        {max_load_for_transition [dict create name t index2 $i2 arcs $o]} \
        "cell t arc B: rise_transition 1.6 ns at the smallest load is over max_transition 1.5 ns"
}

# --- a non-unate arc: each entry the worse (larger) of its two senses,
# delay, transition and energy alike
foreach o [orders 0.30 0.45] {
    set d [dict create]
    foreach v $o { char_keep_worst d cell_rise,0,0 $v }
    char_keep_worst d cell_fall,0,0 [lindex $o 0]
    check "non-unate arc: the worse of two senses ([lindex $o 0] first)" \
        {[dict get $d cell_rise,0,0] == 0.45 && [dict get $d cell_fall,0,0] == [lindex $o 0] && [dict size $d] == 2}
}

# --- specify delays (scripts/verilog.tcl): per arc the worst cell_rise and
# cell_fall over its timing groups (its `when` cases), each on its own
proc lib_one_cell {groups} {
    set t "library (\"t\") \{\n cell (\"c\") \{\n  pin (\"A\") \{ direction : \"input\"; capacitance : 0.002; \}\n"
    append t "  pin (\"B\") \{ direction : \"input\"; capacitance : 0.002; \}\n"
    append t "  pin (\"Y\") \{ direction : \"output\"; function : \"(A^B)\";\n"
    foreach {when r f} $groups {
        append t "   timing () \{ related_pin : \"A\"; timing_sense : \"non_unate\"; when : \"$when\";\n"
        # a table: one value everywhere, or its rows
        foreach {k v} [list cell_rise $r cell_fall $f rise_transition 0.1 fall_transition 0.1] {
            if {[llength $v] == 1} { set v [list [list $v $v] [list $v $v]] }
            set rows [join [lmap row $v {string cat \" [join $row {, }] \"}] {, }]
            append t "    $k (\"t\") \{ index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\"); values ($rows); \}\n"
        }
        append t "   \}\n"
    }
    append t "  \}\n \}\n\}\n"
}
foreach o [orders {B 0.20 0.05} {!B 0.10 0.30}] {
    set f [write_file [file join $tmp delays.lib] [lib_one_cell [concat {*}$o]]]
    check "specify delay: the worst rise and the worst fall over the arc's cases ([lindex $o 0 0] first)" \
        {[lib_delay_table $f 0.05 0.005] eq {{c A->Y 0.2000 0.3000}}}
}

# --- the characteriser's worst error (scripts/liberty/validate.tcl): the
# largest |error| and the entry it is at, +10 % and -30 % in either place;
# the kit's non-unate arc as the entry-by-entry worse of its two groups
proc body_of {groups} { lindex [dict values [lib_cells [lib_parse_text [lib_one_cell $groups]]]] 0 }
set kit [body_of {B 0.10 0.10}]
foreach {o at} [list {0.11 0.07} {slew 0.01, load 0.1: 0.0700 vs 0.1000 ns} {0.07 0.11} {slew 0.01, load 0.001: 0.0700 vs 0.1000 ns}] {
    # our cell_rise: row 0 the two entries o, the rest the kit's
    set ours [body_of [list "" [list $o {0.10 0.10}] 0.10]]
    set ::val_outliers {}
    set cmp [val_compare $ours $kit 0.005]
    lassign [dict get $cmp {A->Y cell_rise}] mean max bias n worst
    check "characteriser error: the largest |error| of +10 % and -30 % ([lindex $o 0] first)" \
        {abs($max - 30) < 1e-9 && $worst eq $at && abs($mean - 10) < 1e-9 && $n == 4}
    check "characteriser error: the -30 % entry is the one outlier ([lindex $o 0] first)" \
        {[llength $::val_outliers] == 1 && abs([lindex $::val_outliers 0 6] + 30) < 1e-9}
}
# the worst delay error over the cells (characterisation.tsv's
# delay_max_abs_pct, judged as char_worst): 30 % in one cell, 12 % in the
# other, either first; transition errors (50 %) are not delay errors
set cA [dict create {A->Y cell_rise} {10.0 30.0 0 4 w} {A->Y cell_fall} {2.0 5.0 0 4 w} {A->Y rise_transition} {20.0 50.0 0 4 w}]
set cB [dict create {A->Y cell_rise} {4.0 12.0 0 4 w} {A->Y cell_fall} {4.0 6.0 0 4 w}]
foreach o [orders $cA $cB] {
    check "characteriser error: the largest delay |error| over the cells, 30 % ([lindex [dict get [lindex $o 0] {A->Y cell_rise}] 1] % first)" \
        {[val_delay_figures $o] eq {5.0 30.0 16}}
}
# the report's worst delay entries: the largest |error| first, -45 % before
# +30 % before +25 %, in whatever order they were found
set outl {{fa A->X cell_rise 0.01 0.001 0.1 0.2 30.0} {fa A->X cell_fall 0.01 0.1 0.1 0.2 -45.0} {fa B->X cell_rise 1.0 0.1 0.1 0.2 25.0}}
foreach o [list $outl [lreverse $outl]] n {"as found" "reversed"} {
    check "characteriser outliers: the two worst, largest |error| first ($n)" \
        {[lmap x [val_worst_outliers $o 2] {lindex $x 7}] eq {45.0 30.0}}
}
foreach o [orders {B 0.20 0.05} {!B 0.10 0.30}] {
    lassign [val_kit_tables [body_of [concat {*}$o]] A Y] kt ng
    check "characteriser: the kit's non-unate arc, the worse of its groups ([lindex $o 0 0] first)" \
        {$ng == 2 && [dict get $kt cell_rise values] eq {{0.2 0.2} {0.2 0.2}} && [dict get $kt cell_fall values] eq {{0.3 0.3} {0.3 0.3}}}
}

# the re-simulation of the views (checks/views_interp.tcl): the worst error
# of its entries, the table 5 % over and 20 % under the simulation, either
# first
source_procs [file join $root checks views_interp.tcl] interp_entry
foreach o [orders {0.100 0.105} {0.100 0.080}] {
    set worst 0
    foreach st $o { lassign [interp_entry $worst {*}$st] e worst }
    check "views re-simulation: the worst of +5 % and -20 % ([lindex $o 0 1] first)" {abs($worst - 20) < 1e-9}
}
# the bench's Liberty figures of a non-unate kit arc (scripts/sim/report.tcl
# lib_arc): each figure the worse of its timing groups, either first
source_procs [file join $root scripts sim report.tcl] lib_arc
set gp [dict create related A pin Y when "" sense positive_unate cell_rise 0.20 cell_fall 0.05 rise_transition 0.1 fall_transition 0.3 rise_energy 2.0 fall_energy ""]
set gn [dict create related A pin Y when "" sense negative_unate cell_rise 0.10 cell_fall 0.30 rise_transition 0.2 fall_transition 0.1 rise_energy 1.0 fall_energy 4.0]
foreach o [orders $gp $gn] {
    set a [lib_arc [dict create arcs $o] A Y]
    check "bench: a non-unate kit arc, the worse of its groups ([dict get [lindex $o 0] sense] first)" \
        {[lmap k {cell_rise cell_fall rise_transition fall_transition rise_energy fall_energy} v {0.2 0.3 0.2 0.3 2.0 4.0} {expr {[dict get $a $k] == $v}}] eq {1 1 1 1 1 1} &&
         [dict get $a sense] eq "non_unate"}
}

# --- drive strength (scripts/unmet.tcl drive_vs_kit) on the unmet case's
# Liberty pair (tests/cases/unmet/measured): at the middle point the kit's
# worse group gives cell_rise 0.100, cell_fall 0.080, rise_transition
# 0.120, fall_transition 0.100 ns.  Ours: transition +3 % and -8 % (the
# worst is 8 %, on whichever edge holds it), delay 1.02x and 1.07x; the
# kit's two groups in either order
set case [file join $root tests cases unmet]
set ltext [unmet::read_file [file join $case measured views ils_hd__tt_025C_1v80.lib]]
set ktext [unmet::read_file [file join $case measured kit_tt.lib]]
set manifest [unmet::load_manifest [file join $case manifest.tcl]]
# the kit's Liberty with its two timing groups swapped
set g1 [string first "            timing ()" $ktext]
set g2 [string first "            timing ()" $ktext [expr {$g1 + 1}]]
set gend [string last "        \}\n    \}\n\}" $ktext]
set kswap [string cat [string range $ktext 0 [expr {$g1 - 1}]] [string range $ktext $g2 [expr {$gend - 1}]] \
    [string range $ktext $g1 [expr {$g2 - 1}]] [string range $ktext $gend end]]
check "drive case: the kit's groups swapped" {$kswap ne $ktext && [string length $kswap] == [string length $ktext] &&
    [string first negative_unate $kswap] < [string first positive_unate $kswap]}
proc drive_measure {stat rise fall kitl} {
    global tmp ltext manifest
    set keys [expr {$stat eq "delay" ? {cell_rise cell_fall} : {rise_transition fall_transition}}]
    set mid [expr {$stat eq "delay" ? {0.105 0.080} : {0.126 0.095}}]
    set t $ltext
    foreach k $keys m $mid v [list $rise $fall] {
        set i [string first "$k (" $t]
        set j [string first $m $t $i]
        set t [string replace $t $j [expr {$j + [string length $m] - 1}] $v]
    }
    file mkdir [file join $tmp drive views]
    write_file [file join $tmp drive views ils_hd__tt_025C_1v80.lib] $t
    set ctx [dict create since "" manifest $manifest build [file join $tmp drive] kit_lib $kitl]
    unmet::measure d [dict create measure [dict create kind drive_vs_kit stat $stat drives unm_inv]] $ctx
}
set kswapf [write_file [file join $tmp kit_swapped.lib] $kswap]
foreach kitl [list [file join $case measured kit_tt.lib] $kswapf] kn {"kit as written" "kit groups swapped"} {
    foreach {r f want edge} {0.1236 0.092 8.0 fall_transition 0.1296 0.097 8.0 rise_transition} {
        lassign [lindex [drive_measure transition $r $f $kitl] 0] c v text
        check "drive transition: the worst of +3 % and -8 % is on $edge ($kn)" \
            {$c eq "unm_inv" && abs($v - $want) < 1e-6 && [string match "* A->Y $edge *" $text]}
    }
    foreach {r f want edge} {0.102 0.0856 1.07 cell_fall 0.107 0.0816 1.07 cell_rise} {
        lassign [lindex [drive_measure delay $r $f $kitl] 0] c v text
        check "drive delay: the worst of 1.02x and 1.07x is on $edge ($kn)" \
            {$c eq "unm_inv" && abs($v - $want) < 1e-6 && [string match "1.070x A->Y $edge *" $text]}
    }
}

# --- hysteresis: the smallest (VT+ - VT-) / VDD over the corners, at
# either corner (0.10 V at 1.80 V = 0.056 VDD against 0.28 V at 1.60 V =
# 0.175 VDD, and the other way round), in the list of figures not yet met
# and in the bench's report
file mkdir [file join $tmp hyst sim]
write_file [file join $tmp manifest_h.tcl] "declare_cell unm_st Y {!\$A} inv_1 schmitt 1\n"
set hman [unmet::load_manifest [file join $tmp manifest_h.tcl]]
foreach {htt hss want corner} {0.10 0.28 0.056 tt  0.34 0.10 0.062 ss} {
    set res [dict create]
    foreach c {tt ss} v {1.80 1.60} h [list $htt $hss] {
        dict set res $c [dict create vdd $v fails {} subject [dict create unm_st [dict create hyst $h]]]
        write_file [file join $tmp hyst sim hyst_$c.result] [dict get $res $c]
    }
    set ctx [dict create since "" manifest $hman build [file join $tmp hyst]]
    foreach cs {{tt ss} {ss tt}} {
        lassign [lindex [unmet::measure h [dict create measure [dict create kind hysteresis corners $cs]] $ctx] 0] c v text
        check "hysteresis (unmet): the smallest, at $corner (corners $cs)" {$c eq "unm_st" && $v == $want && [string match "* at $corner, *" $text]}
    }
    source_procs [file join $root scripts sim hysteresis.tcl] hyst_smallest
    foreach cs {{tt ss} {ss tt}} {
        lassign [hyst_smallest $res $cs unm_st] m mc
        check "hysteresis (report): the smallest, at $corner (corners $cs)" {abs($m - $want) < 0.001 && $mc eq $corner}
    }
}

# --- the adders (scripts/unmet.tcl adders): how much slower than the
# other adder, the worst over the supplies of this make test (2.0x at one,
# 1.5x at the other, either way round) and of the committed sweep
set ad [file join $tmp adders]; file mkdir $ad
proc adders_res {s7a s7b {passa 1}} {
    dict create sequence {{0x00 0x00 init x} {0xFF 0x01 longest y}} \
        adder [dict create rca [dict create pass $passa vectors [dict create 1 [dict create delay [dict create s7 $s7a]]]] \
                           cla [dict create pass 1 vectors [dict create 1 [dict create delay [dict create s7 $s7b]]]]]
}
set actx [dict create since "" manifest {} adders $ad adders_sweep [file join $tmp no_sweep.tsv]]
set fm [dict create measure [dict create kind adders stat faster adder rca than cla]]
foreach {x1800 x600 want at} {2.0 1.5 2.000x "tt 1800 mV" 1.5 2.0 2.000x "tt 600 mV"} {
    write_file [file join $ad tt_1800.result] [adders_res [expr {$x1800 * 1e-9}] 1e-9]
    write_file [file join $ad tt_600.result] [adders_res [expr {$x600 * 1e-6}] 1e-6]
    lassign [lindex [unmet::adders_measure [dict get $fm measure] $actx] 0] s v text
    check "adders faster: the worst of 2.0x and 1.5x, at $at" {abs($v - 2.0) < 1e-9 && [string match "*: $want at $at (*" $text]}
}
# the committed sweep's supplies: 2.5x there is worse, 1.2x is not
foreach {sx want} {2.5 "2.500x at ss 300 mV in the sweep" 1.2 "2.000x at tt 600 mV"} {
    set sw "corner\tmv\tadder\tpass\ts7_s\nss\t300\trca\t1\t[expr {$sx * 1e-5}]\nss\t300\tcla\t1\t1e-5\n"
    dict set actx adders_sweep [write_file [file join $tmp sweep.tsv] $sw]
    lassign [lindex [unmet::adders_measure [dict get $fm measure] $actx] 0] s v text
    check "adders faster: the sweep's ${sx}x against this make test's 2.0x" {[string match "*: $want (*" $text]}
}
# the stated lowest supply: from the top down while every one passes
# (1800, 600 pass, 300 fails, 250 passes again: 600), the rows in either order
set rows {{tt 1800 rca 1} {tt 600 rca 1} {tt 300 rca 0} {tt 250 rca 1}}
write_file [file join $ad tt_600.result] [adders_res 1e-6 1e-6]
foreach o [list $rows [lreverse $rows]] n {"top first" "bottom first"} {
    dict set actx adders_sweep [write_file [file join $tmp sweep.tsv] "corner\tmv\tadder\tpass\n[join [lmap r $o {join $r \t}] \n]\n"]
    lassign [lindex [unmet::adders_measure [dict create stat vmin corner tt adders rca] $actx] 0] s v text
    check "adders lowest supply (unmet): 600 mV, not the 250 below a failure ($n)" {$s eq "rca" && $v == 600}
}
source_procs [file join $root scripts adders report.tcl] {worst lowest_of lowest_of_both}
foreach o [list $rows [lreverse $rows]] n {"top first" "bottom first"} {
    set trows [lmap r $o {dict create corner [lindex $r 0] mv [lindex $r 1] adder [lindex $r 2] pass [lindex $r 3]}]
    check "adders lowest supply (report): 600 mV, 300 below it ($n)" {[lowest_of $trows tt rca] eq {600 300}}
}
# the worst vector: the largest settle time over the judged vectors
foreach o [orders 3e-9 7e-9] {
    set res [dict create sequence {{0 0 init i} {1 2 named a} {3 4 named b}} \
        adder [dict create rca [dict create vectors [dict create 0 {settle 1e-6} 1 [list settle [lindex $o 0]] 2 [list settle [lindex $o 1]]]]]]
    check "adders worst vector: the slowest settle of 3 and 7 ns ([lindex $o 0] first)" \
        {[worst $res rca] eq [list [expr {[lindex $o 0] == 7e-9 ? 1 : 2}] 7e-9]}
}
# the supply the waveform panel shows both adders at: the higher of their
# lowest supplies (either one "" when it has none)
foreach o [orders 600 950] {
    check "adders: the lowest supply of both, the higher of 600 and 950 mV ([lindex $o 0] first)" {[lowest_of_both $o] == 950}
}
check "adders: the lowest supply of both, one without" {[lowest_of_both {"" 600}] == 600 && [lowest_of_both {600 ""}] == 600 && [lowest_of_both {"" ""}] eq ""}
# the window's current: the slower (smaller) of the two stacks' currents,
# the nfet's or the pfet's
source [file join $root scripts adders lib.tcl]
foreach {in ip} {2e-6 5e-7 5e-7 2e-6} {
    # (the stack table: stack -> mV -> current; the adder's stacks by name)
    set cur [adders::stack_currents [dict create nfet [dict create 1800 $in] pfet [dict create 1800 $ip]] {nfet pfet}]
    check "adders window: the slower stack's current (nfet $in, pfet $ip)" {[dict get $cur 1800] == 5e-7}
}
# a vector's settle: the last time any output is outside 10 % of its final
# rail, S0 (rising) out until 3 ns and S1 (a glitch) until 6 ns, or the
# other way round: 5 ns after the inputs either way (the last row out)
proc judge_case {ts0 ts1} {
    set outs [adders::outputs]
    set idx [dict create supply [expr {[llength $outs] + 1}]]
    set c 0; foreach o $outs { dict set idx $o [incr c] }
    set rows {}
    for {set t 0} {$t <= 20} {incr t} {
        set row [list [expr {$t * 1e-9}]]
        foreach o $outs {
            lappend row [expr {$o eq "s0" ? ($t >= 10 + $ts0 ? 1.0 : 0.0) : $o eq "s1" ? ($t > 10 && $t < 10 + $ts1 ? 1.0 : 0.0) : 0.0}]
        }
        lappend rows [lappend row 0.0]
    }
    set r [adders::judge {{0x00 0x00} {0x01 0x00}} $rows $idx 1.0 10e-9 0.0]
    dict get $r 1 settle
}
foreach {a b} {3 6 6 3} {
    check "adders settle: the latest output, S0 at $a ns, S1 at $b ns" {abs([judge_case $a $b] - 5e-9) < 1e-15}
}

# the STA difference at 0.6 V: OpenSTA's arrival on the slowest (max)
# path, then its magnitude, -20 % as far out as +20 %
set stalv [unmet::read_file [file join $root scripts adders sta_lv.tcl]]
check "adders STA at 0.6 V: the arrival of the slowest (max) path" \
    {[regexp -- {find_timing_paths -unconstrained [^\n]* -path_delay max\\\]} $stalv] && ![regexp -- {-path_delay min} $stalv]}
foreach o [orders "rca\ts7\t120.0\t150.0\t-20.00" "cla\ts7\t105.0\t100.0\t5.00"] {
    write_file [file join $ad sta_lv.tsv] "adder\toutput\tsta_ns\tspice_ns\terr_pct\n[join $o \n]\n"
    set out [unmet::adders_measure [dict create stat sta_lv] $actx]
    check "adders STA at 0.6 V: |-20 %| and |+5 %| ([lindex $o 0 0] first)" \
        {[lsearch -inline -index 0 $out "rca s7"] eq {{rca s7} 20.0 {-20.0 % (OpenSTA 120 ns, ngspice 150 ns)}} &&
         [lindex [lsearch -inline -index 0 $out "cla s7"] 1] == 5.0}
}

# --- the DC lowest supply (scripts/sim/vmin.tcl): the lowest supply from
# which every higher one passes, whatever order the supplies come in
source_procs [file join $root scripts sim vmin.tcl] vmin_lowest
set vpass {1800 1 1775 1 1750 1 1725 0 1700 1}
foreach o [list $vpass [concat {*}[lreverse [lmap {k v} $vpass {list $k $v}]]]] n {"top first" "bottom first"} {
    check "lowest supply: 1750 mV, not 1700 below a failure nor the top ($n)" {[vmin_lowest $o] == 1750}
}
check "lowest supply: the top when the next fails" {[vmin_lowest {1800 1 1775 0 1750 1}] == 1800}
check "lowest supply: the bottom when every one passes" {[vmin_lowest {1775 1 1800 1 1750 1}] == 1750}

# --- a block's worst slack (checks/block_sta.tcl): the path of least slack
# over the path groups, in either order; and the paths it is taken from
# are setup (max) paths
source_procs [file join $root checks block_sta.tcl] least_slack_path
proc get_property {p k} { dict get $p $k }
foreach o [orders {name p1 slack 0.35} {name p2 slack -0.12}] {
    check "block slack: the least of 0.35 and -0.12 ns ([dict get [lindex $o 0] slack] first)" \
        {[dict get [least_slack_path $o] name] eq "p2"}
}
rename get_property {}
set sta [unmet::read_file [file join $root checks block_sta.tcl]]
check "block slack: taken over setup (max) paths" \
    {[regexp {set pe \[least_slack_path \[find_timing_paths -path_delay max } $sta]}

file delete -force $tmp
unit_done worst
