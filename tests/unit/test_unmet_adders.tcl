# Unit tests of the adders measure of the list of figures not yet met
# (scripts/unmet.tcl, kind adders; specification S13), no tool but tclsh.  The case,
# tests/cases/unmet_adders/: the four adders targets (targets.tcl) and bench
# results as scripts/adders/bench.tcl writes them (measured/adders) with a
# committed sweep table (measured/adders_sweep.tsv).  All met, then each
# figure made to miss, be stale, absent or malformed; the lp adders' targets
# (leakage against the kit RCA extracted, kitx; the lowest supply) on a copy
# of the results with rcalp, clalp and kitx added, met, missed and with an
# adder or the reference missing; and the library's own cells/targets.tcl
# declares the four and the lp three.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts unmet.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set case [file join $root tests cases unmet_adders]
set m [file join $case measured]
set tmp [exec mktemp -d /tmp/ils_unmet_adders.XXXXXX]

# unmet.tcl write on the case -> {exit output rows}
proc write_case {args} {
    global root case m tmp
    set out [file join $tmp unmet.md]; set rows [file join $tmp rows.tsv]
    file delete -force $out $rows
    set o [dict create --targets [file join $case targets.tcl] --manifest [file join $root tests cases unmet manifest.tcl] \
        --build $tmp --reports $tmp --adders [file join $m adders] --adders-sweep [file join $m adders_sweep.tsv] \
        --out $out --rows $rows]
    foreach {k v} $args { dict set o $k $v }
    set rc [catch {exec tclsh [file join $root scripts unmet.tcl] write {*}$o} msg]
    set r [expr {[file exists $rows] ? [unmet::read_rows $rows] : {}}]
    return [list $rc $msg $r]
}
proc row_of {rows target} { lsearch -all -inline -index 0 $rows $target }
# a copy of the results with one file's text changed by a string map
proc variant {name file map} {
    global m tmp
    set d [file join $tmp $name]
    file delete -force $d; file copy [file join $m adders] $d
    set f [file join $d $file]
    set h [open $f]; set t [read $h]; close $h
    set h [open $f w]; puts -nonewline $h [string map $map $t]; close $h
    return $d
}

# --- met: every figure measured, no row
lassign [write_case] rc msg rows
check "met: write exits 0" {$rc == 0}
check "met: 7 figures measured, none missed" {[string match "unmet: 0 figures not yet met of 7 measured, 4 targets*" $msg]}

# --- leakage: rca at 0.6x the kit's is a row with both figures
set d [variant leak tt_1800.result [list "leak \{0 2e-11 1 2e-11\} leak_mean 2e-11" "leak \{0 3e-11 1 3e-11\} leak_mean 3e-11"]]
lassign [write_case --adders $d] rc msg rows
check "leak 0.6x: one row" {[llength $rows] == 1 && [lindex $rows 0 0] eq "adders_leak_tt" && [lindex $rows 0 1] eq "rca"}
check "leak 0.6x: the figures" {[string match "0.600x (30.00 pA vs kit 50.00 pA, mean of 2 states)" [lindex $rows 0 3]]}

# --- lowest supply: stated 200 mV (the sweep fails at 175) is a row
set sw [file join $tmp sweep200.tsv]
set h [open [file join $m adders_sweep.tsv]]; set t [read $h]; close $h
set h [open $sw w]; puts -nonewline $h [string map {"tt\t175\trca\t1" "tt\t175\trca\t0"} $t]; close $h
set d [variant v200 tt_175.result {"mv 175" "mv 200"}]
file rename [file join $d tt_175.result] [file join $d tt_200.result]
lassign [write_case --adders $d --adders-sweep $sw] rc msg rows
check "vmin 200 mV > 175 mV: a row for rca" {[llength [row_of $rows adders_vmin_tt]] == 2 &&
    [lindex [row_of $rows adders_vmin_tt] 0 1] eq "rca" && [string match "200 mV (tt*" [lindex [row_of $rows adders_vmin_tt] 0 3]]}
