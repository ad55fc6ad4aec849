#!/usr/bin/env tclsh
# Liberty characteriser: one ngspice session per corner for every cell, or
# with --sessions N the cells dealt over N sessions that run at once (the
# Liberty is the same either way; `make views CHAR_SESSIONS=N`).
#
#   tclsh scripts/liberty/characterise.tcl --corner tt_025C_1v80 --out FILE.lib
#         ?--netdir DIR? ?--netlist CELL=FILE ...? ?--magdir DIR? ?--area CELL=UM2?
#         ?--manifest cells/cells.tcl ...? ?--work DIR? ?--name LIBNAME?
#         ?--sessions N? ?--states probe|full? CELL...
#
# Corner: tt|ss|ff|sf|fs _ temperature (n40 = -40) C _ voltage (1v80).
# Netlist of CELL: --netlist CELL=FILE, else NETDIR/CELL.spice (the
# extracted R+C netlists of build/rc).  Area from the
# FIXED_BBOX of MAGDIR/CELL.mag (or --area).  Function, and the kit cell
# whose index tables (7x7 slew x load) we copy, from the manifest's
# declare_cell line.  Prints "TIME corner cell seconds" per cell and a
# "LIB corner: ok ..." line.  On any error: one line on stderr
# "characterise: error: CORNER: ..." naming the cell and arc, exit 1, and
# no Liberty file; a cell whose devices the kit's models reject at this
# corner (BSIM4 parameter check) is such an error, never left out.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root src function.tcl]
foreach f {parse func sim write} { source [file join $here $f.tcl] }
source [file join $root scripts ngspice.tcl]

# Cell info (at CORNER, a sim_corner dict): fn, ports, netfile, kit indices (a low-supply corner's own slews), area, footprint, arcs (each
# with its output `out`: a multi-output cell has arcs to every output),
# functions (output -> Liberty function string).  A tie cell (no inputs,
# a constant output) has no arcs and no index tables.
proc char_cell_info {cell netfile magdir {corner {}}} {
    set fn [cell_function $cell]
    set ports [sim_subckt_ports $netfile $cell]
    set tie [expr {![llength [dict get $fn inputs]]}]
    set i1 {}; set i2 {}
    if {!$tie} { lassign [sim_kit_indices [dict get $fn kit]] i1 i2 }
    # a low-supply corner has its own slews (the loads stay the kit's)
    if {!$tie && [dict size $corner] && [dict get $corner slews] ne ""} { set i1 [dict get $corner slews] }
    if {[info exists ::char_area($cell)]} {
        set area $::char_area($cell)
    } else {
        set mag [file join $magdir $cell.mag]
        if {![file readable $mag]} { error "$cell: no layout $mag (for the area)" }
        set f [open $mag]; set t [read $f]; close $f
        if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> x1 y1 x2 y2]} {
            error "$cell: no FIXED_BBOX in $mag"
        }
        # Magic internal units of 5 nm (magscale 1 2)
        set area [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]
    }
    set base [regsub {_[0-9]+$} [regsub {^.*__} $cell {}] {}]
    set arcs {}; set functions [dict create]
    foreach out [function_outputs $fn] {
        set fo [function_output $fn $out]
        dict set functions $out [fn_liberty $fo]
        if {$tie} continue
        set oarcs [fn_arcs $fo]
        if {![llength $oarcs]} {
            error "$cell: the declared output $out never switches (no input changes it)"
        }
        foreach a $oarcs { lappend arcs [dict merge $a [dict create out $out]] }
    }
    return [dict create name $cell fn $fn ports $ports netfile [file normalize $netfile] \
        index1 $i1 index2 $i2 area $area footprint ils_$base arcs $arcs \
        functions $functions corner [expr {[dict size $corner] ? [dict get $corner name] : ""}]]
}

