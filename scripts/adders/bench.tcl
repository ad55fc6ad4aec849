# The adders' transistor-level bench (specification S13): every adder of
# BUILD/adders/net (scripts/adders/netlists.tcl) at one corner and a list
# of supplies, in one ngspice session.
#
# Usage: tclsh scripts/adders/bench.tcl BUILD CORNER SUPPLY_MV... ?--net DIR? ?--out DIR?
#            ?--adders NAME,...? ?--vectors longest|short|full? ?--step-frac F?
#            ?--vectors-of NAME,...=longest|short|full? ?--op-only NAME,...? ?--merge?
#   CORNER tt (25 C) or ss (100 C); SUPPLY_MV in mV, multiples of 25, or
#   "sweep" for 1800 down to 25, or "stack" for this corner's stack-current
#   table alone (OUT/stack_CORNER.tsv, the windows: computed once before
#   sessions that share OUT start, so none writes it while another reads it).  Writes OUT/CORNER_MV.result (a Tcl dict per
#   supply, read by scripts/adders/report.tcl and scripts/unmet.tcl),
#   OUT/CORNER_MV.data (the waveforms); --adders picks adders of
#   BUILD/adders/net (default every one there), --vectors short runs the
#   sequence up to the named vectors and its falling-carry case, longest
#   the longest carry alone (from its previous state), full
#   (default) adds the worst-vector candidates; --step-frac overrides the
#   step cap (a fraction of the window: the cap study), OUT/stack_CORNER.tsv (the
#   windows) and the deck and log; OUT defaults to BUILD/adders/sim.
#   --vectors-of: those adders' transient runs that sequence instead (each
#   sequence is a prefix of the full one, so a state's index is the same
#   in every one); --op-only: those adders get the leakage ops alone, no
#   transient (their entry has leak, leak_mean, op_wrong, op_only 1; no
#   pass); --merge: the adders of an OUT/CORNER_MV.result already there
#   that this run does not run are kept in the result it writes (the same
#   vectors and states wanted, else a failure).
#   Every adder has its own window (lib.tcl: the stacks of its own
#   devices): at a supply the adders are grouped by window and sequence,
#   one ngspice session a group (deck, log and data
#   bench_CORNER_MV[_FIRST].spice, CORNER_MV[_FIRST].data, FIRST the
#   group's first adder, none for the group holding the run's first
#   adder); each adder's entry in the result holds its window, ramp,
#   tmax, retries, seconds, seq (its vectors) and data (its waveforms).
#
# The bench:
#  - each adder (subckt adder_NAME) on its own supply source (VPWR and VPB
#    together, VGND and VNB at 0); its energy and leakage are that source's;
#  - every output (s0..s7, cout) of every adder loaded by one kit inv_1
#    (from the kit SPICE netlist) on a supply of its own (not counted);
#  - inputs: ideal ramps shared by the adders, the sequence of
#    scripts/adders/lib.tcl (adders::sequence), one state a window;
#  - the window scales with the supply as a gate's C V / I (adders::window:
#    10 ns at 1.8 V, per adder the on-current of the slower of the
#    2-stacks of its own devices, each device type at its longest L and
#    narrowest W in the adder's netlist, lib.tcl; measured by a DC sweep
#    of this corner first); input ramps 0.5 % of it, the time step capped
#    at 0.2 % of it; adders with different windows run in sessions of
#    their own;
#  - method gear (the trapezoidal method rings in the supply current for
#    tens of ns), gmin 1e-15, abstol 1e-15 (pA leakage), default reltol;
#  - standby leakage: one .op per distinct input state of the sequence, the
#    adder's supply current; mean over the states;
#  - levels: at the end of each window every output within 10 % of the rail
#    A + B wants; a supply passes for an adder when every state does;
#  - delay: inputs' 50 % point to an output's last 50 % crossing in the
#    window; settle: to the last time any output is outside 10 % of its
#    final rail; energy per addition: VDD times the charge the adder's
#    supply gives over the window (leakage over the window included; the
#    report also gives it less the standby leakage of the new state times
#    the window).
# Fails (exit 1, FAIL lines) on: ngspice not finishing, any convergence
# message or error, missing data.  A supply at which an adder gives a wrong
# level is a result (pass 0), not a bench failure.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc usage {} {
    puts stderr "usage: tclsh scripts/adders/bench.tcl BUILD CORNER SUPPLY_MV...|sweep|stack ?--net DIR? ?--out DIR? ?--adders A,...? ?--vectors longest|short|full? ?--step-frac F? ?--vectors-of A,...=V? ?--op-only A,...? ?--merge?"
    exit 2
}
if {[llength $argv] < 3} usage
set argv [lassign $argv build corner]
if {![dict exists $adders::corners $corner]} { puts stderr "bench: unknown corner '$corner' (tt or ss)"; exit 2 }
set build [file normalize $build]
set net [file join $build adders net]; set out [file join $build adders sim]; set supplies {}
set only {}; set vectors full; set step_frac $adders::step_frac; set stack_only 0
set vof [dict create]; set oponly {}; set merge 0
while {[llength $argv]} {
    set argv [lassign $argv a]
    switch -glob -- $a {
        --net { set argv [lassign $argv net]; set net [file normalize $net] }
        --out { set argv [lassign $argv out]; set out [file normalize $out] }
        --adders { set argv [lassign $argv x]; set only [split $x ,] }
        --vectors { set argv [lassign $argv vectors]; if {$vectors ni {longest short full}} usage }
        --step-frac { set argv [lassign $argv step_frac]; if {![string is double -strict $step_frac] || $step_frac <= 0 || $step_frac > 0.1} usage }
        --vectors-of {
            set argv [lassign $argv x]
            if {![regexp {^([a-z,]+)=(longest|short|full)$} $x -> l v]} usage
            foreach n [split $l ,] { dict set vof $n $v }
        }
        --op-only { set argv [lassign $argv x]; lappend oponly {*}[split $x ,] }
        --merge { set merge 1 }
        sweep { for {set mv 1800} {$mv >= 25} {incr mv -25} { lappend supplies $mv } }
        stack { set stack_only 1 }
        -*    usage
        default {
            if {![string is integer -strict $a] || $a <= 0 || $a > 1800 || $a % 25} {
                puts stderr "bench: supply '$a' is not a multiple of 25 mV in 25..1800"; exit 2
            }
            lappend supplies $a
        }
    }
}
if {![llength $supplies] && !$stack_only} usage
file mkdir $out
set temp [dict get $adders::corners $corner temp]
set seq $adders::sequence
proc seq_of {vectors} {
    set seq $adders::sequence
    if {$vectors eq "short"} { set seq [lrange $seq 0 $adders::short_end] }
    if {$vectors eq "longest"} { set seq [lrange $seq 0 [lsearch -index 2 $seq longest]] }
    set bad [adders::check_sequence $seq]
    if {[llength $bad]} { foreach b $bad { puts "FAIL sequence: $b" }; exit 1 }
    return $seq
}
set seq [seq_of $vectors]