check "vmin 200 mV: cla's stated 175 mV result absent: not measured" {
    [llength $rows] == 2 && [string match "not measured (*tt_175.result absent) (the stated lowest supply 175 mV)" [lindex [row_of $rows adders_vmin_tt] 1 3]]}
# the adder fails at its stated lowest supply in this make test
set d [variant vfail tt_175.result [list "rca \{pass 1 fails \{\}" "rca \{pass 0 fails \{\{11111111 + 00000001 (longest carry): s7 wrong\}\}"]]
lassign [write_case --adders $d] rc msg rows
check "vmin: fails at its stated supply: not measured, says why" {[llength $rows] == 1 &&
    [string match "not measured (fails at its stated lowest supply 175 mV in this make test: *s7 wrong)" [lindex $rows 0 3]]}
lassign [write_case --adders-sweep [file join $tmp no_sweep.tsv]] rc msg rows
check "vmin: no sweep table: two rows, not measured" {[llength $rows] == 2 &&
    [llength [lsearch -all -glob -index 3 $rows "not measured (*no_sweep.tsv absent: make adders-sweep)"]] == 2}

# --- faster: the lookahead slower at one supply of the sweep is a row
set sw [file join $tmp sweep_slow.tsv]
set h [open $sw w]; puts -nonewline $h [regsub {tt\t1000\tcla\t1\t\S+} $t "tt\t1000\tcla\t1\t2e-08"]; close $h
lassign [write_case --adders-sweep $sw] rc msg rows
check "faster: cla slower at 1000 mV of the sweep: a row naming it" {[llength $rows] == 1 && [lindex $rows 0 0] eq "adders_cla_faster" &&
    [string match "worst of 3 supplies of this make test and 4 of the sweep: *x at tt 1000 mV in the sweep*" [lindex $rows 0 3]]}
set d [variant fslow ss_1600.result {"s7 3e-09" "s7 7e-09"}]
lassign [write_case --adders $d] rc msg rows
check "faster: cla slower at ss 1600 mV of this make test: a row" {[llength $rows] == 1 &&
    [string match "*1.167x at ss 1600 mV (S7*" [lindex $rows 0 3]]}

# --- stale: results older than this make test are not measured
lassign [write_case --since [expr {[clock seconds] + 3600}]] rc msg rows
check "stale: every adders figure not measured" {[llength $rows] == 7 &&
    [llength [lsearch -all -glob -index 3 $rows "not measured*"]] == 7}

# --- malformed: a result that is not a dict, a target without its keys
set d [variant bad tt_1800.result [list "corner tt" "corner tt \{"]]
lassign [write_case --adders $d] rc msg rows
check "malformed result: write fails loud" {$rc != 0 && [string match "*not an adders bench result*" $msg]}
set bt [file join $tmp bad_targets.tcl]
set h [open $bt w]; puts $h {target t1 { figure f measure {kind adders stat leak corner tt adders {rca}} cmp le bound 1 source s report r }}; close $h
lassign [write_case --targets $bt] rc msg rows
check "target without mv and reference: error names it" {$rc != 0 && [string match "*target t1: adders leak needs mv*" $msg]}
set h [open $bt w]; puts $h {target t2 { figure f measure {kind adders stat speed} cmp le bound 1 source s report r }}; close $h
lassign [write_case --targets $bt] rc msg rows
check "unknown adders stat: error" {$rc != 0 && [string match "*adders stat must be vmin, leak, faster, sta_lv or rc_lowest*" $msg]}