# Jobs of a cell: every arc, each sense it has, EVERY sensitising side
# state (st: its place in the sense's list of states, nst: how many), one
# job per load with one pulse per slew (si: the slews' places in index_1);
# leak jobs: every input state.
proc char_jobs {ci idVar} {
    upvar 1 $idVar id
    set jobs {}
    set n1 [llength [dict get $ci index1]]
    foreach a [dict get $ci arcs] {
        set out [dict get $a out]
        foreach dir {pos neg} {
            set sides [dict get $a $dir]
            set st 0
            foreach side $sides {
                set j 0
                foreach load [dict get $ci index2] {
                    lappend jobs [dict create id [incr id] cell [dict get $ci name] \
                        pin [dict get $a pin] out $out dir $dir side $side st $st nst [llength $sides] \
                        slews [dict get $ci index1] si [char_range $n1] load $load j $j window [dict get $ci window] \
                        cmax [lindex [dict get $ci index2] end]]
                    incr j
                }
                incr st
            }
        }
    }
    return $jobs
}
proc char_range {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }
# The probe points of an index of N points: the smallest, the middle and
# the largest (the points an independent bench checks)
proc char_probe_points {n} { lsort -integer -unique [list 0 [expr {$n / 2}] [expr {$n - 1}]] }
proc char_leaks {ci idVar} {
    upvar 1 $idVar id
    lmap st [fn_states [dict get $ci fn inputs]] {
        dict create id [incr id] cell [dict get $ci name] state $st
    }
}

# The worst (largest) of the entries written to KEY of the dict in the
# caller's variable DVAR and V: a table entry measured more than once (a
# non-unate arc's two senses, the several side states of a sense) keeps
# its slowest delay, transition and energy, whatever order they were
# measured in.
proc char_keep_worst {dvar key v} {
    upvar 1 $dvar d
    if {[dict exists $d $key]} { set v [expr {max($v, [dict get $d $key])}] }
    dict set d $key $v
}

# The timing and power quantities of a table point, and the tolerances of
# the choice of the worst states: a state's point is covered by the states
# run in full when their largest value there is within tol of the largest
# over every state (timing: tol of the value; energy, which crosses zero:
# tol of the larger of the value and char_efloor pJ at 1.8 V, scaled with
# the square of the supply).
set ::char_timing {cell_rise cell_fall rise_transition fall_transition}
set ::char_energy {rise_power fall_power}
set ::char_tol 0.01
set ::char_efloor 0.002
# A side state whose own table lies more than char_when_gap under the
# worst (the when-less group) at a probe point gets its own `when` group.
set ::char_when_gap 0.05
# probe: every state at the probe points, one in full (the Liberty);
# full: every state in full (--states full, the reference that
# checks/views_states.tcl holds the Liberty's when-less groups against)
set ::char_states probe

# The primary state of an arc sense, run in full: the one whose values
# at the probe points are within tol of the largest over every state at
# the most points (ties to the lower state).  probe: dict state -> dict
# "key,i,j" -> value (every state the same keys).
proc char_primary {probe vdd} {
    set states [lsort -integer [dict keys $probe]]
    if {[llength $states] < 2} { return [lindex $states 0] }
    set floor [expr {$::char_efloor * ($vdd / 1.8) ** 2}]
    set keys [dict keys [dict get $probe [lindex $states 0]]]
    set best ""; set bestn -1
    foreach s $states {
        set n 0
        foreach key $keys {
            set m [tcl::mathfunc::max {*}[lmap t $states {dict get $probe $t $key}]]
            set q [lindex [split $key ,] 0]
            set slack [expr {$q in $::char_energy ? $::char_tol * max(abs($m), $floor) : $::char_tol * abs($m)}]
            if {[dict get $probe $s $key] >= $m - $slack} { incr n }
        }
        if {$n > $bestn} { set best $s; set bestn $n }
    }
    return $best
}