# the adders present
set names {}
foreach n $adders::names {
    if {[llength $only] && $n ni $only} continue
    if {[file exists [file join $net adder_$n.spice]]} { lappend names $n } elseif {$n in $only} {
        puts "FAIL bench: no adder_$n in $net"; exit 1
    }
}
foreach n [concat $only $oponly [dict keys $vof]] { if {$n ni $adders::names} { puts stderr "bench: unknown adder '$n' ([join $adders::names ,])"; exit 2 } }
foreach n [concat $oponly [dict keys $vof]] { if {$n ni $names} { puts "FAIL bench: $n (--op-only, --vectors-of) is not an adder of this run"; exit 1 } }
if {![llength $names]} { puts "FAIL bench: no adder in $net (scripts/adders/netlists.tcl)"; exit 1 }
set composed [file exists [file join $net composed]]

set pdk [ils_pdk]
set lib "$pdk/sky130A/libs.tech/combined/sky130.lib.spice"
# A leakage .op whose Newton iteration fails falls back to gmin stepping
# ("Dynamic gmin stepping failed", then "True gmin stepping completed"):
# counted and reported; the op's output levels are checked against the
# state, so a fallback that lands elsewhere is caught.  Anything else
# fails (adders::run_ngspice).
proc fail_list {fails} { foreach m [lrange $fails 0 5] { puts "FAIL $m" }; exit 1 }

