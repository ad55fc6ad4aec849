# Unit tests of the list of figures not yet met and the release decision
# (scripts/unmet.tcl, scripts/release.sh), no tool but tclsh, bash and make.
# The case, tests/cases/unmet/: a two-cell library (manifest.tcl), figures
# as make test writes them (measured/), and its targets twice: all met
# (targets_met.tcl) and with one made unreachable (targets_unreachable.tcl,
# leak_tt_standard 0.1x against a measured 0.375x).  The unreachable case
# must show that row and make the release refuse with it; the met case must
# show no row and let the release through.  Then every way a figure can be
# missing, stale or not measured, the CI time, the release decision on
# failed runs, malformed targets, and the library's own cells/targets.tcl.
# Then the targets against the kit network of a cell with no kit
# counterpart (specification S4.5, S5.3: targets_kitnet.tcl and
# measured/kitnet.tsv): met,
# one made unreachable, and the network's figures absent, stale or
# unmatched.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts unmet.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set case [file join $root tests cases unmet]
set m [file join $case measured]
set tmp [exec mktemp -d /tmp/ils_unmet_test.XXXXXX]

# unmet.tcl write on the case -> {exit output md rows}
proc write_case {targets args} {
    global root case m tmp
    set out [file join $tmp unmet.md]; set rows [file join $tmp rows.tsv]
    file delete -force $out $rows
    set rc [catch {exec tclsh [file join $root scripts unmet.tcl] write --targets [file join $case $targets] \
        --manifest [file join $case manifest.tcl] --build $m --reports $m --kit-lef [file join $m kit.lef] \
        --char [file join $m views characterisation.tsv] --out $out --rows $rows {*}$args} msg]
    set md [expr {[file exists $out] ? [unmet::read_file $out] : ""}]
    set r [expr {[file exists $rows] ? [unmet::read_rows $rows] : {}}]
    return [list $rc $msg $md $r]
}
# the CI log .ci/run would print: the list, then the closing line
proc ci_log {name extra last} {
    global root tmp
    set list [exec tclsh [file join $root scripts unmet.tcl] print --rows [file join $tmp rows.tsv] {*}$extra]
    set f [file join $tmp $name.log]
    set h [open $f w]; puts $h "ok   something\nci time: 100 s on 2 cores\n$list\n$last"; close $h
    return $f
}
# scripts/release.sh --check-log LOG RC VERSION -> {exit output}
proc release_check {log rc {version 1.0}} {
    global root
    set st [catch {exec bash [file join $root scripts release.sh] --check-log $log $rc $version 2>@1} out]
    return [list [expr {$st ? 1 : 0}] $out]
}
proc row_of {rows target} { lsearch -all -inline -index 0 $rows $target }

# --- the two targets files are the same case, one bound apart
set a [split [unmet::read_file [file join $case targets_met.tcl]] \n]
set b [split [unmet::read_file [file join $case targets_unreachable.tcl]] \n]
set differ {}
foreach x $a y $b { if {$x ne $y && ![string match "#*" $x]} { lappend differ [list $x $y] } }
check "case: one line apart" {[llength $a] == [llength $b] && [llength $differ] == 1}
check "case: the line is leak_tt_standard's bound" {[string trim [lindex $differ 0 1]] eq "cmp le bound 0.1 unit x"}

# --- met: no row, the release goes through
lassign [write_case targets_met.tcl] rc msg md rows
check "met: write exits 0" {$rc == 0}
check "met: says 0 of 14 measured" {[string match "unmet: 0 figures not yet met of 14 measured, 13 targets*" $msg]}
check "met: no row" {[llength $rows] == 0}
check "met: md says 0" {[string first "**0 figures not yet met.**" $md] >= 0}
check "met: md has no row table" {[string first "| target | cell or design |" $md] < 0}
check "met: every target checked and met" {[regexp {\| leak_tt_standard \| [^\n]* \| 1 \| 1 \|} $md] &&
    [regexp {\| synth_cell \| [^\n]* \| 2 \| 2 \|} $md] && [regexp {\| sites_kept \| [^\n]* \| 2 \| 2 \|} $md] &&
    [regexp {\| vmin_lp \| [^\n]* \| 1 \| 1 \|} $md]}