# The worst over the states of an arc sense at every point, from the full
# table of its primary state P (dict "q,i,j" -> value, i < N1, j < N2) and
# every state's values at the probe points (probe: state -> "q,i,j" ->
# value): at each probe point the worst state's value over P's is a
# factor (a delay or transition; a difference where P's value there is not
# positive, and for an energy, which crosses zero), linear between the
# probe points in the index's place (the indices are near geometric), and
# P's full table times (plus) it.  At the probe points the result is the
# worst state's own value.
proc char_scale_worst {fullp probe p n1 n2} {
    set pi [char_probe_points $n1]; set pj [char_probe_points $n2]
    set states [dict keys $probe]
    set out [dict create]
    foreach q [concat $::char_timing $::char_energy] {
        # the factor or difference at each probe point
        set ratio [expr {$q in $::char_timing}]
        foreach i $pi { foreach j $pj { if {[dict get $probe $p $q,$i,$j] <= 0} { set ratio 0 } } }
        set f [dict create]
        foreach i $pi {
            foreach j $pj {
                set m [tcl::mathfunc::max {*}[lmap s $states {dict get $probe $s $q,$i,$j}]]
                set v [dict get $probe $p $q,$i,$j]
                dict set f $i,$j [expr {$ratio ? $m / $v : $m - $v}]
            }
        }
        for {set i 0} {$i < $n1} {incr i} {
            for {set j 0} {$j < $n2} {incr j} {
                set g [char_bilinear $f $pi $pj $i $j]
                set v [dict get $fullp $q,$i,$j]
                dict set out $q,$i,$j [expr {$ratio ? $v * $g : $v + $g}]
            }
        }
    }
    return $out
}
# F (dict "i,j" -> value on the grid PI x PJ, increasing places) at place
# i j, bilinear in the places
proc char_bilinear {f pi pj i j} {
    lassign [char_segment $pi $i] i0 i1 u
    lassign [char_segment $pj $j] j0 j1 v
    expr {(1 - $u) * (1 - $v) * [dict get $f $i0,$j0] + $u * (1 - $v) * [dict get $f $i1,$j0]
          + (1 - $u) * $v * [dict get $f $i0,$j1] + $u * $v * [dict get $f $i1,$j1]}
}
# the two grid places around place X and X's fraction of the way between
proc char_segment {grid x} {
    for {set k 0} {$k < [llength $grid] - 1} {incr k} {
        set a [lindex $grid $k]; set b [lindex $grid [expr {$k + 1}]]
        if {$x >= $a && $x <= $b} { return [list $a $b [expr {double($x - $a) / ($b - $a)}]] }
    }
    error "place $x outside the grid $grid"
}

# Does a state's probe table lie more than char_when_gap under the
# worst (dict "key,i,j" -> value, the when-less group) at some probe
# point, in delay or transition?
proc char_differs {probe worst} {
    dict for {key v} $probe {
        if {[lindex [split $key ,] 0] ni $::char_timing} continue
        set w [dict get $worst $key]
        if {$v < $w - $::char_when_gap * abs($w)} { return 1 }
    }
    return 0
}

# The side state as a Liberty `when` and an SDF condition
proc char_when {side} { fn_when $side }
proc char_sdf {side} {
    join [lmap {p v} $side {string cat "$p == 1'b$v"}] " && "
}