# --- the windows: stack on-currents of this corner, every 25 mV ----------
# One 2-stack a device type and geometry of the adders of NET (the longest
# L, narrowest W of each type in each adder: adders::stacks_of), every one
# in the table whichever adders this run takes, so that sessions sharing
# OUT find theirs.  The nfet stack from its source to 0 (gates at the
# top), the pfet stack from its source to 0 (gates at 0); each swept alone.
proc adder_stacks {net n} { adders::stacks_of [ils_read [file join $net adder_$n.spice]] $n }
set stackf [file join $out stack_$corner.tsv]
if {![file exists $stackf]} {
    set geo [dict create]
    foreach n $adders::names {
        if {![file exists [file join $net adder_$n.spice]]} continue
        dict for {m g} [adder_stacks $net $n] { dict set geo [adders::stack_name $m $g] [list $m $g] }
    }
    set d [list "* stack on-current (scripts/adders/bench.tcl), $corner $temp C" ".lib $lib $corner" \
        ".option gmin=1e-15 abstol=1e-15" ".temp $temp"]
    set ctl {}; set i 0; set snames [lsort [dict keys $geo]]
    foreach sn $snames {
        lassign [dict get $geo $sn] m g
        set wl "w=[dict get $g w] l=[dict get $g l]"
        lappend d "vs$i s$i 0 1.8"
        if {[string match *nfet* $m]} {
            lappend d "xa$i s$i s$i m$i 0 sky130_fd_pr__$m $wl" "xb$i m$i s$i 0 0 sky130_fd_pr__$m $wl"
        } elseif {[string match *pfet* $m]} {
            lappend d "xa$i 0 0 m$i s$i sky130_fd_pr__$m $wl" "xb$i m$i 0 s$i s$i sky130_fd_pr__$m $wl"
        } else { puts "FAIL bench: device $m is neither an nfet nor a pfet"; exit 1 }
        lappend ctl "dc vs$i 1.8 0.025 -0.025" "wrdata [file join $out stack_${corner}_$i.data] i(vs$i)"
        incr i
    }
    lappend d ".control" {*}[ngspice_control] "set wr_singlescale" "set wr_vecnames" {*}$ctl "echo BENCH DONE" ".endc" ".end"
    set deck [file join $out stack_$corner.spice]
    set f [open $deck w]; puts $f [join $d \n]; close $f
    lassign [adders::run_ngspice $deck [file join $out stack_$corner.log]] secs - fails
    if {[llength $fails]} { fail_list $fails }
    set cols {}
    for {set i 0} {$i < [llength $snames]} {incr i} {
        lassign [adders::read_data [file join $out stack_${corner}_$i.data]] nm rows
        set c [dict create]
        foreach r $rows { dict set c [expr {round([lindex $r 0] * 1000)}] [expr {abs([lindex $r 1])}] }
        lappend cols $c
    }
    set lines [list [join [concat mv [lmap sn $snames {string cat $sn _A}]] \t]]
    for {set mv 1800} {$mv >= 25} {incr mv -25} {
        set line $mv
        foreach c $cols {
            if {![dict exists $c $mv]} { puts "FAIL bench: no stack current at $mv mV"; exit 1 }
            append line \t [dict get $c $mv]
        }
        lappend lines $line
    }
    # whole or not at all (a reader never sees half a table)
    set f [open $stackf.tmp w]; puts $f [join $lines \n]; close $f
    file rename -force $stackf.tmp $stackf
    puts [format "step: stack currents %s (windows: %s), ngspice %.1f s" $corner [join $snames {, }] $secs]
}
# stack: the table alone (computed once, before sessions that share OUT)
if {$stack_only} { puts "ADDERS STACK $corner: [file tail $stackf]"; exit 0 }
# each adder's windows from the currents of its own stacks
set table [adders::stack_table [ils_read $stackf]]
set acur [dict create]
foreach n $names {
    if {[catch {adders::stack_currents $table [adders::stack_names [adder_stacks $net $n]]} c]} {
        puts "FAIL bench: $n: $c ($stackf; remove it to compute it again)"; exit 1
    }
    dict set acur $n $c
}
proc window_at {n mv} {
    global acur stackf
    if {![dict exists $acur $n $mv]} { puts "FAIL bench: no window of $n at $mv mV in $stackf"; exit 1 }
    adders::window [dict get $acur $n] $mv
}