# --- sta_lv: OpenSTA at 0.6 V against the bench (specification S13.7), |difference|
# from sta_lv.tsv beside the results; within 15 % no row, over it a row,
# absent not measured, malformed an error
set h [open $bt w]; puts $h {target s1 { figure f measure {kind adders stat sta_lv} cmp le bound 15 unit " %" source s report r }}; close $h
set d [variant sta_ok tt_1800.result {}]
set h [open [file join $d sta_lv.tsv] w]; puts -nonewline $h "adder\toutput\tsta_ns\tspice_ns\terr_pct\nrca\ts7\t8008.0\t8187.1\t-2.19\ncla\ts7\t3223.8\t3666.8\t-12.08\n"; close $h
lassign [write_case --targets $bt --adders $d] rc msg rows
check "sta_lv within 15 %: no row" {$rc == 0 && ![llength [row_of $rows s1]]}
set h [open [file join $d sta_lv.tsv] w]; puts -nonewline $h "adder\toutput\tsta_ns\tspice_ns\terr_pct\ncla\ts7\t3000.0\t3666.8\t-18.18\n"; close $h
lassign [write_case --targets $bt --adders $d] rc msg rows
check "sta_lv over 15 %: a row naming the adder and output" {$rc == 0 && [llength [row_of $rows s1]] == 1 && [string match "*cla s7*" [row_of $rows s1]]}
file delete [file join $d sta_lv.tsv]
lassign [write_case --targets $bt --adders $d] rc msg rows
check "sta_lv absent: not measured" {$rc == 0 && [string match "*not measured*" [row_of $rows s1]]}
set h [open [file join $d sta_lv.tsv] w]; puts -nonewline $h "adder\toutput\tsta_ns\tspice_ns\terr_pct\ncla\ts7\t3000.0\t3666.8\tx\n"; close $h
lassign [write_case --targets $bt --adders $d] rc msg rows
check "sta_lv malformed: error" {$rc != 0 && [string match "*is not a number*" $msg]}

# --- rc_lowest: the with-R longest carry at each stated lowest supply
# (rc_lowest.tsv beside the results, scripts/adders/check.tcl --record):
# every one passing no row, one failing a row with its settle and window,
# the record absent, empty or garbled a failure of the write
set h [open $bt w]; puts $h {target r1 { figure f measure {kind adders stat rc_lowest} cmp ge bound 1 source s report r }}; close $h
set rh [join {adder corner mv pass settle_s window_s} \t]
set d [variant rc_ok tt_1800.result {}]
# the with-R record holding TEXT, then unmet write on it
proc rc_record {text} {
    global d bt
    set h [open [file join $d rc_lowest.tsv] w]; puts $h $text; close $h
    write_case --targets $bt --adders $d
}
lassign [rc_record "$rh\nrca\ttt\t150\t1\t0.4778\t0.53\ncla\ttt\t150\t1\t0.1757\t0.53"] rc msg rows
check "rc_lowest all passing: no row ($msg)" {$rc == 0 && ![llength [row_of $rows r1]] && [string match "unmet: 0 figures not yet met of 2 measured*" $msg]}
lassign [rc_record "$rh\nrca\ttt\t150\t0\t0.528\t0.53\ncla\ttt\t150\t1\t0.1757\t0.53"] rc msg rows
check "rc_lowest rca failing: one row naming it, its settle and window" {$rc == 0 && [llength [row_of $rows r1]] == 1 &&
    [lindex [row_of $rows r1] 0 1] eq "rca tt 150 mV" && [string match "fails with wiring R at tt 150 mV*settles 0.528 s into its 0.53 s window" [lindex [row_of $rows r1] 0 3]]}
file delete [file join $d rc_lowest.tsv]
lassign [write_case --targets $bt --adders $d] rc msg rows
check "rc_lowest record absent: write fails" {$rc != 0 && [string match "*rc_lowest.tsv absent*" $msg]}
lassign [rc_record "$rh"] rc msg rows
check "rc_lowest record without rows: write fails" {$rc != 0 && [string match "*not a with-R record*" $msg]}
lassign [rc_record "$rh\nrca\ttt\t150\tyes\t0.528\t0.53"] rc msg rows
check "rc_lowest garbled row: write fails" {$rc != 0 && [string match "*bad row*" $msg]}
lassign [rc_record "adder\tmv\nrca\t150"] rc msg rows
check "rc_lowest garbled header: write fails" {$rc != 0 && [string match "*not a with-R record*" $msg]}