# Assemble a cell dict for lib_write_text from job results.  jobs: the
# jobs run (full: every slew and load; probe: the probe points only).
# The when-less group of an arc holds at every point the worst (largest)
# over the senses and the states run in full; a state more than
# char_when_gap faster than it somewhere gets a group with its `when`
# (its full table if it was run in full, else its probe table on the
# probe points' own indices).
proc char_assemble {ci jobs leaks res} {
    set name [dict get $ci name]
    set i1 [dict get $ci index1]; set i2 [dict get $ci index2]
    set n1 [llength $i1]; set n2 [llength $i2]
    set arcs {}
    set capsum [dict create]
    foreach a [dict get $ci arcs] {
        set pin [dict get $a pin]
        set tables [dict create]; set power [dict create]
        set note {}; set whens {}
        foreach dir {pos neg} {
            set sides [dict get $a $dir]
            if {![llength $sides]} continue
            # per state: its full table and its probe table (key,i,j -> v)
            set full [dict create]; set probe [dict create]
            foreach job $jobs {
                if {[dict get $job pin] ne $pin || [dict get $job out] ne [dict get $a out] || [dict get $job dir] ne $dir} continue
                set st [dict get $job st]; set j [dict get $job j]
                set isfull [expr {[llength [dict get $job si]] == $n1}]
                foreach i [dict get $job si] k [char_range [llength [dict get $job si]]] {
                    set r [dict get $res [dict get $job id],$k]
                    foreach q [concat $::char_timing $::char_energy] {
                        if {$isfull} { dict set full $st $q,$i,$j [dict get $r $q] } \
                        else { dict set probe $st $q,$i,$j [dict get $r $q] }
                    }
                    if {$isfull} {
                        foreach q {rise_capacitance fall_capacitance} {
                            dict lappend capsum $pin,$q [dict get $r $q]
                        }
                    }
                }
            }
            set fst [lsort -integer [dict keys $full]]
            if {![llength $fst]} { error "$name: arc $pin->[dict get $a out]: no state run in full" }
            # the probe table of a state run in full: its own full table at
            # the probe points
            foreach st $fst {
                if {[dict exists $probe $st]} continue
                dict for {key v} [dict get $full $st] {
                    lassign [split $key ,] q i j
                    if {$i in [char_probe_points $n1] && $j in [char_probe_points $n2]} { dict set probe $st $key $v }
                }
            }
            # this sense's worst: the one state run in full, or with several
            # states, the primary one's full table scaled to the worst of
            # every state at the probe points (char_scale_worst)
            set worst [dict create]
            if {[llength $fst] == [llength $sides]} {
                # every state run in full (one state, or --states full):
                # the largest at every point
                foreach st $fst { dict for {key v} [dict get $full $st] { char_keep_worst worst $key $v } }
            } elseif {[llength $fst] == 1} {
                set worst [char_scale_worst [dict get $full [lindex $fst 0]] $probe [lindex $fst 0] $n1 $n2]
            } else {
                error "$name: arc $pin->[dict get $a out]: [llength $fst] of [llength $sides] states run in full, not one or all"
            }
            set p [lindex $fst 0]
            dict for {key v} $worst {
                lassign [split $key ,] q
                if {$q in $::char_timing} { char_keep_worst tables $key $v } else { char_keep_worst power $key $v }
            }
            set sdesc [char_state_text [lindex $sides $p]]
            lappend note "[expr {$dir eq "pos" ? "non-inverting" : "inverting"}]: [expr {[llength $sides] == 1 ? "side inputs $sdesc, the one sensitising state" :
                [llength $fst] > 1 ? "the worst of [llength $sides] sensitising side states, each run in full" :
                "the worst of [llength $sides] sensitising side states: side inputs $sdesc in full, scaled to the worst state at each probe point"}]"
            if {[llength $sides] < 2} continue
            # every state's own group where it lies more than the gap under
            # the worst at a probe point
            set pworst [dict filter $worst script {key v} {
                lassign [split $key ,] q i j
                expr {$i in [char_probe_points $n1] && $j in [char_probe_points $n2]}
            }]
            for {set st 0} {$st < [llength $sides]} {incr st} {
                if {![dict exists $probe $st]} { error "$name: arc $pin->[dict get $a out]: side state $st not probed" }
                if {![char_differs [dict get $probe $st] $pworst]} continue
                set side [lindex $sides $st]
                set src [expr {$st in $fst ? [dict get $full $st] : [dict get $probe $st]}]
                set wi [expr {$st in $fst ? [char_range $n1] : [char_probe_points $n1]}]
                set wj [expr {$st in $fst ? [char_range $n2] : [char_probe_points $n2]}]
                set tb [dict create]; set pw [dict create]
                foreach q $::char_timing { dict set tb $q [lmap i $wi {lmap j $wj {dict get $src $q,$i,$j}}] }
                foreach q $::char_energy { dict set pw $q [lmap i $wi {lmap j $wj {dict get $src $q,$i,$j}}] }
                lappend whens [dict create when [char_when $side] sdf [char_sdf $side] \
                    sense [expr {$dir eq "pos" ? "positive_unate" : "negative_unate"}] \
                    index1 [lmap i $wi {lindex $i1 $i}] index2 [lmap j $wj {lindex $i2 $j}] \
                    tables $tb power $pw full [expr {$st in $fst}] \
                    note "side inputs [char_state_text $side], [expr {$st in $fst ? "run in full" : "its probe points"}]"]
            }
        }
        set tb [dict create]; set pw [dict create]
        foreach k $::char_timing {
            dict set tb $k [lmap i [char_range $n1] {lmap j [char_range $n2] {dict get $tables $k,$i,$j}}]
        }
        foreach k $::char_energy {
            dict set pw $k [lmap i [char_range $n1] {lmap j [char_range $n2] {dict get $power $k,$i,$j}}]
        }
        lappend arcs [dict create pin $pin out [dict get $a out] sense [dict get $a sense] tables $tb power $pw \
            whens $whens note "arc $pin->[dict get $a out]; [join $note {; }]"]
    }
    set pins [dict create]
    foreach p [dict get $ci fn inputs] {
        foreach k {rise_capacitance fall_capacitance} {
            set v 0.0
            if {[dict exists $capsum $p,$k]} {
                set l [dict get $capsum $p,$k]
                set v [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]
            }
            if {$v <= 0} {
                if {[dict exists $capsum $p,$k]} {
                    error "$name: pin $p: non-positive $k [sim_g $v] pF"
                }
                set v 0.0
            }
            dict set pins $p $k $v
        }
    }
    set leak [lmap lk $leaks {list [fn_when [dict get $lk state]] [dict get $res L[dict get $lk id]]}]
    return [dict merge $ci [dict create arcs $arcs pins $pins leak $leak]]
}
proc char_state_text {side} {
    expr {[dict size $side] ? [join [lmap {p v} $side {string cat $p = $v}] " "] : "none"}
}