# --- the deck's common head (each session adds its adders) -----------------
set head {}
lappend head "* adders bench, $corner $temp C (generated by scripts/adders/bench.tcl)"
lappend head ".lib $lib $corner"
lappend head ".option gmin=1e-15 abstol=1e-15 method=gear noinit"
lappend head ".temp $temp"
lappend head "* the output load: the kit's inv_1" [ils_subckt_text [ils_kit_spice] sky130_fd_sc_hd__inv_1]
# the deck of a group of adders: {lines idx vecs}
proc group_deck {group v0} {
    global head net
    set d $head
    foreach n $group { lappend d ".include [file join $net adder_$n.spice]" }
    lappend d "vload load 0 $v0"
    foreach x {a b} {
        for {set i 0} {$i < $adders::bits} {incr i} { lappend d "v$x$i $x$i 0 pwl(0 0 1 0)" }
    }
    set idx [dict create]; set vecs {}
    foreach n $group {
        lappend d "vsup_$n sup_$n 0 $v0"
        set nodes {}
        foreach p [adders::ports] {
            switch -- $p {
                vpwr { lappend nodes sup_$n }
                vgnd { lappend nodes 0 }
                default { lappend nodes [expr {[string match {[ab]*} $p] ? $p : "${n}_$p"}] }
            }
        }
        lappend d "x$n [join $nodes] adder_$n"
        foreach o [adders::outputs] {
            lappend d "xl_${n}_$o ${n}_$o 0 0 load load ${n}_l$o sky130_fd_sc_hd__inv_1"
            dict set idx $n $o [expr {[llength $vecs] + 1}]
            lappend vecs "v(${n}_$o)"
        }
        dict set idx $n supply [expr {[llength $vecs] + 1}]
        lappend vecs "i(vsup_$n)"
    }
    return [list $d $idx $vecs]
}
# distinct states of the sequence, for the leakage (every adder, whatever
# its own vectors: the same states for all)
set states {}
foreach s $seq { set st [lrange $s 0 1]; if {$st ni $states} { lappend states $st } }
# each adder's sequence
set aseq [dict create]; set avec [dict create]
foreach n $names {
    set vn [expr {[dict exists $vof $n] ? [dict get $vof $n] : $vectors}]
    dict set avec $n $vn; dict set aseq $n [seq_of $vn]
}