# --- the lp adders: leakage against the kit RCA extracted like ours (kitx),
# the lowest supply; a copy of the results with rcalp, clalp and kitx added
# (tt: leak 2e-12 A against kitx 1e-11; ss: 4e-10 against 1e-09), each
# adder passing; LPADD overrides an adder's figures: {FILE ADDER KEY VALUE}
proc lp_results {name {over {}}} {
    global m tmp
    set d [file join $tmp $name]
    file delete -force $d; file copy [file join $m adders] $d
    set add {tt_1800.result {rcalp 2e-12 clalp 2e-12 kitx 1e-11} ss_1600.result {rcalp 4e-10 clalp 4e-10 kitx 1e-09}
             tt_175.result {rcalp 1e-13 clalp 1e-13}}
    dict for {f l} $add {
        set h [open [file join $d $f]]; set r [read $h]; close $h
        dict for {a lk} $l {
            dict set r adder $a [dict create pass 1 fails {} leak [list 0 $lk 1 $lk] leak_mean $lk \
                vectors {1 {delay {s7 4e-09 cout 3.6e-09} settle 4.4e-09 energy 1e-13}}]
        }
        foreach {of oa k v} $over { if {$of eq $f} { if {$v eq "-"} { dict unset r adder $oa } else { dict set r adder $oa $k $v } } }
        set h [open [file join $d $f] w]; puts $h $r; close $h
    }
    return $d
}
set lpt [file join $tmp lp_targets.tcl]
set h [open $lpt w]
puts $h {target l1 { figure f measure {kind adders stat leak corner tt mv 1800 adders {rcalp clalp} reference kitx} cmp le bound 0.25 unit x source s report r }}
puts $h {target l2 { figure f measure {kind adders stat leak corner ss mv 1600 adders {rcalp clalp} reference kitx} cmp le bound 0.5 unit x source s report r }}
puts $h {target l3 { figure f measure {kind adders stat vmin corner tt adders {rcalp clalp}} cmp le bound 175 unit " mV" source s report r }}
close $h
# the sweep table with the lp adders' rows (passing down to 175 mV)
set lpsw [file join $tmp sweep_lp.tsv]
set h [open [file join $m adders_sweep.tsv]]; set st [read $h]; close $h
set lprows ""
foreach line [lrange [split [string trim $st] \n] 1 end] {
    lassign [split $line \t] c mv a
    if {$a eq "rca"} { foreach x {rcalp clalp} { append lprows [join [lreplace [split $line \t] 2 2 $x] \t] \n } }
}
set h [open $lpsw w]; puts -nonewline $h "[string trim $st]\n$lprows"; close $h
lassign [write_case --targets $lpt --adders [lp_results lp_met] --adders-sweep $lpsw] rc msg rows
check "lp: 0.2x and 0.4x the kit RCA extracted, 175 mV: no row ($msg)" {$rc == 0 && ![llength $rows] &&
    [string match "unmet: 0 figures not yet met of 6 measured*" $msg]}
lassign [write_case --targets $lpt --adders [lp_results lp_tt {tt_1800.result clalp leak_mean 3e-12}] --adders-sweep $lpsw] rc msg rows
check "lp: clalp at 0.3x the kit RCA extracted at tt: a row against kitx" {$rc == 0 && [llength $rows] == 1 &&
    [lindex $rows 0 0] eq "l1" && [lindex $rows 0 1] eq "clalp" && [string match "0.300x (3.00 pA vs kitx 10.00 pA, mean of 2 states)" [lindex $rows 0 3]]}
lassign [write_case --targets $lpt --adders [lp_results lp_ss {ss_1600.result rcalp leak_mean 1.3e-09}] --adders-sweep $lpsw] rc msg rows
check "lp: rcalp at 1.3x at ss: a row" {[llength $rows] == 1 && [lindex $rows 0 0] eq "l2" && [lindex $rows 0 1] eq "rcalp" && [string match "1.300x *" [lindex $rows 0 3]]}
# the reference not run (make test without kitx), an lp adder missing from
# the result (its netlist missing): rows, not measured
lassign [write_case --targets $lpt --adders [lp_results lp_nokitx {tt_1800.result kitx - -}] --adders-sweep $lpsw] rc msg rows
check "lp: no kitx at tt: both adders not measured" {[llength [row_of $rows l1]] == 2 &&
    [llength [lsearch -all -glob -index 3 [row_of $rows l1] "not measured (no leakage of * or kitx at tt 1800 mV)"]] == 2}