set ::char_retries 4

# Cells left out of this corner's Liberty: cell -> why (char_unusable)
set ::char_excluded [dict create]
# Of FAILED (cell -> list of messages, failing for REASON), the cells
# declared unusable at CORNER for that reason (::sim_unusable) go into
# ::char_excluded; the rest are returned (errors for the caller).
proc char_unusable {corner failed reason} {
    set decl [expr {[dict exists $::sim_unusable [dict get $corner name]] ? [dict get $::sim_unusable [dict get $corner name]] : {}}]
    set rest [dict create]
    dict for {c why} $failed {
        if {[dict exists $decl $c] && [string match "*$reason*" [dict get $decl $c]]} {
            dict set ::char_excluded $c "$reason at [dict get $corner name]: [lindex $why 0]"
        } else {
            dict set rest $c $why
        }
    }
    return $rest
}

# Point by point (a low-supply corner): the window of each job from a
# first estimate of its own arc.  For every arc and sense, at the smallest
# and the largest load and the fastest slew, both edges run with a long
# window (30x the corner's load-scaled guess, sim_edges; 200 steps or
# more) and the time the output takes to settle within sim_settle of its
# rail is measured; a probe that does not settle runs again with 10x, at
# most 3 times.  A job's window is then 2x the settling time at its load
# (linear in the load between the two: an edge is an intrinsic time plus
# one proportional to the load), the larger of its two edges.  Why: at
# 0.6 V the cells' own delays differ by 100x at one load (an lp cell's
# long channels in weak inversion are 20x slower than their length says),
# so no corner-wide rule fits every cell (it left 40 % of the jobs to
# retries); sized to the arc, every transient costs about the same.
proc char_probe {corner cis jobs work sessions} {
    set vdd [dict get $corner vdd]
    # the arc senses and their smallest and largest load jobs
    set ends [dict create]
    foreach j $jobs {
        set a [list [dict get $j cell] [dict get $j pin] [dict get $j out] [dict get $j dir]]
        if {![dict exists $ends $a]} { dict set ends $a [list $j $j] }
        lassign [dict get $ends $a] lo hi
        if {[dict get $j load] < [dict get $lo load]} { set lo $j }
        if {[dict get $j load] > [dict get $hi load]} { set hi $j }
        dict set ends $a [list $lo $hi]
    }
    set id [expr {[tcl::mathfunc::max 0 {*}[lmap j $jobs {dict get $j id}]] + 1000000}]
    set todo {}
    dict for {a lh} $ends {
        foreach j $lh {
            lappend todo [dict merge $j [dict create id [incr id] slews [lrange [dict get $j slews] 0 0] \
                window [expr {[dict get $j window] * 30}] points 200 arc $a]]
        }
    }
    set settle [dict create]
    for {set attempt 0} {[llength $todo]} {incr attempt} {
        set pcis [dict filter $cis script {c ci} {expr {$c in [lmap j $todo {dict get $j cell}]}}]
        set run [sim_run $corner $pcis $todo {} $work [dict get $corner name].probe$attempt $sessions]
        dict for {c why} [dict get $run invalid] { error "cell $c: $why" }
        set again {}
        foreach j $todo {
            set ts 0
            foreach e [sim_edges $corner $j] {
                set cols [dict get $run cols [dict get $e key]]
                set up [expr {([dict get $e w] == 1) == ([dict get $j dir] eq "pos")}]
                set t [sim_settled_at [dict get $cols time] [dict get $cols v(o[dict get $j id])] \
                    [expr {$up ? $vdd : 0}] [expr {$::sim_settle * $vdd}]]
                if {$t eq ""} { set ts ""; break }
                set ts [expr {max($ts, $t - [dict get $e tw])}]
            }
            if {$ts ne ""} { dict set settle [dict get $j arc] [dict get $j load] $ts; continue }
            if {$attempt >= 2} {
                lassign [dict get $j arc] c pin out
                dict lappend stuck $c "arc $pin->$out (slew [lindex [dict get $j slews] 0] ns, load [dict get $j load] pF, window [sim_g [dict get $j window]] s)"
                continue
            }
            dict set j window [expr {[dict get $j window] * 10}]
            dict set j id [incr id]
            lappend again $j
        }
        set todo $again
    }
    # every arc that never settles, in one line (unless the cell is
    # declared unusable at this corner for that reason: left out)
    set stuck [char_unusable $corner [expr {[info exists stuck] ? $stuck : {}}] "does not settle"]
    dict for {c why} $stuck {
        error "cell $c: output does not settle to its rail (first estimate): [join [lsort -unique $why] {; }]"
    }
    # each job's window from its arc's two settling times
    set out {}
    foreach j $jobs {
        if {[dict exists $::char_excluded [dict get $j cell]]} continue
        set a [list [dict get $j cell] [dict get $j pin] [dict get $j out] [dict get $j dir]]
        set st [dict get $settle $a]
        lassign [lsort -real [dict keys $st]] c0 c1
        set t0 [dict get $st $c0]; set t1 [dict get $st $c1]
        set c [dict get $j load]
        set t [expr {$c1 > $c0 ? $t0 + ($t1 - $t0) * ($c - $c0) / ($c1 - $c0) : $t0}]
        lappend out [dict merge $j [dict create window [expr {2 * $t}] fitted 1]]
    }
    return $out
}