# --- one ngspice session a group of adders at a supply ----------------------
# The groups at a supply: the op-only adders, and the others by {window
# sequence}.  ngspice's step control can stall at an input edge ("Timestep
# too small" at a breakpoint, seen at random supplies and corners): that
# session runs again with the step cap 0.8x and the ramps 1.2x, at most
# twice; the result says so (retries, tmax, ramp).
set secs 0.0; set text ""
set entries [dict create]; set seconds [dict create]
foreach mv $supplies {
    set v [expr {$mv / 1000.0}]
    set groups [dict create]
    foreach n $names {
        if {$n in $oponly} { dict lappend groups op $n; continue }
        dict lappend groups [list [window_at $n $mv] [dict get $avec $n]] $n
    }
    set tsum 0.0
    dict for {key group} $groups {
        # no suffix for the run's first adder's group, unless merging into a
        # result whose adders' waveforms are CORNER_MV.data
        set suffix [expr {[lindex $names 0] in $group && !($merge && [file exists [file join $out ${corner}_$mv.result]]) ? "" : "_[lindex $group 0]"}]
        set oponly_group [expr {$key eq "op"}]
        if {!$oponly_group} {
            lassign $key w vn
            set gseq [seq_of $vn]
        } else { set w ""; set gseq {} }
        set nseq [llength $gseq]
        lassign [group_deck $group $v] d idx vecs
        for {set try 0} {1} {incr try} {
            set ctl [list {*}[ngspice_control] "set wr_singlescale" "set wr_vecnames" "echo SUPPLY $mv" "alter vload dc=$v"]
            foreach n $group { lappend ctl "alter vsup_$n dc=$v" }
            set k 0
            foreach st $states {
                lassign $st a b
                foreach x {a b} val [list $a $b] {
                    for {set i 0} {$i < $adders::bits} {incr i} {
                        set l [expr {(($val >> $i) & 1) * $v}]
                        lappend ctl "alter @v$x$i\[pwl\] = \[ 0 $l 1 $l \]"
                    }
                }
                lappend ctl "op" "echo LEAK $mv $k"
                foreach n $group { lappend ctl "print vsup_$n#branch [join [lmap o [adders::outputs] {string cat v(${n}_$o)}]]" }
                incr k
            }
            set data [file join $out ${corner}_$mv$suffix.data]
            file delete -force $data
            if {!$oponly_group} {
                set r [expr {$w * $adders::ramp_frac * pow(1.2, $try)}]
                set tmax [expr {$w * $step_frac * pow(0.8, $try)}]
                foreach x {a b} {
                    for {set i 0} {$i < $adders::bits} {incr i} {
                        lappend ctl "alter @v$x$i\[pwl\] = \[ [adders::pwl $gseq $x $i $v $w $r] \]"
                    }
                }
                # the run goes 2 % of a window past the last one (ngspice's step
                # control stalls at a stop time that ends a hold); judged up to it
                lappend ctl [format "tran %.4g %.6g 0 %.4g" $tmax [expr {($nseq + 0.02) * $w}] $tmax] \
                    "wrdata $data [join $vecs]"
            } else { set r ""; set tmax "" }
            lappend ctl "echo TRAN DONE $mv" "rusage time"
            set deck [file join $out bench_${corner}_$mv$suffix.spice]
            set f [open $deck w]; puts $f [join [concat $d [list ".control"] $ctl [list "echo BENCH DONE" ".endc" ".end"]] \n]; close $f
            lassign [adders::run_ngspice $deck [file join $out bench_${corner}_$mv$suffix.log]] s1 t1 fails
            set secs [expr {$secs + $s1}]
            if {![llength $fails]} break
            if {!$oponly_group && $try < 2 && [regexp -nocase {timestep too small} [join $fails]]} {
                puts "step: $corner $mv mV [join $group ,]: ngspice stalled at an input edge ([lindex $fails 0]): again with the step cap 0.8x, the ramps 1.2x"
                continue
            }
            fail_list $fails
        }
        append text $t1 \n
        # the analysis time, the leakage and the op levels of this session
        set lines [split $t1 \n]
        set tsec ""; set leak [dict create]; set oplev [dict create]
        set after 0
        for {set li 0} {$li < [llength $lines]} {incr li} {
            set line [lindex $lines $li]
            if {[regexp {^TRAN DONE (\d+)} $line]} { set after 1; continue }
            if {$after && [regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $line -> tsec]} { set after 0 }
            if {[regexp {^LEAK (\d+) (\d+)} $line -> lmv k]} {
                lassign [lindex $states $k] a b
                set want [adders::sum_bits $a $b]
                foreach n $group {
                    incr li
                    if {![regexp "^vsup_$n#branch = (\\S+)" [lindex $lines $li] -> i]} {
                        puts "FAIL bench: leakage line '[lindex $lines $li]' (want vsup_$n#branch)"; exit 1
                    }
                    set wrong {}
                    foreach o [adders::outputs] {
                        incr li
                        if {![regexp "^v\\(${n}_$o\\) = (\\S+)" [lindex $lines $li] -> y]} {
                            puts "FAIL bench: op level line '[lindex $lines $li]' (want v(${n}_$o))"; exit 1
                        }
                        if {!([dict get $want $o] ? $y >= 0.9 * $v : $y <= 0.1 * $v)} { lappend wrong $o }
                    }
                    dict set leak $n $k [expr {-$i}]
                    dict set oplev $n $k $wrong
                }
            }
        }
        if {$tsec eq ""} { puts "FAIL bench: no analysis time for $mv mV ([join $group ,])"; exit 1 }
        set tsum [expr {$tsum + $tsec}]
        foreach n $group {
            if {[dict size [dict get $leak $n]] != [llength $states]} { puts "FAIL bench: $n at $mv mV: [dict size [dict get $leak $n]] leakage ops, want [llength $states]"; exit 1 }
        }
        if {!$oponly_group} {
            if {![file exists $data]} { puts "FAIL bench: no $data"; exit 1 }
            lassign [adders::read_data $data] cols rows
            if {[llength $cols] != [llength $vecs] + 1} { puts "FAIL bench: $data has [llength $cols] columns, want [expr {[llength $vecs] + 1}]"; exit 1 }
            if {[llength $rows] < 2 || [lindex $rows end 0] < $nseq * $w} {
                puts "FAIL bench: $data ends at [lindex $rows end 0] s, want [expr {$nseq * $w}]"; exit 1
            }
        }
        foreach n $group {
            set lk [dict values [dict get $leak $n]]
            set opwrong {}
            dict for {k wrong} [dict get $oplev $n] {
                if {[llength $wrong]} { lappend opwrong "[join [lmap x [lindex $states $k] {adders::bin $x}] { + }]: [join $wrong]" }
            }
            set e [dict create what [dict get $adders::what $n] leak [dict get $leak $n] leak_mean [adders::mean $lk] op_wrong $opwrong seconds $tsec]
            if {$oponly_group} {
                dict set e op_only 1
                dict set entries $mv $n $e
                continue
            }
            set j [adders::judge $gseq $rows [dict get $idx $n] $v $w $r]
            set ok 1; set fails {}
            dict for {k x} $j {
                if {![dict get $x ok]} { set ok 0; lappend fails "[lindex $gseq $k 3]: [join [dict get $x wrong]] wrong" }
            }
            # the op of each state must agree with the transient where it passes
            if {$ok && [llength $opwrong]} { puts "FAIL bench: $n at $mv mV passes in the transient but its .op levels are wrong ([join $opwrong {; }])"; exit 1 }
            dict set entries $mv $n [dict merge $e [dict create pass $ok fails $fails vectors $j window $w ramp $r tmax $tmax \
                retries $try seq $vn data [file tail $data]]]
        }
    }
    dict set seconds $mv $tsum
}