lassign [write_case --targets $lpt --adders [lp_results lp_norcalp {tt_1800.result rcalp - - ss_1600.result rcalp - - tt_175.result rcalp - -}] --adders-sweep $lpsw] rc msg rows
check "lp: rcalp missing from every result: three rows for rcalp, none for clalp" {[llength $rows] == 3 &&
    [llength [lsearch -all -index 1 $rows rcalp]] == 3 && [llength [lsearch -all -glob -index 3 $rows "not measured*"]] == 3}
# the lowest supply: the sweep stating 200 mV for rcalp (fails at 175)
set sw200 [file join $tmp sweep_lp200.tsv]
set h [open $sw200 w]; puts -nonewline $h [string map {"tt\t175\trcalp\t1" "tt\t175\trcalp\t0"} "[string trim $st]\n$lprows"]; close $h
set d [lp_results lp_v200]
set h [open [file join $d tt_175.result]]; set r [read $h]; close $h
set h [open [file join $d tt_200.result] w]; puts $h [string map {"mv 175" "mv 200"} $r]; close $h
lassign [write_case --targets $lpt --adders $d --adders-sweep $sw200] rc msg rows
check "lp: rcalp stated at 200 mV: a row" {[llength $rows] == 1 && [lindex $rows 0 0] eq "l3" && [lindex $rows 0 1] eq "rcalp" &&
    [string match "200 mV (tt*" [lindex $rows 0 3]]}

# --- the library's targets declare the four, with the specification's bounds
set lib [unmet::load_targets [file join $root cells targets.tcl]]
check "library: adders_vmin_tt <= 175 mV for rca and cla" {[dict get $lib adders_vmin_tt bound] == 175 &&
    [dict get $lib adders_vmin_tt measure adders] eq {rca cla} && [dict get $lib adders_vmin_tt cmp] eq "le"}
check "library: leakage at most 0.5x the kit RCA's at tt and ss" {[dict get $lib adders_leak_tt bound] == 0.5 &&
    [dict get $lib adders_leak_ss bound] == 0.5 && [dict get $lib adders_leak_tt measure reference] eq "kit"}
check "library: lookahead / ripple-carry <= 1" {[dict get $lib adders_cla_faster bound] == 1.0 &&
    [dict get $lib adders_cla_faster measure adder] eq "cla" && [dict get $lib adders_cla_faster measure than] eq "rca"}

# ... and the lp adders' three, against the kit RCA extracted (kitx); the
# not-built row of the lp adders is gone
check "library: lp adders' leakage at most 0.25x (tt) and 0.5x (ss) the kit RCA extracted's" {
    [dict get $lib adders_lp_leak_tt bound] == 0.25 && [dict get $lib adders_lp_leak_ss bound] == 0.5 &&
    [dict get $lib adders_lp_leak_tt measure reference] eq "kitx" && [dict get $lib adders_lp_leak_ss measure reference] eq "kitx" &&
    [dict get $lib adders_lp_leak_tt measure adders] eq {rcalp clalp} && [dict get $lib adders_lp_leak_ss measure mv] == 1600}
check "library: lp adders correct at 175 mV or below at tt" {[dict get $lib adders_lp_vmin_tt bound] == 175 &&
    [dict get $lib adders_lp_vmin_tt measure adders] eq {rcalp clalp} && [dict get $lib adders_lp_vmin_tt measure corner] eq "tt"}
check "library: the with-R longest carry at the stated lowest supplies, 1 = passes" {
    [dict get $lib adders_rc_lowest measure stat] eq "rc_lowest" && [dict get $lib adders_rc_lowest cmp] eq "ge" && [dict get $lib adders_rc_lowest bound] == 1}
check "library: no not-built row of the lp adders" {![dict exists $lib todo_always_on] || [lsearch -exact [dict get $lib todo_always_on measure items] "lp adders"] < 0}

file delete -force $tmp
unit_done "unit_unmet_adders"