# Run JOBS (and LEAKS, in the first session) at CORNER, retrying.  A job
# (cell, arc, load) whose output has not switched or settled within its
# window is run again (next session) with 3x the window, at most
# ::char_retries times (3^4 = 81x): the kit index's largest loads are far
# beyond the drive of an unbuffered weak cell.  A point still unsettled
# then is an error naming cell, arc and point.  Results go into the
# caller's resVar (id,k -> values; L<id> leakage), the jobs that gave
# them are returned; seconds per cell add to timesVar; new ids from idVar.
proc char_run {corner cis jobs leaks work name sessions idVar resVar timesVar} {
    upvar 1 $idVar id $resVar res $timesVar times
    set done {}
    set pjobs $jobs
    for {set attempt 0} {$attempt == 0 || [llength $pjobs]} {incr attempt} {
        # the first session also holds the leakage states (a tie cell has
        # nothing else)
        set pcells [lsort -unique [concat [lmap j $pjobs {dict get $j cell}] \
            [expr {$attempt ? {} : [lmap lk $leaks {dict get $lk cell}]}]]]
        if {![llength $pcells]} break
        set pcis [dict filter $cis script {c ci} {expr {$c in $pcells}}]
        set sname [expr {$attempt ? "$name.retry$attempt" : $name}]
        set pleaks [expr {$attempt ? {} : $leaks}]
        set run [sim_run $corner $pcis $pjobs $pleaks $work $sname $sessions]
        # a cell whose devices the kit's models reject at this corner
        dict for {c why} [dict get $run invalid] { error "cell $c: $why" }
        lassign [sim_results $corner $pjobs $pleaks $run] r problems
        set res [dict merge $res $r]
        dict for {g t} [dict get $run times] {
            set c [lindex [split $g .] 0]
            dict set times $c [expr {([dict exists $times $c] ? [dict get $times $c] : 0) + $t}]
        }
        # an output that does not start at its rail will not with a longer
        # window: a cell declared unusable here for that reason (the
        # current-summing gate's reduced swing at a nominal supply) is
        # left out at once, any other is an error as below
        set norail [dict create]
        foreach j $pjobs {
            set jid [dict get $j id]
            if {[dict exists $problems $jid] && [string match "*does not start at its rail*" [dict get $problems $jid]]} {
                dict lappend norail [dict get $j cell] [dict get $problems $jid]
            }
        }
        char_unusable $corner $norail "does not start at its rail"
        set pjobs [lmap j $pjobs {if {[dict exists $::char_excluded [dict get $j cell]]} continue; set j}]
        set retry {}
        foreach j $pjobs {
            set jid [dict get $j id]
            if {![dict exists $problems $jid]} { lappend done $j; continue }
            if {$attempt >= $::char_retries} {
                error "[dict get $problems $jid] (window [sim_g [dict get $j window]] s after $attempt retries of 3x)"
            }
            dict set j id [incr id]
            dict set j window [expr {[dict get $j window] * 3}]
            lappend retry $j
        }
        set pjobs $retry
    }
    return $done
}

# The key of an arc sense: cell pin out dir
proc char_sense_key {j} { list [dict get $j cell] [dict get $j pin] [dict get $j out] [dict get $j dir] }