# --- the results, one file a supply -------------------------------------------
foreach mv $supplies {
    set rf [file join $out ${corner}_$mv.result]
    # the session keys of the first adder that ran a transient (results
    # before windows were per adder had one set for all; readers take an
    # adder's own: adders::window_of)
    set first ""
    foreach n $names { if {$n ni $oponly} { set first $n; break } }
    set res [dict create corner $corner temp $temp mv $mv vectors $vectors seconds [dict get $seconds $mv] composed $composed states $states \
        sequence [lmap s $seq {lrange $s 0 3}]]
    if {$first ne ""} {
        foreach k {window ramp tmax retries} { dict set res $k [dict get $entries $mv $first $k] }
    } else {
        dict set res window [window_at [lindex $names 0] $mv]
        foreach k {ramp tmax retries} { dict set res $k "" }
    }
    set ads [dict create]
    if {$merge && [file exists $rf]} {
        set old [ils_read $rf]
        if {[catch {dict get $old adder} oa] || [dict get $old states] ne $states || [dict get $old sequence] ne [dict get $res sequence]} {
            puts "FAIL bench: --merge: $rf is not a result of the same vectors and states"; exit 1
        }
        dict for {n a} $oa {
            if {$n in $names} continue
            # its own session's keys, from the old result where it had none
            foreach k {window ramp tmax retries} { if {![dict exists $a $k]} { dict set a $k [dict get $old $k] } }
            if {![dict exists $a seconds]} { dict set a seconds [dict get $old seconds] }
            if {![dict exists $a seq]} { dict set a seq [dict get $old vectors] }
            if {![dict exists $a data]} { dict set a data ${corner}_$mv.data }
            dict set ads $n $a
            dict set res seconds [expr {[dict get $res seconds] + [dict get $a seconds]}]
        }
    }
    foreach n $adders::names {
        if {[dict exists $entries $mv $n]} { dict set ads $n [dict get $entries $mv $n] }
    }
    dict set res adder $ads
    set f [open $rf.tmp w]; puts $f $res; close $f
    file rename -force $rf.tmp $rf
    set summary {}
    foreach n $names {
        set a [dict get $entries $mv $n]
        if {[dict exists $a op_only]} {
            lappend summary [format "%s leak %.3g pA (op only)" $n [expr {[dict get $a leak_mean] * 1e12}]]
            continue
        }
        set lc [dict get $a vectors [lsearch -index 2 $seq longest]]
        set s7 [dict get $lc delay s[expr {$adders::bits - 1}]]
        lappend summary [format "%s %s window %.3g s S7 %s E %.3g fJ leak %.3g pA" $n [expr {[dict get $a pass] ? "pass" : "FAIL"}] \
            [dict get $a window] [expr {$s7 eq "" ? "-" : [format %.4g $s7]}] [expr {[dict get $lc energy] * 1e15}] [expr {[dict get $a leak_mean] * 1e12}]]
    }
    puts [format "step: %s %d mV: %s; ngspice %.1f s" $corner $mv [join $summary {; }] [dict get $seconds $mv]]
}
set ngmin [regexp -all -nocase {dynamic gmin stepping failed} $text]
puts [format "ADDERS %s %s: %d supplies, %d adders%s, %d leakage ops by gmin stepping, ngspice %.1f s" $corner [join $supplies ,] [llength $supplies] \
    [llength $names] [expr {$composed ? " (rca composed from BUILD/adders/cells: no routed block)" : ""}] $ngmin $secs]
exit 0