set log [ci_log met {--ci-seconds 100 --cores 2} "14 passed, 0 failed"]
check "met: CI prints 0" {[regexp {\nfigures not yet met: 0 \(} [unmet::read_file $log]]}
lassign [release_check $log 0] st out
check "met: release would tag" {$st == 0 && [string match "*would tag v1.0*" $out]}

# --- unreachable: the row appears, the release refuses with it
lassign [write_case targets_unreachable.tcl] rc msg md rows
check "unreachable: write exits 0" {$rc == 0}
check "unreachable: one row" {[llength $rows] == 1}
lassign [lindex $rows 0] t subj bound meas rep src
check "unreachable: the row is leak_tt_standard unm_inv" {$t eq "leak_tt_standard" && $subj eq "unm_inv"}
check "unreachable: target and measured value" {$bound eq "<= 0.1x" && [string match "0.375x (1.500 pA vs 4.000 pA, 2 states)" $meas]}
check "unreachable: detail and source" {$rep eq "reports/sim.md" && $src eq "case: specification S4.1"}
check "unreachable: md says 1 and holds the row" {[string first "**1 figure not yet met.**" $md] >= 0 &&
    [string first "| leak_tt_standard | unm_inv | <= 0.1x | 0.375x" $md] >= 0}
set log [ci_log unreachable {--ci-seconds 100 --cores 2} "14 passed, 0 failed"]
set text [unmet::read_file $log]
check "unreachable: CI prints 1 and the row" {[regexp {\nfigures not yet met: 1 \(} $text] &&
    [string first "  leak_tt_standard unm_inv: 0.375x" $text] >= 0}
check "unreachable: closing line stays last" {[lindex [split [string trim $text] \n] end] eq "14 passed, 0 failed"}
lassign [release_check $log 0] st out
check "unreachable: release refuses" {$st == 1 && [string match "release refused: figures not yet met: 1*" $out]}
check "unreachable: refusal lists the row" {[string first "leak_tt_standard unm_inv: 0.375x" $out] >= 0}
check "unreachable: no tag" {[string first "would tag" $out] < 0}

# --- figures missing, stale or not measured are rows, never met
lassign [write_case targets_met.tcl --bench [file join $tmp no_bench.tsv]] rc msg md rows
check "no bench: three synthesis rows" {[llength $rows] == 3 &&
    [llength [lsearch -all -glob -index 3 $rows "not measured (*no_bench.tsv absent: make bench)"]] == 3}
set bf [file join $tmp bench.tsv]
set h [open $bf w]; puts -nonewline $h [string map {"\t7.14\n" "\t-\n"} [unmet::read_file [file join $m bench.tsv]]]; close $h
lassign [write_case targets_met.tcl --bench $bf] rc msg md rows
check "bench '-': unm_inv not measured in two targets" {[llength $rows] == 2 &&
    [lsort [lsearch -all -inline -index 0 -subindices $rows *]] eq {synth_cell synth_inv} &&
    [string match "not measured (*gives '-')" [lindex $rows 0 3]]}
# synthesis time is judged as a ratio to inv_1's (same run, same core),
# never as wall seconds: just past each bound on either side.  The seconds
# are printed beside, never judged: a slow machine's 301 s library make
# at 857x inv_1 is met, a fast machine's 10 s at 857.01x is not.
proc bench_case {map} {
    set h [open $::bf w]; puts -nonewline $h [string map $map [unmet::read_file [file join $::m bench.tsv]]]; close $h
    return [lindex [write_case targets_met.tcl --bench $::bf] 3]
}
set rows [bench_case {"\t120\t-\t-\t342.86\n" "\t301\t-\t-\t857\n"}]
check "library make 857x inv_1 (301 s): met at the bound" {[llength $rows] == 0}
set rows [bench_case {"\t120\t-\t-\t342.86\n" "\t10\t-\t-\t857.01\n"}]
check "library make 857.01x inv_1 (10 s): a row, the seconds beside" {[llength $rows] == 1 && [lindex $rows 0 0] eq "synth_library" &&
    [lindex $rows 0 2] eq "<= 857x inv_1" && [lindex $rows 0 3] eq "857.01x inv_1 (10.00 s wall)"}
set rows [bench_case {"\t2.5\t2.6\t29\t7.14\n" "\t99\t2.6\t29\t42\n"}]
check "unm_inv 42x inv_1 (99 s): met at the bound" {[llength $rows] == 0}
set rows [bench_case {"\t2.5\t2.6\t29\t7.14\n" "\t0.5\t2.6\t29\t42.01\n"}]
check "unm_inv 42.01x inv_1 (0.5 s): a row of synth_inv (within synth_cell's 171x)" {[llength $rows] == 1 &&
    [lindex $rows 0 0] eq "synth_inv" && [lindex $rows 0 2] eq "<= 42x inv_1" && [lindex $rows 0 3] eq "42.01x inv_1 (0.50 s wall)"}
set rows [bench_case {"\t8.0\t8.1\t120\t22.86\n" "\t8.0\t8.1\t120\t171\n"}]
check "unm_invlp 171x inv_1: met at the bound" {[llength $rows] == 0}
set rows [bench_case {"\t8.0\t8.1\t120\t22.86\n" "\t8.0\t8.1\t120\t171.01\n"}]
check "unm_invlp 171.01x inv_1: a row of synth_cell only" {[llength $rows] == 1 && [lindex $rows 0 0] eq "synth_cell" && [lindex $rows 0 1] eq "unm_invlp"}
# a count of tries (a figure in the unit of --budget): at the bound met, one
# past it a row; a cell not routed within the budget is a row
set tf [file join $tmp targets_tries.tcl]
set h [open $tf w]
puts $h [list target tries_cell [list figure "tries of each cell" measure {kind bench cell every column tries seconds total_s} \
    cmp le bound 120 unit " tries" source "case: the search's budget" report reports/bench.md]]
close $h
proc tries_case {map} {
    set h [open $::bf w]; puts -nonewline $h [string map $map [unmet::read_file [file join $::m bench.tsv]]]; close $h
    set out [file join $::tmp unmet.md]; set rows [file join $::tmp rows.tsv]
    file delete -force $out $rows
    exec tclsh [file join $::root scripts unmet.tcl] write --targets $::tf --manifest [file join $::case manifest.tcl] \
        --build $::m --reports $::m --bench $::bf --out $out --rows $rows
    return [unmet::read_rows $rows]
}
set rows [tries_case {}]
check "tries 120 of 120: met" {[llength $rows] == 0}
set rows [tries_case {"\t8.0\t8.1\t120\t" "\t8.0\t8.1\t121\t"}]
check "tries 121 of 120: a row, the seconds beside" {[llength $rows] == 1 && [lindex $rows 0 1] eq "unm_invlp" &&
    [lindex $rows 0 2] eq "<= 120 tries" && [lindex $rows 0 3] eq "121 tries (8.00 s wall)"}
set rows [tries_case {"\t8.0\t8.1\t120\t" "\t8.0\t8.1\tnot-routed\t"}]
check "not routed within the budget: a row" {[llength $rows] == 1 && [string match "not measured (*gives 'not-routed')" [lindex $rows 0 3]]}
lassign [write_case targets_met.tcl --since [expr {[clock seconds] + 3600}]] rc msg md rows
check "stale: leakage, characterisation and lowest supply not measured" {
    [llength [row_of $rows leak_tt_standard]] == 1 && [llength [row_of $rows leakx_ss_standard]] == 1 &&
    [llength [row_of $rows char_mean]] == 1 && [llength [row_of $rows char_worst]] == 1 &&
    [llength [row_of $rows vmin_lp]] == 1 && [llength $rows] == 6 &&
    [llength [lsearch -all -glob -index 3 $rows "not measured (*not written by this make test)"]] == [llength $rows] &&
    [llength [row_of $rows synth_cell]] == 0}
set nf [file join $tmp leakage.csv]
set h [open $nf w]; puts -nonewline $h [regsub -all -line {,[^,]*$} [unmet::read_file [file join $m leakage.csv]] {}]; close $h
file copy -force [file join $m bench.tsv] [file join $tmp bench.tsv]
lassign [write_case targets_met.tcl --reports $tmp --bench [file join $tmp bench.tsv]] rc msg md rows
check "no kit-extracted column: one not-measured row" {[llength $rows] == 1 && [lindex $rows 0 0] eq "leakx_ss_standard" &&
    [string match "not measured (*no column kit_extracted_leakage_A)" [lindex $rows 0 3]]}

# --- drive strength (specification S6): our tt Liberty against the kit cell's at
# the middle of the kit's tables (measured/views/ils_hd__tt_025C_1v80.lib
# and measured/kit_tt.lib: cell_rise 0.105 vs 0.100 ns, rise_transition
# 0.126 vs 0.120, fall_transition 0.095 vs 0.100 at the middle point)
proc drive_targets {dbound tbound} {
    set f [file join $::tmp drive.tcl]; set h [open $f w]
    foreach {n stat b u} [list drive_delay delay $dbound x drive_transition transition $tbound " %"] {
        puts $h [list target $n [list figure "$stat vs kit" measure [list kind drive_vs_kit stat $stat drives {unm_inv unm_none}] \
            cmp le bound $b unit $u source "case: specification S6.1" report lib/ils_hd__tt_025C_1v80.lib]]
    }
    close $h
    return $f
}
proc drive_case {dbound tbound args} {
    global root case m tmp
    set rows [file join $tmp rows.tsv]
    exec tclsh [file join $root scripts unmet.tcl] write --targets [drive_targets $dbound $tbound] \
        --manifest [file join $case manifest.tcl] --build $m --reports $m --kit-lib [file join $m kit_tt.lib] \
        --out [file join $tmp unmet.md] --rows $rows {*}$args
    return [unmet::read_rows $rows]
}
set rows [drive_case 1.1 10]
check "drive met: only the cell not in the library is a row, in both" {[llength $rows] == 2 &&
    [lsort -unique [lmap r $rows {lindex $r 1}]] eq "unm_none" &&
    [llength [lsearch -all -glob -index 3 $rows "not measured (unm_none is not in the library)"]] == 2}
set rows [drive_case 1.04 4]
set d [row_of $rows drive_delay]; set t [row_of $rows drive_transition]
check "drive delay 1.05x over 1.04x: a row naming the arc" {[llength $d] == 2 &&
    [string match "1.050x A->Y cell_rise 0.1050 vs kit inv_1 0.1000 ns (0.100 ns, 0.0100 pF)" [lindex [lsearch -inline -index 1 $d unm_inv] 3]]}
check "drive transition 5 % over 4 %: a row, the worst edge" {[llength $t] == 2 &&
    [string match "+5.0 % A->Y rise_transition*" [lindex [lsearch -inline -index 1 $t unm_inv] 3]]}
set rows [drive_case 1.1 10 --since [expr {[clock seconds] + 3600}]]
check "drive stale Liberty: not measured" {[llength $rows] == 4 &&
    [llength [lsearch -all -glob -index 3 $rows "not measured (*not written by this make test)"]] == 4}
# --- the DC lowest supply (vmin, specification S4.7): ours minus the kit cell's, from
# BUILD/sim/vmin.result; +25 mV meets the 25 mV bound, +50 is a row; a
# result absent, with failures, or without the cell or its kit cell is
# "not measured", never met
proc vmin_case {name text args} {
    global tmp
    if {[llength $args]} { set text [dict merge $text $args] }
    set f [file join $tmp $name.result]; set h [open $f w]; puts -nonewline $h $text; close $h
    return $f
}
set vtext [unmet::read_file [file join $m sim vmin.result]]
lassign [write_case targets_met.tcl --vmin [vmin_case v50 [string map {"vmin_mv 175" "vmin_mv 200"} $vtext]]] rc msg md rows
check "vmin +50 mV > 25 mV: a row" {[llength $rows] == 1 && [lindex $rows 0 0] eq "vmin_lp" && [lindex $rows 0 1] eq "unm_invlp" &&
    [lindex $rows 0 2] eq "<= 25 mV" && [lindex $rows 0 3] eq "+50 mV (200 mV vs kit inv_1 150 mV)"}
lassign [write_case targets_met.tcl --vmin [file join $tmp no_vmin.result]] rc msg md rows
check "vmin result absent: not measured" {[llength $rows] == 1 && [lindex $rows 0 0] eq "vmin_lp" &&
    [string match "not measured (*no_vmin.result absent)" [lindex $rows 0 3]]}
lassign [write_case targets_met.tcl --vmin [vmin_case vfail [string map {"fails {}" "fails {{ngspice: no convergence}}"} $vtext]]] rc msg md rows
check "vmin result with a failure: not measured" {[llength $rows] == 1 && [string match "not measured (*holds 1 failures)" [lindex $rows 0 3]]}
lassign [write_case targets_met.tcl --vmin [vmin_case vnokit [dict remove $vtext subject] subject [dict remove [dict get $vtext subject] sky130_fd_sc_hd__inv_1]]] rc msg md rows
check "vmin without the kit cell: not measured" {[llength $rows] == 1 && [string match "not measured (no lowest supply of its kit cell sky130_fd_sc_hd__inv_1 *" [lindex $rows 0 3]]}
lassign [write_case targets_met.tcl --vmin [vmin_case vbad "not a result"]] rc msg md rows
check "vmin result malformed: write fails loud" {$rc == 1 && [string match "*not a lowest-supply result*" $msg]}
# a cell no kit cell matches (no kit in BUILD/sim/vmin.result) is judged
# against its kit network, from scripts/kitnet.tcl's run of the same bench
# (--vmin-kitnet): absent, with a failure or without the cell it is "not
# measured"; +25 mV is met, +50 a row naming the network
set vnk [vmin_case vnokitcell [dict remove $vtext subject] subject [dict replace [dict get $vtext subject] unm_invlp {kind ours vmin_mv 175 fails_below {}}]]
lassign [write_case targets_met.tcl --vmin $vnk --vmin-kitnet [file join $tmp no_kitnet.result]] rc msg md rows
check "vmin, no kit cell, network result absent: not measured" {[llength $rows] == 1 && [lindex $rows 0 1] eq "unm_invlp" &&
    [string match "not measured (no kit cell has its function; its kit network's lowest supply: *no_kitnet.result absent)" [lindex $rows 0 3]]}
set kntext {temp 25 vnom 1.80 step_mv 25 seconds 1.0 subject {unm_invlp {kind ours vmin_mv 175 fails_below {} kit kitnet_inv} kitnet_inv {kind kitnet vmin_mv 150 fails_below {}}} fails {}}
lassign [write_case targets_met.tcl --vmin $vnk --vmin-kitnet [vmin_case kn25 $kntext]] rc msg md rows
check "vmin against the kit network, +25 mV: met" {$rc == 0 && [llength $rows] == 0}
lassign [write_case targets_met.tcl --vmin $vnk --vmin-kitnet [vmin_case kn50 [string map {"vmin_mv 175" "vmin_mv 200"} $kntext]]] rc msg md rows
check "vmin against the kit network, +50 mV: a row" {[llength $rows] == 1 && [lindex $rows 0 1] eq "unm_invlp" &&
    [lindex $rows 0 3] eq "+50 mV (200 mV vs kit network kitnet_inv 150 mV)"}
lassign [write_case targets_met.tcl --vmin $vnk --vmin-kitnet [vmin_case knfail [string map {"fails {}" "fails {{ngspice: no convergence}}"} $kntext]]] rc msg md rows
check "vmin, network result with a failure: not measured" {[llength $rows] == 1 && [string match "not measured (*holds 1 failures)" [lindex $rows 0 3]]}
lassign [write_case targets_met.tcl --vmin $vnk --vmin-kitnet [vmin_case knnocell [string map {"unm_invlp" "other_cell"} $kntext]]] rc msg md rows
check "vmin, cell not in the network result: not measured" {[llength $rows] == 1 && [string match "not measured (*unm_invlp not in *)" [lindex $rows 0 3]]}

# --- the CI time (.ci/run): over the bound, or not on 2 cores, is a row
lassign [write_case targets_met.tcl] rc msg md rows
foreach {secs cores want} {100 2 0 3600 2 0 3601 2 1 100 8 1 100 1 0} {
    set text [unmet::read_file [ci_log ci [list --targets [file join $case targets_met.tcl] --ci-seconds $secs --cores $cores] "1 passed, 0 failed"]]
    check "ci $secs s on $cores cores: $want row" {[regexp "\nfigures not yet met: $want \\(" $text]}
}
set text [unmet::read_file [ci_log ci [list --targets [file join $case targets_met.tcl] --ci-seconds 100 --cores 8] "1 passed, 0 failed"]]
check "ci on 8 cores: the row says why" {[string first "ci_time .ci/run: not measured on 2 cores (100 s on 8 cores)" $text] >= 0}
set st [catch {exec tclsh [file join $root scripts unmet.tcl] print --rows [file join $tmp none.tsv]} out]
check "print without rows: not computed, exit 1" {$st == 1 && [string match "figures not yet met: not computed*" $out]}

# --- the release decision on failed or incomplete runs
lassign [write_case targets_met.tcl] rc msg md rows
set log [ci_log met {} "13 passed, 1 failed"]
lassign [release_check $log 1] st out
check "failed check: refused" {$st == 1 && [string match "*make test exited 1*13 passed, 1 failed*" $out]}
lassign [release_check [ci_log met {} "14 passed, 0 failed"] 2] st out
check "non-zero exit alone: refused" {$st == 1 && [string match "*make test exited 2*" $out]}
set f [file join $tmp nolist.log]; set h [open $f w]; puts $h "ci time: 1 s\n14 passed, 0 failed"; close $h
lassign [release_check $f 0] st out
check "no list in the log: refused" {$st == 1 && [string match "*no list of figures not yet met*" $out]}
set h [open $f w]; puts $h "figures not yet met: not computed (x)\n14 passed, 0 failed"; close $h
lassign [release_check $f 0] st out
check "list not computed: refused" {$st == 1 && [string match "*not computed*" $out]}
set h [open $f w]; puts $h "figures not yet met: 0 (reports/unmet.md)\n14 passed, 0 failed\ntrailing"; close $h
lassign [release_check $f 0] st out
check "closing line not last: refused" {$st == 1 && [string match "*does not end with*" $out]}
lassign [release_check [ci_log met {} "14 passed, 0 failed"] 0 1.0.x] st out
check "bad version: refused" {$st == 1 && [string match "*VERSION must be x.y*" $out]}
set st [catch {exec make -s -C $root release VERSION=not-a-version 2>@1} out]
check "make release VERSION=not-a-version refuses" {$st == 1 && [string match "*release refused: VERSION must be x.y*" $out]}

# --- malformed targets fail loud, naming the target
proc bad_targets {name text pattern} {
    set f [file join $::tmp bad.tcl]; set h [open $f w]; puts $h $text; close $h
    fails $name {unmet::load_targets $f} $pattern
}
set ok {figure f measure {kind unmeasured subject s why w} cmp le bound 1 source s report r}
bad_targets "unknown kind" "target t {[dict replace $ok measure {kind guess}]}" "*target t: unknown measure kind guess"
bad_targets "no source" "target t {[dict remove $ok source]}" "*target t: no source"
bad_targets "bound not a number" "target t {[dict replace $ok bound x]}" "*target t: bound x is not a number"
bad_targets "twice" "target t {$ok}\ntarget t {$ok}" "*target t declared twice"
bad_targets "unknown key" "target t {[dict replace $ok tolerance 2]}" "*target t: unknown key tolerance"
bad_targets "no targets" "# nothing" "*no target declared"
bad_targets "measure key missing" "target t {[dict replace $ok measure {kind leakage corner tt cells lp}]}" "*measure leakage needs reference"
set f [file join $tmp um.tcl]; set h [open $f w]; puts $h "target t {$ok}"; close $h
lassign [unmet::evaluate [unmet::load_targets $f] {since "" manifest {}}] r s
check "unmeasured: always a row" {[llength $r] == 1 && [lindex $r 0 3] eq "not measured (w)"}
# not built: one row a part, never met; an odd list is a row of its own
set nb {figure f measure {kind not_built items {"part a" "why a" "part b" "why b"}} cmp le bound 0 source s report r}
set f [file join $tmp nb.tcl]; set h [open $f w]; puts $h "target t {$nb}"; close $h
lassign [unmet::evaluate [unmet::load_targets $f] {since "" manifest {}}] r s
check "not built: one row a part" {[llength $r] == 2 && [lindex $r 0 1] eq "part a" && [lindex $r 0 3] eq "not built (why a)" && [lindex $r 1 1] eq "part b"}
set f [file join $tmp nb2.tcl]; set h [open $f w]; puts $h "target t {[dict replace $nb measure {kind not_built items {"part a"}}]}"; close $h
lassign [unmet::evaluate [unmet::load_targets $f] {since "" manifest {}}] r s
check "not built: an odd list is not measured" {[llength $r] == 1 && [string match "not measured*" [lindex $r 0 3]]}
bad_targets "not built without items" "target t {[dict replace $nb measure {kind not_built}]}" "*measure not_built needs items"

# --- against the kit network (cells with no kit counterpart, specification S4.5)
# the case's kit networks are measured/kitnet_case.tsv (not the default
# REPORTS/kitnet.tsv: with it, unm_inv would leave the cases above, whose
# targets are against its kit cell)
set kn [file join $m kitnet_case.tsv]
lassign [write_case targets_kitnet.tcl --kitnet $kn] rc msg md rows
check "kitnet met: write exits 0" {$rc == 0}
check "kitnet met: 0 of 6 measured" {[string match "unmet: 0 figures not yet met of 6 measured, 6 targets*" $msg]}
check "kitnet met: no row" {[llength $rows] == 0}
check "kitnet met: each target checked and met" {[regexp {\| kitnet_area_standard \| [^\n]* \| 1 \| 1 \|} $md] &&
    [regexp {\| kitnet_leak_ss_lp \| [^\n]* \| 1 \| 1 \|} $md]}
# the same targets, the area bound made unreachable (0.7 -> 0.5 against 0.6x)
set kt [file join $tmp targets_kitnet_unreachable.tcl]
set text [unmet::read_file [file join $case targets_kitnet.tcl]]
set h [open $kt w]; puts -nonewline $h [string map {"cmp le bound 0.7 unit x" "cmp le bound 0.5 unit x"} $text]; close $h
set st [catch {exec tclsh [file join $root scripts unmet.tcl] write --targets $kt \
    --manifest [file join $case manifest.tcl] --build $m --reports $m --kit-lef [file join $m kit.lef] \
    --char [file join $m views characterisation.tsv] --kitnet $kn --out [file join $tmp unmet.md] --rows [file join $tmp rows.tsv]} msg]
set rows [unmet::read_rows [file join $tmp rows.tsv]]
check "kitnet unreachable: one row, the area of unm_inv" {$st == 0 && [llength $rows] == 1 &&
    [lindex $rows 0 0] eq "kitnet_area_standard" && [lindex $rows 0 1] eq "unm_inv" && [lindex $rows 0 2] eq "<= 0.5x"}
check "kitnet unreachable: measured against the network" {[lindex $rows 0 3] eq "0.600x (3 sites vs kit network 5 sites: nand2_1 nor2_1)"}
set log [ci_log kitnet {--ci-seconds 100 --cores 2} "14 passed, 0 failed"]
lassign [release_check $log 0] st out
check "kitnet unreachable: release refuses with the row" {$st == 1 && [string first "kitnet_area_standard unm_inv: 0.600x" $out] >= 0}
# a cell with a kit network is not measured against a kit cell (it has no
# kit cell of its function): the targets against the kit cell leave it out
lassign [write_case targets_unreachable.tcl --kitnet $kn] rc msg md rows
check "kit network: no leak_tt_standard row for unm_inv, not checked" {[llength [row_of $rows leak_tt_standard]] == 0 &&
    [regexp {\| leak_tt_standard \| [^\n]* \| 0 \| 0 \|} $md] && [regexp {\| width_standard \| [^\n]* \| 0 \| 0 \|} $md]}
# no kit network table, or one older than the run: every target a row
lassign [write_case targets_kitnet.tcl --kitnet [file join $tmp no_kitnet.tsv]] rc msg md rows
check "no kitnet.tsv: six not-measured rows" {$rc == 0 && [llength $rows] == 6 &&
    [llength [lsearch -all -glob -index 3 $rows "not measured (*no_kitnet.tsv absent)"]] == 6 &&
    [lindex $rows 0 1] eq "every standard cell without a kit counterpart"}
lassign [write_case targets_kitnet.tcl --kitnet $kn --since [expr {[clock seconds] + 3600}]] rc msg md rows
check "stale kitnet.tsv: six not-measured rows" {[llength $rows] == 6 &&
    [llength [lsearch -all -glob -index 3 $rows "not measured (*not written by this make test)"]] == 6}
# our leakage bench without unm_inv: its two leakage targets not measured
set kd [file join $tmp kitnet_case]; file delete -force $kd; file mkdir $kd
file copy $kn [file join $kd kitnet.tsv]; file copy [file join $m bench.tsv] $kd
set h [open [file join $kd leakage.csv] w]
puts -nonewline $h [join [lsearch -all -inline -not [split [unmet::read_file [file join $m leakage.csv]] \n] {unm_inv,*}] \n]; close $h
lassign [write_case targets_kitnet.tcl --reports $kd] rc msg md rows
check "no leakage rows for unm_inv: two not-measured rows" {[llength $rows] == 2 &&
    [lsort [lsearch -all -inline -index 0 -subindices $rows *]] eq {kitnet_leak_ss_standard kitnet_leak_tt_standard} &&
    [string match "not measured (no tt rows for unm_inv in *leakage.csv)" [lindex [row_of $rows kitnet_leak_tt_standard] 0 3]]}
# the network measured on another set of states than ours: not measured
set h [open [file join $kd kitnet.tsv] a]
puts $h "unm_inv\tkitnet_unm_inv\tnand2_1 nor2_1\t2\t5\t0.1000\tmap_a\ttt\tA=2\t0\t4.0000e-12\t0.900"; close $h
file copy -force [file join $m leakage.csv] $kd
lassign [write_case targets_kitnet.tcl --reports $kd] rc msg md rows
check "states differ: not measured" {[llength $rows] == 1 && [lindex $rows 0 0] eq "kitnet_leak_tt_standard" &&
    [string match "not measured (2 tt states in *, 3 in *)" [lindex $rows 0 3]]}
# a malformed table fails loud
set h [open [file join $kd kitnet.tsv] w]
puts -nonewline $h [string map {5.0000e-12 x} [unmet::read_file $kn]]; close $h
lassign [write_case targets_kitnet.tcl --reports $kd] rc msg md rows
check "malformed kitnet.tsv: error naming the value" {$rc != 0 && [string match "*unm_inv leakage_A 'x' is not a number*" $msg]}
# against the network with its kit cells extracted like ours (column
# extracted_leakage_A, reference extracted): the lp cell's 0.5 pA at tt
# against 8 pA (0.0625x), 1 pA at ss against 20 pA (0.05x); without the
# column not measured, never the netlist's figure instead
set kx [file join $tmp kitnet_x]; file delete -force $kx; file mkdir $kx
file copy [file join $m bench.tsv] [file join $m leakage.csv] $kx
set lines [split [string trim [unmet::read_file $kn]] \n]
set h [open [file join $kx kitnet.tsv] w]
puts $h "[lindex $lines 0]\textracted_leakage_A"
foreach l [lrange $lines 1 end] { puts $h "$l\t[expr {[lindex [split $l \t] 7] eq "tt" ? "8.0000e-12" : "2.0000e-11"}]" }
close $h
set tx [file join $tmp targets_kitnet_x.tcl]
set h [open $tx w]
foreach {c b} {tt 0.1 ss 0.05} {
    puts $h "target kitnet_leakx_${c}_lp {\n figure \"lp leakage at $c, ours / kit network extracted\"\n measure {kind leakage_vs_kitnet corner $c cells lp reference extracted}\n cmp le bound $b unit x\n source \"case\"\n report reports/kitnet.md\n}"
}
close $h
set st [catch {exec tclsh [file join $root scripts unmet.tcl] write --targets $tx \
    --manifest [file join $case manifest.tcl] --build $m --reports $kx --kit-lef [file join $m kit.lef] \
    --char [file join $m views characterisation.tsv] --out [file join $tmp unmet.md] --rows [file join $tmp rows.tsv]} msg]
set rows [unmet::read_rows [file join $tmp rows.tsv]]
set md [unmet::read_file [file join $tmp unmet.md]]
check "kitnet extracted: the ss bound 0.05x met at 0.05x, tt met" {$st == 0 && [llength $rows] == 0 &&
    [regexp {\| kitnet_leakx_tt_lp \| [^\n]* \| 1 \| 1 \|} $md] && [regexp {\| kitnet_leakx_ss_lp \| [^\n]* \| 1 \| 1 \|} $md]}
set text [unmet::read_file $tx]
set h [open $tx w]; puts -nonewline $h [string map {"bound 0.05" "bound 0.04"} $text]; close $h
catch {exec tclsh [file join $root scripts unmet.tcl] write --targets $tx \
    --manifest [file join $case manifest.tcl] --build $m --reports $kx --kit-lef [file join $m kit.lef] \
    --char [file join $m views characterisation.tsv] --out [file join $tmp unmet.md] --rows [file join $tmp rows.tsv]} msg
set rows [unmet::read_rows [file join $tmp rows.tsv]]
check "kitnet extracted: 0.04x unreachable, the row against the extracted network" {[llength $rows] == 1 &&
    [lindex $rows 0 0] eq "kitnet_leakx_ss_lp" && [lindex $rows 0 3] eq "0.050x (1.000 pA vs kit network extracted 20.000 pA: nand2_1 nor2_1, 2 states)"}
file copy -force $kn [file join $kx kitnet.tsv]
catch {exec tclsh [file join $root scripts unmet.tcl] write --targets $tx \
    --manifest [file join $case manifest.tcl] --build $m --reports $kx --kit-lef [file join $m kit.lef] \
    --char [file join $m views characterisation.tsv] --out [file join $tmp unmet.md] --rows [file join $tmp rows.tsv]} msg
set rows [unmet::read_rows [file join $tmp rows.tsv]]
check "kitnet extracted: no column, not measured" {[llength $rows] == 2 &&
    [string match "not measured (no extracted tt figures for unm_invlp in *)" [lindex [row_of $rows kitnet_leakx_tt_lp] 0 3]]}
bad_targets "kitnet reference neither netlist nor extracted" "target t {[dict replace $nb measure {kind leakage_vs_kitnet corner tt cells lp reference layout}]}" "*reference must be netlist or extracted"

# --- the Schmitt cells' hysteresis (specification S12.1): the smallest (VT+ - VT-) /
# VDD over the corners of BUILD/sim/hyst_CORNER.result, for the cells
# declared `schmitt 1` only; a corner absent, with failures, or without the
# cell is "not measured", never met
set hb [file join $tmp hyst]; file mkdir [file join $hb sim]
set h [open [file join $tmp manifest_h.tcl] w]
puts $h "declare_cell unm_st Y {!\$A} inv_1 schmitt 1\ndeclare_cell unm_inv Y {!\$A} inv_1"; close $h
set h [open [file join $tmp targets_h.tcl] w]
puts $h {target schmitt_hysteresis {
    figure  "smallest VT+ - VT-"
    measure {kind hysteresis corners {tt ss}}
    cmp ge bound 0.10 unit VDD
    source  "case: specification S12.1"
    report  reports/hysteresis.md
}}
close $h
proc hyst_case {tt ss} {
    global tmp hb root m
    foreach {c v text} [list tt 1.80 $tt ss 1.60 $ss] {
        set f [file join $hb sim hyst_$c.result]
        file delete -force $f
        if {$text eq "absent"} continue
        set h [open $f w]; puts -nonewline $h [dict merge [dict create vdd $v fails {}] $text]; close $h
    }
    set out [file join $tmp unmet_h.md]; set rows [file join $tmp rows_h.tsv]
    file delete -force $out $rows
    set rc [catch {exec tclsh [file join $root scripts unmet.tcl] write --targets [file join $tmp targets_h.tcl] \
        --manifest [file join $tmp manifest_h.tcl] --build $hb --reports $m --out $out --rows $rows} msg]
    return [list $rc $msg [expr {[file exists $rows] ? [unmet::read_rows $rows] : {}}]]
}
set st {subject {unm_st {kind ours vtp 1.0 vtm 0.66 hyst 0.34} unm_inv {kind ours vtp 0.8 vtm 0.8 hyst 0.0}}}
lassign [hyst_case $st [dict replace $st subject {unm_st {hyst 0.28}}]] rc msg rows
check "hysteresis 0.175 VDD at worst: met, no row (and no row for a cell not declared schmitt)" {$rc == 0 && [llength $rows] == 0}
lassign [hyst_case $st [dict replace $st subject {unm_st {hyst 0.1}}]] rc msg rows
check "hysteresis 0.1 V at 1.6 V (0.0625 VDD): a row naming the corner" {$rc == 0 && [llength $rows] == 1 &&
    [lindex $rows 0 1] eq "unm_st" && [string match "0.062 VDD (0.100 V at ss, 1.60 V)" [lindex $rows 0 3]]}
lassign [hyst_case $st absent] rc msg rows
check "hysteresis corner absent: not measured" {[llength $rows] == 1 && [string match "not measured (*hyst_ss.result absent)" [lindex $rows 0 3]]}
lassign [hyst_case $st [dict replace $st fails {{ngspice: no convergence}}]] rc msg rows
check "hysteresis corner with a failure: not measured" {[llength $rows] == 1 && [string match "not measured (*holds 1 failures)" [lindex $rows 0 3]]}
lassign [hyst_case $st [dict replace $st subject {}]] rc msg rows
check "hysteresis without the cell at a corner: not measured" {[llength $rows] == 1 && [string match "not measured (no hysteresis of unm_st at ss)" [lindex $rows 0 3]]}

# --- the independent bench of the Liberty (scripts/libcheck/bench.tcl):
# per cell, corner and entry type the points outside the bench's limits,
# the worst ratio named; a corner's file absent, stale or empty is "not
# measured", a verdict other than ok or miss an error
set lb [file join $tmp libcheck]
set h [open [file join $tmp targets_lc.tcl] w]
puts $h {target liberty_vs_bench {
    figure  "Liberty entries outside the bench's limits"
    measure {kind libcheck corners {tt_x ss_x}}
    cmp le bound 0 unit " points"
    source  "item 2"
    report  reports/libcheck.md
}}
close $h
proc lc_case {args} {
    global tmp lb root m case
    file delete -force $lb; file mkdir $lb
    foreach c {tt_x ss_x} { file copy [file join [file dirname $case] unmet_libcheck $c.tsv] [file join $lb $c.tsv] }
    foreach {c text} $args {
        set f [file join $lb $c.tsv]
        file delete $f
        if {$text ne "absent"} { set h [open $f w]; puts -nonewline $h $text; close $h }
    }
    set out [file join $tmp unmet_lc.md]; set rows [file join $tmp rows_lc.tsv]
    file delete -force $out $rows
    set rc [catch {exec tclsh [file join $root scripts unmet.tcl] write --targets [file join $tmp targets_lc.tcl] \
        --manifest [file join $case manifest.tcl] --build $m --reports $m --libcheck $lb --out $out --rows $rows} msg]
    return [list $rc $msg [expr {[file exists $rows] ? [unmet::read_rows $rows] : {}}]]
}
lassign [lc_case] rc msg rows
check "libcheck: write exits 0" {$rc == 0}
check "libcheck: three rows, all at ss_x (tt_x within its limits)" {[llength $rows] == 3 && [llength [lsearch -all -inline -index 1 $rows "* ss_x *"]] == 3}
set r [lsearch -inline -index 1 $rows "unm_inv ss_x cell_fall"]
check "libcheck: cell_fall, 2 points outside, worst ratio 0.6082 (the farther of the two below 0.80)" {$r ne "" && [string match "2 outside the limits, worst ratio 0.6082 *" [lindex $r 3]]}
set r [lsearch -inline -index 1 $rows "unm_inv ss_x cell_rise"]
check "libcheck: a factor of 2 is a row" {$r ne "" && [string match "1 outside the limits, worst ratio 2.0000 *" [lindex $r 3]]}
check "libcheck: a differing timing_sense is a row" {[lsearch -index 1 $rows "unm_inv ss_x timing_sense"] >= 0}
lassign [lc_case ss_x absent] rc msg rows
check "libcheck: a corner's file absent is not measured, never met" {$rc == 0 && [llength $rows] == 1 && [string match "not measured (*ss_x.tsv absent)" [lindex $rows 0 3]]}
lassign [lc_case ss_x "corner\tcell\tentry\tsubject\tlib\tbench\tratio\tlo\thi\tverdict\n"] rc msg rows
check "libcheck: a corner's file without an entry is not measured" {$rc == 0 && [llength $rows] == 1 && [string match "not measured (*holds no entry)" [lindex $rows 0 3]]}
lassign [lc_case ss_x "corner\tcell\tentry\tsubject\tlib\tbench\tratio\tlo\thi\tverdict\nss_x\tunm_inv\tcell_fall\ts\t1\t1\t1\t0.8\t1.25\tmaybe\n"] rc msg rows
check "libcheck: a verdict other than ok or miss is an error" {$rc != 0 && [string match "*verdict 'maybe' is not ok or miss*" $msg]}

# --- the library's own targets
set lib [unmet::load_targets [file join $root cells targets.tcl]]
set kinds [lsort -unique [lmap t [dict values $lib] {dict get $t measure kind}]]
set secs {}
dict for {n t} $lib {
    if {[dict get $t measure kind] eq "bench" && [string match *_s [dict get $t measure column]]} { lappend secs $n }
}
check "library targets: no synthesis figure judged in wall seconds ($secs)" {[llength $secs] == 0}
foreach n {synth_maj3_1 synth_cell synth_library} {
    check "library targets: $n is a ratio to inv_1's" {[dict get $lib $n measure column] eq "ratio_inv1"}
}
check "library targets: the scaling series is a ratio to inv_1's" {[dict get $lib synth_scaling measure column] eq "ratio_inv1"}
check "library targets: every measure kind used" {$kinds eq [lsort {leakage width_vs_kit area_vs_kit sites char_error bench ci_time drive_vs_kit area_vs_kitnet leakage_vs_kitnet vmin pin_access adders lib_corner_cells hysteresis csth flow_corners not_built libcheck lib_states euler garble}]}

# --- kind csth (specification S12.3): a cell with a bias pin, its own bench's result
set cb [file join $tmp csth_build]
file mkdir [file join $cb sim]
set cman [dict create unm_cs [dict create bias VGG kit maj3_1] unm_inv [dict create kit inv_1]]
set ct [dict create measure {kind csth point p1} cmp le bound 0.5 unit x]
set h [open [file join $cb sim csth_unm_cs.result] w]
puts $h [dict create p1 [dict create vgg 0.48 i0 1e-8 rows {} mean {8e-8 1e-12 2e-12 4}]]; close $h
set r [unmet::measure csth_t $ct [dict create since "" manifest $cman build $cb]]
check "csth: one row per cell with a bias pin, static over the kit's leakage" {[llength $r] == 1 && [lindex $r 0 0] eq "unm_cs" && abs([lindex $r 0 1] - 4e4) < 1e-6}
set r [unmet::measure csth_t [dict replace $ct measure {kind csth point p2}] [dict create since "" manifest $cman build $cb]]
check "csth: a point the bench did not run is not measured" {[lindex $r 0 1] eq "" && [string match "not measured*" [lindex $r 0 2]]}
file delete [file join $cb sim csth_unm_cs.result]
set r [unmet::measure csth_t $ct [dict create since "" manifest $cman build $cb]]
check "csth: no result file is not measured" {[lindex $r 0 1] eq "" && [string match "not measured*absent*" [lindex $r 0 2]]}
# lib_states: BUILD/views/states/states.tsv (checks/views_states.tcl)
set sb [file join $tmp states_build]; file mkdir [file join $sb views states]
set st [dict create measure {kind lib_states} cmp le bound 5 unit " %"]
set r [unmet::measure st_t $st [dict create since "" manifest $cman build $sb]]
check "lib_states: no table is not measured" {[lindex $r 0 1] eq "" && [string match "not measured*absent*" [lindex $r 0 2]]}
set f [open [file join $sb views states states.tsv] w]
puts $f "cell\tentry\tarcs\tworst_under_pct\tworst_over_pct\tat_under\tat_over"
puts $f "c1\tcell_rise\t3\t6.60\t1.00\tB->X slew 5 load 4\t-"
puts $f "c1\tcell_fall\t3\t0.00\t4.20\t-\tB->X slew 3 load 2"
close $f
set r [unmet::measure st_t $st [dict create since "" manifest $cman build $sb]]
check "lib_states: one value a cell and entry, the shortfall (not the excess)" \
    {[llength $r] == 2 && [lindex $r 0 0] eq "c1 cell_rise" && [lindex $r 0 1] == 6.60 && [lindex $r 1 1] == 0.00}
set f [open [file join $sb views states states.tsv] w]
puts $f "cell\tentry\tarcs\tworst_under_pct\tworst_over_pct\tat_under\tat_over"
puts $f "c1\tcell_rise\t3\tsix\t1.00\t-\t-"
close $f
fails "lib_states: a value not a number is an error" {unmet::measure st_t $st [dict create since "" manifest $cman build $sb]} "*'six' is not a number*"
# euler: reports/euler.csv (scripts/euler_report.tcl), 1 per cell whose
# minimum is not proven
set ef [file join $tmp euler.csv]
set et [dict create measure {kind euler} cmp le bound 0 unit ""]
set r [unmet::measure eu_t $et [dict create since "" manifest $cman euler $ef]]
check "euler: no file is not measured" {[lindex $r 0 1] eq "" && [string match "not measured*absent*" [lindex $r 0 2]]}
set f [open $ef w]
puts $f "cell,devices,stages,breaks_ilsynth,proof,breaks_min_or_bound,orderings_enumerated,stages_proved"
puts $f "c1,4,2,0,exhaustive,0,1,"
puts $f "c2,40,5,4,lower bound reached,4,5,\"stage 1 (12 devices): 0 = exhaustive 0\""
puts $f "c3,32,4,5,lower bound,0,5,\"stage 1 (10 devices): 0 = exhaustive 0\""
close $f
set r [unmet::measure eu_t $et [dict create since "" manifest $cman euler $ef]]
check "euler: proven 0 (exhaustive, bound reached), not proven 1 ($r)" {[llength $r] == 3 && [lindex $r 0 1] == 0 && [lindex $r 1 1] == 0
    && [lindex $r 2 0] eq "c3" && [lindex $r 2 1] == 1 && [string match "*lower bound of 0: the minimum is not proven*" [lindex $r 2 2]]}
set f [open $ef w]
puts $f "cell,devices,stages,breaks_ilsynth,proof,breaks_min_or_bound,orderings_enumerated,stages_proved"
puts $f "c1,4,2,0,guessed,0,1,"
close $f
fails "euler: an unknown proof is an error" {unmet::measure eu_t $et [dict create since "" manifest $cman euler $ef]} "*proof 'guessed' is none of*"
set f [open $ef w]
puts $f "cell,devices,stages,breaks_ilsynth,proof,breaks_min_or_bound,orderings_enumerated,stages_proved"
close $f
set r [unmet::measure eu_t $et [dict create since "" manifest $cman euler $ef]]
check "euler: a file with no cell is not measured" {[lindex $r 0 1] eq "" && [string match "not measured*no cell*" [lindex $r 0 2]]}
# garble: BUILD/garble/results.tsv (tests/garble/run.sh), 1 per damaged
# input a gate passed
set gb [file join $tmp garble_build]; file mkdir [file join $gb garble]
set gt [dict create measure {kind garble} cmp le bound 0 unit ""]
set r [unmet::measure ga_t $gt [dict create since "" manifest $cman build $gb]]
check "garble: no results is not measured" {[lindex $r 0 1] eq "" && [string match "not measured*absent*" [lindex $r 0 2]]}
set f [open [file join $gb garble results.tsv] w]
puts $f "gate\tinput\tdamage\tverdict\trc\tsaid"
puts $f "g1\tin1\tempty\tcaught\t1\tFAIL x"
puts $f "g1\tin1\tgarbled\tPASSED\t0\tok"
close $f
set r [unmet::measure ga_t $gt [dict create since "" manifest $cman build $gb]]
check "garble: caught 0, passed 1 ($r)" {[llength $r] == 2 && [lindex $r 0 1] == 0 && [lindex $r 1 1] == 1 && [lindex $r 1 0] eq "g1 (in1, garbled)"}
set f [open [file join $gb garble results.tsv] w]
puts $f "gate\tinput\tdamage\tverdict\trc\tsaid"
puts $f "g1\tin1\tempty\tmaybe\t1\tFAIL x"
close $f
fails "garble: a verdict other than caught or PASSED is an error" {unmet::measure ga_t $gt [dict create since "" manifest $cman build $gb]} "*verdict 'maybe'*"
check "library targets: vmin_lp measured, bound 25 mV" {[dict get $lib vmin_lp measure] eq {kind vmin cells lp} && [dict get $lib vmin_lp bound] == 25}
# Each target names its section of the library's specification: its
# source starts "specification S<N>" or "specification S<N>.<M>", that
# section is a heading of docs/specification.md ("## S<N> Title" or
# "### S<N>.<M> Title"), and the section (up to the next heading of its
# level or above) names the target in backquotes.  spec_source_misses
# TARGETS SPEC -> {"NAME: why" ...}, one for each target that does not.
proc spec_source_misses {targets spec} {
    set body [dict create]; set sec ""; set sub ""
    foreach line [split $spec \n] {
        if {[regexp {^## S([0-9]+) \S} $line -> n]} {
            set sec $n; set sub ""; dict set body $sec ""; continue
        }
        if {[regexp {^### S([0-9]+\.[0-9]+) \S} $line -> n]} {
            set sub $n; dict set body $sub ""; continue
        }
        if {[regexp {^#{1,3} } $line]} { set sec ""; set sub ""; continue }
        foreach k [list $sec $sub] { if {$k ne ""} { dict append body $k "$line\n" } }
    }
    set out {}
    dict for {name t} $targets {
        set src [dict get $t source]
        if {![regexp {^specification S([0-9]+(?:\.[0-9]+)?)(?: |$)} $src -> n]} {
            lappend out "$name: source does not start with a section of the specification ($src)"
        } elseif {![dict exists $body $n]} {
            lappend out "$name: section S$n is not a heading of the specification"
        } elseif {[string first "`$name`" [dict get $body $n]] < 0} {
            lappend out "$name: section S$n does not name the target"
        }
    }
    return $out
}
set spec [unmet::read_file [file join $root docs specification.md]]
set sm [spec_source_misses $lib $spec]
check "library targets: each names its section of the specification ($sm)" {[llength $sm] == 0}
set heads [regexp -all -inline -line {^#{2,3} S[0-9.]+ } $spec]
check "specification: every section heading once" {[llength $heads] > 0 && [llength $heads] == [llength [lsort -unique $heads]]}
# DELIBERATE TEST BUG: copies of the library's targets, made here and never
# written to cells/targets.tcl, each with one target's source damaged; the
# check must name exactly that target
foreach {what src pat} {
    "a section that does not exist" "specification S99.9 (a section that does not exist)" "garble: section S99.9 is not a heading*"
    "a source that cites no section" "Checks that fail closed (a title, no section)" "garble: source does not start*"
    "a section that does not name the target" "specification S4.1 (a section that does not cover this target)" "garble: section S4.1 does not name the target"
} {
    set planted $lib
    dict set planted garble source $src
    set sm [spec_source_misses $planted $spec]
    check "planted: $what fails the check ($sm)" {[llength $sm] == 1 && [string match $pat [lindex $sm 0]]}
}
set planted $lib
dict set planted garble source "specification S10 (the whole section that names it)"
check "a whole section that names the target passes" {[llength [spec_source_misses $planted $spec]] == 0}
check "library targets: leakage at tt and ss, standard and lp" {[dict exists $lib leak_tt_standard] && [dict exists $lib leak_ss_standard] &&
    [dict exists $lib leak_tt_lp] && [dict exists $lib leak_ss_lp]}
check "library targets: the area against the kit network (specification S5.3), 0.7x" {[dict get $lib kitnet_area_standard bound] == 0.7 &&
    [dict get $lib kitnet_area_standard measure] eq {kind area_vs_kitnet cells standard}}
check "library targets: leakage against the kit network at tt and ss, standard and lp" {
    [dict get $lib kitnet_leak_tt_standard bound] == 0.5 && [dict get $lib kitnet_leak_ss_standard bound] == 0.5 &&
    [dict get $lib kitnet_leak_tt_lp bound] == 0.25 && [dict get $lib kitnet_leak_ss_lp bound] == 0.25}
check "library targets: ci_time is 60 minutes on 2 cores" {[dict get $lib ci_time bound] == 3600 && [dict get $lib ci_time measure cores] == 2}

file delete -force $tmp
# --- pin access (checks/views_pin_access.sh's table): a pin without access
# is a row, a cell missing from the table is "not measured"
set pb [file join $tmp pa_build]
file mkdir [file join $pb views]
set h [open [file join $pb views pin_access.tsv] w]
puts $h "cell\tpins_without_access\tdetail\nc_ok\t0\t(2 signal pins)\nc_bad\t1\tNo access point for u0/B"
close $h
set f [file join $tmp pa.tcl]; set h [open $f w]
puts $h {target pa { figure "p" measure {kind pin_access} cmp le bound 0 unit " pins" source "s" report "r" }}
close $h
lassign [unmet::evaluate [unmet::load_targets $f] [dict create since "" build $pb manifest {c_ok {} c_bad {} c_none {}}]] r s
check "pin access: the bad cell and the unmeasured one are rows" {[llength $r] == 2 &&
    [lindex $r 0 1] eq "c_bad" && [string match "1 pin without access (No access point for u0/B)" [lindex $r 0 3]] &&
    [lindex $r 1 1] eq "c_none" && [string match "not measured (no row in *)" [lindex $r 1 3]]}
# --- a kit cell leaking nothing in its netlist (conb_1): no ratio, a row
set lc [file join $tmp zero.csv]; set h [open $lc w]
puts $h "cell,state,corner,leakage_A,vpb_share,kit_cell,kit_leakage_A\nt_hi,,tt,1e-18,,sky130_fd_sc_hd__conb_1,0.0000e+00"
close $h
set f [file join $tmp lz.tcl]; set h [open $f w]
puts $h {target lz { figure "l" measure {kind leakage corner tt cells standard reference kit_leakage_A} cmp le bound 0.5 unit x source "s" report "r" }}
close $h
lassign [unmet::evaluate [unmet::load_targets $f] [dict create since "" leakage $lc manifest {t_hi {kit conb_1}}]] r s
check "zero kit reference: a not-measured row, no error" {[llength $r] == 1 && [string match "not measured (the reference leaks 0 pA*" [lindex $r 0 3]]}
# --- kind flow_corners: the flows' specification, per design the corner
# triples with no kit Liberty (kit none)
set fs [file join $tmp flow_spec.tcl]
set h [open $fs w]
puts $h {platform sky130hd {kit_lib tt rcx_rules r rcx_models 1 rcx_model_index 0 set_rc s derate none}
rc_corner nominal {platform sky130hd rules r model_index 0}
design d_hv {clock c period 1 input_delay {} output_delay {} load {} input_transition none driving_cell none derate none
    setup_slack_margin 0 hold_slack_margin 0 corners {{ils tt_025C_1v80 kit tt_025C_1v80 rc nominal}} limits {} pin_limits {} why w}
design d_lv {clock c period 1 input_delay {} output_delay {} load {} input_transition none driving_cell none derate none
    setup_slack_margin 0 hold_slack_margin 0 corners {{ils tt_025C_0v60 kit none rc nominal}} limits {} pin_limits {} why w}}
close $h
set ft [dict create measure {kind flow_corners} cmp le bound 0 unit ""]
set r [unmet::measure fc $ft [dict create since "" manifest {} flow_spec $fs]]
check "flow_corners: one figure per design, 0 paired, 1 with kit none" {[llength $r] == 2 &&
    [lindex $r 0 0] eq "d_hv" && [lindex $r 0 1] == 0 && [lindex $r 1 0] eq "d_lv" && [lindex $r 1 1] == 1 &&
    [string match "1 of 1 corners with no kit Liberty (tt_025C_0v60)*" [lindex $r 1 2]]}
set h [open [file join $tmp fc_targets.tcl] w]
puts $h "target fc {figure f measure {kind flow_corners} cmp le bound 0 source s report r}"; close $h
lassign [unmet::evaluate [unmet::load_targets [file join $tmp fc_targets.tcl]] [dict create since "" manifest {} flow_spec $fs]] r s
check "flow_corners: the kit-none design is a row, the paired one met" {[llength $r] == 1 && [lindex $r 0 1] eq "d_lv" && [dict get $s fc] eq {2 1}}
set r [unmet::measure fc $ft [dict create since "" manifest {} flow_spec [file join $tmp absent.tcl]]]
check "flow_corners: an unreadable table is not measured" {[llength $r] == 1 && [lindex $r 0 1] eq "" && [string match "not measured*" [lindex $r 0 2]]}
unit_done "unit unmet"