# Characterise CELLS at CORNER.  nets: dict cell -> netlist file.
# Returns dict lib (for lib_write_text) and times (cell -> share of seconds).
#   Every sensitising side state of every arc sense is simulated, in two
# passes.  The first runs a sense with one state in full (every slew and
# load) and every state of a sense with several at the probe points only
# (char_probe_points: the smallest, middle and largest slew and load).
# char_primary then picks, per sense, the state nearest the worst at the
# most probe points, and the second pass runs it in full.  The when-less
# group is its full table scaled to the worst state at the probe points
# (char_scale_worst, in char_assemble).  Why not every state in full: a
# majority gate's rise is slowest in one state and its fall in another,
# so the worst at every point needed every state in full, 2.6x the
# transients of one state; this costs 1.3x.
proc char_library {corner_name cells nets magdir work libname {sessions 1}} {
    set corner [sim_corner $corner_name]
    set ::char_excluded [dict create]
    set cis [dict create]
    foreach c $cells {
        dict set nets $c [sim_canonical [dict get $nets $c] [file join $work $corner_name.net]]
        set ci [char_cell_info $c [dict get $nets $c] $magdir $corner]
        # time per edge: the corner's, longer for long channels (drive ~ 1/L)
        dict set ci window [expr {[dict get $corner window] * [sim_lmax [dict get $nets $c]] / 0.15}]
        dict set cis $c $ci
    }
    set id 0
    set leaks {}
    foreach c $cells {
        lappend leaks {*}[char_leaks [dict get $cis $c] id]
    }
    set res [dict create]
    set times [dict create]
    set all {}
    foreach c $cells { lappend all {*}[char_jobs [dict get $cis $c] id] }
    set t0 [clock milliseconds]
    if {[dict get $corner perpoint]} { set all [char_probe $corner $cis $all $work $sessions] }
    # first pass: one-state senses in full, the others at the probe points
    set p1 {}
    foreach j $all {
        if {[dict get $j nst] == 1} { lappend p1 $j; continue }
        set n1 [llength [dict get $j slews]]
        if {[dict get $j j] ni [char_probe_points [llength [dict get $cis [dict get $j cell] index2]]]} continue
        set si [char_probe_points $n1]
        lappend p1 [dict merge $j [dict create id [incr id] si $si slews [lmap i $si {lindex [dict get $j slews] $i}]]]
    }
    set jobs [char_run $corner $cis $p1 $leaks $work $corner_name $sessions id res times]
    # the states to run in full, per sense of several states
    set probe [dict create]
    foreach j $jobs {
        if {[dict get $j nst] == 1} continue
        foreach i [dict get $j si] k [char_range [llength [dict get $j si]]] {
            set r [dict get $res [dict get $j id],$k]
            foreach q [concat $::char_timing $::char_energy] {
                dict set probe [char_sense_key $j] [dict get $j st] $q,$i,[dict get $j j] [dict get $r $q]
            }
        }
    }
    set fullst [dict create]
    dict for {key pr} $probe {
        if {[catch {dict set fullst $key [char_primary $pr [dict get $corner vdd]]} msg]} {
            error "cell [lindex $key 0] arc [lindex $key 1]->[lindex $key 2]: $msg"
        }
    }
    set p2 {}
    foreach j $all {
        if {[dict get $j nst] == 1 || [dict exists $::char_excluded [dict get $j cell]]} continue
        if {$::char_states eq "full" || [dict get $j st] in [dict get $fullst [char_sense_key $j]]} { lappend p2 $j }
    }
    lappend jobs {*}[char_run $corner $cis $p2 {} $work $corner_name.states $sessions id res times]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out {}
    foreach c $cells {
        if {[dict exists $::char_excluded $c]} continue
        set cj [lmap j $jobs {if {[dict get $j cell] ne $c} continue; set j}]
        set cl [lmap j $leaks {if {[dict get $j cell] ne $c} continue; set j}]
        lappend out [char_assemble [dict get $cis $c] $cj $cl $res]
    }
    # a cell over the corner's max_transition at its smallest load has no
    # usable output (write.tcl): left out if declared so, else an error
    set ::lib_max_transition [lib_max_transition_of $corner]
    set slow [dict create]
    set kept {}
    foreach cd $out {
        if {[catch {foreach o [function_outputs [dict get $cd fn]] { max_load_for_transition $cd $o }} msg]} {
            dict set slow [dict get $cd name] [list $msg]
        }
    }
    set slow [char_unusable $corner $slow "over max_transition"]
    if {[dict size $slow]} {
        error "over max_transition at the smallest load, not declared unusable here: [join [lmap {c why} $slow {string cat $c ": " [lindex $why 0]}] {; }]"
    }
    set out [lmap cd $out {if {[dict exists $::char_excluded [dict get $cd name]]} continue; set cd}]
    # a declaration that no longer holds is an error (the cell works here)
    if {[dict exists $::sim_unusable $corner_name]} {
        dict for {c why} [dict get $::sim_unusable $corner_name] {
            if {$c in $cells && ![dict exists $::char_excluded $c]} {
                error "cell $c is declared unusable at $corner_name ($why) but characterises there: take it out of ::sim_unusable"
            }
        }
    }
    if {![llength $out]} { error "no cell could be characterised" }
    set lib [dict create name $libname corner $corner cells $out excluded $::char_excluded \
        states [dict create tol $::char_tol gap $::char_when_gap mode $::char_states] \
        netlists [lsort -unique [lmap c $cells {file tail [file dirname [dict get $nets $c]]}]]]
    return [dict create lib $lib seconds $secs jobs [llength $jobs] leaks [llength $leaks] times $times]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    set corner ""; set outfile ""; set netdir ""; set magdir [file join $root build mag]
    set manifests {}; set work ""; set libname ""; set nets [dict create]; set cells {}
    set sessions 1
    for {set k 0} {$k < [llength $argv]} {incr k} {
        set a [lindex $argv $k]
        switch -- $a {
            --corner   { set corner [lindex $argv [incr k]] }
            --out      { set outfile [lindex $argv [incr k]] }
            --netdir   { set netdir [lindex $argv [incr k]] }
            --netlist  { lassign [split [lindex $argv [incr k]] =] c f; dict set nets $c $f }
            --magdir   { set magdir [lindex $argv [incr k]] }
            --manifest { lappend manifests [lindex $argv [incr k]] }
            --work     { set work [lindex $argv [incr k]] }
            --name     { set libname [lindex $argv [incr k]] }
            --sessions { set sessions [lindex $argv [incr k]] }
            --area     { lassign [split [lindex $argv [incr k]] =] c a; set ::char_area($c) $a }
            --states   { set ::char_states [lindex $argv [incr k]]
                         if {$::char_states ni {probe full}} { puts stderr "characterise: --states is probe or full, not \"$::char_states\""; exit 2 } }
            default    { lappend cells $a }
        }
    }
    if {$corner eq "" || $outfile eq "" || ![llength $cells]} {
        puts stderr "usage: characterise.tcl --corner C --out FILE ?--netdir D? ?--netlist CELL=F? ?--magdir D? ?--manifest F? ?--work D? ?--name N? ?--area CELL=UM2? ?--sessions N? ?--states probe|full? CELL..."
        exit 2
    }
    if {![llength $manifests]} { lappend manifests [file join $root cells cells.tcl] }
    if {$work eq ""} { set work [file join [file dirname $outfile] work] }
    if {$libname eq ""} { set libname ils_hd__$corner }
    set t0 [clock milliseconds]
    if {[catch {
        foreach m $manifests { source $m }
        foreach c $cells {
            if {![dict exists $nets $c]} {
                if {$netdir eq ""} { error "$c: no netlist (give --netdir or --netlist)" }
                dict set nets $c [file join $netdir $c.spice]
            }
        }
        set r [char_library $corner $cells $nets $magdir $work $libname $sessions]
        set text [lib_write_text [dict get $r lib]]
        file mkdir [file dirname $outfile]
        set tmp $outfile.tmp[pid]
        set f [open $tmp w]; puts -nonewline $f $text; close $f
        file rename -force $tmp $outfile
    } msg]} {
        puts stderr "characterise: error: $corner: $msg"
        file delete -force $outfile
        exit 1
    }
    set total [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict for {c t} [dict get $r times] { puts [format "TIME %s %s %.1f s" $corner $c $t] }
    dict for {c why} [dict get $r lib excluded] { puts "EXCLUDED $corner $c: $why" }
    puts "LIB $corner: ok $outfile ([llength [dict get $r lib cells]] cells, [dict get $r jobs] transient points,\
          [dict get $r leaks] leakage states; ngspice [format %.1f [dict get $r seconds]] s, total [format %.1f $total] s)"
}
