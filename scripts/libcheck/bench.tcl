#!/usr/bin/env tclsh
# An independent bench of the Liberty (lib/ils_hd__CORNER.lib): written
# apart from the characteriser (scripts/liberty) and sharing no code with
# it -- its own Liberty reader (libread.tcl), its own reading of the
# declared functions (cells/cells.tcl), its own kit-model cut, decks and
# measurements (ngspice `meas` and `print`, parsed here).  It re-simulates
# every cell of a corner from its extracted R+C netlist (BUILD/rc/CELL.spice)
# in ONE ngspice session per corner (one small circuit after another, each
# with the same cut-down model file) and compares every Liberty entry type.
#
#   tclsh scripts/libcheck/bench.tcl sim   --corner C --lib F --netdir D --work W [--cells-file F] [CELL...]
#   tclsh scripts/libcheck/bench.tcl judge --corner C --lib F --work W --out TSV
#   tclsh scripts/libcheck/bench.tcl run   (sim, then judge; the same options)
#   tclsh scripts/libcheck/bench.tcl figures-sim --model M --netdir D --adders-netdir D --work W REPORTS
#   tclsh scripts/libcheck/bench.tcl figures-judge --work W --out TSV REPORTS
#   tclsh scripts/libcheck/bench.tcl figures --netdir D --adders-netdir D --work W --out TSV REPORTS
#     REPORTS: --sim-report F --hysteresis-report F --csth-report F --adders-report F (below)
#
# sim writes W/C/plan.tcl (what is measured, and for which Liberty points)
# and W/C/ngspice.log; judge reads both and any Liberty with the same cells
# and indices (the planted copies of the test), writes one row per judged
# entry (TSV: corner cell entry subject lib bench ratio lo hi verdict) and
# prints one line per corner.  Exit 1, with one line, on anything that
# cannot be judged: a missing Liberty or netlist, a cell of the manifest
# neither in the Liberty nor declared absent in its header, an ngspice
# measurement missing or not a number, no row at all.  A miss (an entry
# outside its limit) is a row with verdict "miss", not an error: the list
# of figures not yet met holds it (scripts/unmet.tcl, kind libcheck).
#
# Points: per output ONE arc (the related pin with the most sensitising
# side states, then the largest Liberty transition at the largest point), at three table points -- the smallest
# (index_1[0], index_2[0]), the middle (index_1[n/2], index_2[n/2]) and the
# largest -- in EVERY sensitising side-input state; the `when`-less group
# is judged against the worst (largest) value over the states: the worst
# state governs (a `when` group, where present, against its own state).
#
# Limits (ratio = Liberty / bench):
#   cell_rise, cell_fall, rise_transition, fall_transition: 0.80 to 1.25
#       (a factor of 2 is 2.0 or 0.5; a swapped edge where rise and fall
#       differ by more than 25 %; min for max where the states do)
#   rise_power, fall_power (pJ, supply energy minus 1/2 C V^2 as the
#       Liberty's convention): |lib - bench| <= 0.30 * max(|bench|, Ef),
#       Ef = 2 fJ * (VDD/1.8)^2 (the values cross zero: a ratio alone is no
#       measure there); a swapped rise/fall is a sign change
#   leakage_power per `when` state and cell_leakage_power (the mean over
#       the states): 0.80 to 1.25; both under 2 fA (the operating point's
#       resolution, abstol 1e-15 A: the tie cells) is no ratio, not judged
#   pin capacitance (capacitance, rise_capacitance, fall_capacitance, the
#       input charge over VDD on the pin's edge, worst over the states
#       measured): 0.80 to 1.25
#   timing_sense: equal to the DC sweep's (every sensitising state rises
#       with the input: positive_unate, falls: negative_unate, both:
#       non_unate); function: equal at every input state (DC operating
#       point, output within 20 % of a rail), both the Liberty `function`
#       and the manifest's declared one
#   max_capacitance: the worst output transition over the states and both
#       edges at (largest slew, max_capacitance) over max_transition:
#       0.80 to 1.10 where max_capacitance is below the largest load (the
#       limit binds), at most 1.10 where it is the largest load
#   max_transition: every pin's equals the largest slew of the corner's
#       index_1 (the tables reach it), 0.999 to 1.001; min for max (the
#       smallest slew) is 1/150 at a nominal corner
#   report_leakage (--leakage-csv reports/leakage.csv --leakage-corner tt):
#       the report's leakage per state (A) against this simulation's
#       (VPWR plus VPB current): 0.80 to 1.25
#
# The reports' figures (figures-sim, figures-judge, figures: figures.tcl,
# sourced here, its own decks and measurements; one session per model,
# the extracted netlists as they are, R kept, as the reports state them;
# every state's analysis from the circuit as parsed, `reset`, never from
# the last state's solution).  Rows in the same TSV format; the subject
# names the report's line.
#   report_lowest_supply (reports/sim.md, "DC lowest supply"): tt 25 C,
#       VPWR, VPB and every input at 1 on one node swept 1.80 V down to
#       25 mV in 25 mV steps, one DC sweep per input state; a step passes
#       when every state's every output is within 10 % of the rail the
#       declared function gives; the lowest supply is the lowest step from
#       which every step above passes.  Limit: equal (ratio 1 to 1, the
#       same 25 mV step): x2 is 2.0, one step low (a supply where a state
#       fails) 0.80 to 0.89 for the stated 125 to 225 mV
#   report_vt_plus, report_vt_minus, report_hysteresis (VT+ - VT-),
#       report_hysteresis_vdd (over VDD) per Schmitt cell and corner of
#       reports/hysteresis.md (the corner, temperature and VDD read from
#       the row): the input swept 0 -> VDD then VDD -> 0 in 1 mV steps,
#       VT+ and VT- where the output crosses VDD/2 (ngspice meas,
#       interpolated): 0.95 to 1.05 (each threshold is known to a step on
#       either bench, 2 mV and 1 mV: 3 mV is 2.5 % of the smallest
#       hysteresis stated, 0.118 V); report_least_hysteresis, the least
#       (VT+ - VT-) / VDD over a cell's corners (the report's rows against
#       the bench's): 0.95 to 1.05 (the largest in its place is 1.12 and
#       1.26 for the two cells)
#   report_static_current per input state and report_static_mean (the
#       mean over the states) of the current-summing gate at each
#       operating point of its report (reports/csth_CELL.md: corner, VDD
#       and VGG read from the section's title): what VPWR and VPB deliver
#       in an operating point, nA: 0.80 to 1.25 (x2; the smallest state's
#       current in place of the largest's is under 1e-3 of it)
#   report_adder_delay (reports/adders.md, the table at tt 25 C 1.8 V and
#       ss 100 C 1.6 V): our two adders (ripple-carry, carry-lookahead;
#       BUILD/adders/net/adder_NAME.spice, devices and C), every output
#       loaded by the kit's inv_1 (its SPICE netlist), the longest carry
#       (the report's state of role "longest", from the state before it):
#       the changing inputs ramp in 50 ps, the time step at most 20 ps, the
#       run 12 ns; delay from the first changing input's VDD/2 to the last
#       VDD/2 crossing of S7 and of COUT, each settled within 10 % of its
#       rail at the end: 0.90 to 1.11 (x2; COUT's delay in S7's place is
#       0.72 to 0.85)
#   report_adder_static_supply (its table "the lowest supply with right
#       static levels"): every distinct input state of the report's
#       sequence, a DC sweep of the supply from the corner's VDD down in
#       25 mV steps, every output within 10 % of the rail A + B gives; the
#       lowest step from which every step above passes.  Limit: equal
#       (ratio 1 to 1)
# No second simulation here (the reports state them, this bench does not
# simulate them): the adders' lowest passing supply as a transient
# figure (the report's headline: every vector of its sequence passing a
# transient at that supply; a window there is 530 ms at tt, 3.4 CPU
# seconds for the ripple-carry adder's longest carry in a deck like this
# bench's with a 1 ms step, so the sequence's 12 windows for both adders at
# the supply and the step below at two corners come to about 300 CPU
# seconds, past this bench's budget; its static part is
# report_adder_static_supply), the adders'
# delays below the nominal supply, energy, leakage and worst vector, the
# kit cells' and kit adders' figures (the reports' references), the
# Schmitt cells' noisy-input edges, the current-summing gate's output and
# summing-line levels, and the datasheets (reports/datasheets), which
# repeat these figures from the same result files.
# The limits are fixed: a miss is never closed by widening one.

set ::lc_dir [file dirname [file normalize [info script]]]
source [file join $::lc_dir libread.tcl]
source [file join $::lc_dir figures.tcl]

set ::lc_limits {
    cell_rise {0.80 1.25} cell_fall {0.80 1.25}
    rise_transition {0.80 1.25} fall_transition {0.80 1.25}
    rise_power {-0.30 0.30} fall_power {-0.30 0.30}
    leakage_power {0.80 1.25} cell_leakage_power {0.80 1.25} report_leakage {0.80 1.25}
    capacitance {0.80 1.25} rise_capacitance {0.80 1.25} fall_capacitance {0.80 1.25}
    timing_sense {1 1} function {1 1}
    max_capacitance {0.80 1.10} max_transition {0.999 1.001}
}
set ::lc_ef 2e-3
set ::lc_cid 0

proc lc_die {msg} { puts "FAIL libcheck: $msg"; exit 1 }
# The value of table T ({index_1 index_2 values}) at the point measured:
# places A B of the cell's index IDX ({index_1 index_2}); a table on
# indices of its own (a state's group with fewer points) at the grid point
# of the same slew and load, which it must hold (else the bench dies:
# WHAT names the table)
proc lc_table_at {t idx a b what} {
    lassign $t t1 t2 vals
    lassign $idx i1 i2
    if {$t1 eq $i1 && $t2 eq $i2} { return [lindex $vals $a $b] }
    set x [lindex $i1 $a]; set y [lindex $i2 $b]
    set ka -1; set kb -1
    for {set k 0} {$k < [llength $t1]} {incr k} { if {abs([lindex $t1 $k] - $x) <= 1e-9 * abs($x)} { set ka $k } }
    for {set k 0} {$k < [llength $t2]} {incr k} { if {abs([lindex $t2 $k] - $y) <= 1e-9 * abs($y)} { set kb $k } }
    if {$ka < 0 || $kb < 0} { lc_die "$what: its index holds no point at the slew $x ns and load $y pF measured" }
    return [lindex $vals $ka $kb]
}
proc lc_g {x} { format %.4g $x }
# times and values in a deck: 12 digits (4 would move an edge of a 0.6 V
# corner's millisecond window by more than its ramp)
proc lc_t {x} { format %.12g $x }

# the corner: models, temperature, supply
proc lc_corner {name} {
    if {![regexp {^(tt|ss|ff)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> m neg t a b]} { lc_die "corner '$name' is not like tt_025C_1v80" }
    set temp [scan $t %d]; if {$neg eq "n"} { set temp [expr {-$temp}] }
    return [dict create name $name model $m temp $temp vdd [expr {double("$a.$b")}]]
}

# the declared cells (cells/cells.tcl), read in a safe interpreter with
# our own declare_cell: name -> {outputs {O EXPR ...} bias {PIN V ...}}
proc lc_manifest {file corner} {
    if {![file readable $file]} { lc_die "no manifest $file" }
    set i [interp create -safe]
    set ::lc_decl [dict create]
    interp alias $i declare_cell {} lc_declare $corner
    set h [open $file]; set t [read $h]; close $h
    if {[catch {$i eval $t} msg]} { lc_die "$file: $msg" }
    interp delete $i
    return $::lc_decl
}
proc lc_declare {corner name out exprs kit args} {
    if {[llength $out] == 1} { set exprs [list $exprs] }
    set o [dict create]
    foreach p $out e $exprs { dict set o $p $e }
    set bias {}
    if {[dict exists $args bias_v $corner]} { set bias [dict get $args bias_v $corner] }
    set bp [expr {[dict exists $args bias] ? [dict get $args bias] : {}}]
    dict set ::lc_decl $name [dict create outputs $o bias $bias biaspins $bp]
}
proc lc_declared_value {e state} {
    foreach {k v} $state { set $k $v }
    return [expr $e ? 1 : 0]
}

# the kit's models for the two devices the cells use, cut by us from the
# kit's continuous model files: one small file each circuit includes.  A
# device subcircuit holds its size bins (.model NAME.k with lmin lmax wmin
# wmax, metres); ngspice copies every bin for every device instance, so
# only the bins that hold a size used by the netlists (SIZES: {L W} in um)
# are kept: the same cards, fewer of them.
proc lc_models {corner file sizes} {
    set dir [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set m [dict get $corner model]
    set out [open $file w]
    puts $out "* kit models for nfet_01v8 and pfet_01v8_hvt, corner $m, the size bins of the cells (scripts/libcheck)"
    puts $out ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1"
    foreach f [list parameters_fet_$m parameters_res_nom parameters_cap_nom models_global] {
        set p [file join $dir $f.spice]
        if {![file readable $p]} { lc_die "no kit model file $p" }
        set h [open $p]; puts $out [read $h]; close $h
    }
    set h [open [file join $dir models_fet.spice]]; set t [read $h]; close $h
    set n 0
    foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
        set a [string first ".subckt  $dev " $t]
        if {$a < 0} { set a [string first ".subckt $dev " $t] }
        if {$a < 0} { lc_die "kit models: no subcircuit $dev" }
        set b [string first "\n.ends" $t $a]
        set body [split [string range $t $a $b] \n]
        # cards: lines up to the first .model, then one card per .model
        set cards {}; set cur {}
        foreach line $body {
            if {[string match .model* $line]} { lappend cards $cur; set cur {} }
            lappend cur $line
        }
        lappend cards $cur
        puts $out [join [lindex $cards 0] \n]
        set kept 0
        foreach card [lrange $cards 1 end] {
            set ct [join $card " "]
            foreach k {lmin lmax wmin wmax} {
                if {![regexp -nocase "\\m$k\\s*=\\s*(\[-+0-9.eE\]+)" $ct -> $k]} { lc_die "kit models: a bin of $dev has no $k" }
            }
            set use 0
            foreach sz [dict get $sizes $dev] {
                lassign $sz l w
                set l [expr {$l * 1e-6}]; set w [expr {$w * 1e-6}]
                if {$l >= $lmin * 0.999999 && $l < $lmax * 1.000001 && $w >= $wmin * 0.999999 && $w < $wmax * 1.000001} { set use 1 }
            }
            if {$use} { puts $out [join $card \n]; incr kept }
        }
        puts $out ".ends"
        if {!$kept} { lc_die "kit models: no bin of $dev holds the sizes [dict get $sizes $dev]" }
        incr n
    }
    close $out
}
# the device sizes of the netlists: dict DEVICE -> {{L W} ...}
proc lc_sizes {nets} {
    set sizes [dict create sky130_fd_pr__nfet_01v8 {} sky130_fd_pr__pfet_01v8_hvt {}]
    foreach f $nets {
        if {![file readable $f]} { lc_die "no netlist $f" }
        set h [open $f]; set t [read $h]; close $h
        foreach {- dev w l} [regexp -all -inline -line {^X\S+\s.*\s(sky130_fd_pr__\S+)\s.*\mw=([0-9.]+)\s+l=([0-9.]+)} $t] {
            if {![dict exists $sizes $dev]} { lc_die "$f: device $dev is not one the bench models (nfet_01v8, pfet_01v8_hvt)" }
            if {[list $l $w] ni [dict get $sizes $dev]} { dict lappend sizes $dev [list $l $w] }
        }
    }
    return $sizes
}

# the absent cells of a Liberty header: dict CELL -> reason
proc lc_absent {header} {
    set out [dict create]
    foreach line [split $header \n] {
        if {[regexp {^\s+(ils_hd__\S+): (.*)$} $line -> c r]} { dict set out $c [string range $r 0 100] }
    }
    return $out
}

# all input states of PINS: list of dicts, binary order, first pin highest
proc lc_states {pins} {
    set out {}
    set n [llength $pins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s [dict create]
        for {set j 0} {$j < $n} {incr j} { dict set s [lindex $pins $j] [expr {($k >> ($n - 1 - $j)) & 1}] }
        lappend out $s
    }
    return $out
}
proc lc_sname {s} { set o {}; dict for {k v} $s { lappend o $k=$v }; join $o " " }

# the cell's Liberty facts: inputs, outputs, functions, arcs
proc lc_cellinfo {cnode} {
    set pins [lr::pins $cnode]
    set ins {}; set outs {}; set bias {}
    dict for {p n} $pins {
        set d [lr::attr $n direction]
        if {$d eq "input"} {
            # a bias input has no arc and is in no function (csth3_1's VGG)
            lappend ins $p
        } elseif {$d eq "output"} { lappend outs $p }
    }
    return [dict create pins $pins ins $ins outs $outs]
}

# ---------------------------------------------------------------- sim
proc lc_subckt_ports {file cell} {
    if {![file readable $file]} { lc_die "no netlist $file" }
    set h [open $file]; set t [read $h]; close $h
    set t [string map {"\n+" " "} $t]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> ports]} { lc_die "$file: no .subckt $cell" }
    return $ports
}

# The simulated netlist of an extraction (written to OUT): its devices and
# capacitances with every resistor shorted (its two nodes one node, named
# by the port among them, else the first in sort order), as the Liberty
# is characterised -- the kit's FET models carry their own source and
# drain resistance, which the extraction's diffusion and contact R would
# count again (reports/characterisation.md).  Written here, by the bench.
proc lc_shorted {file cell out} {
    set h [open $file]; set t [read $h]; close $h
    set t [string map {"\n+" " "} $t]
    set ports [lc_subckt_ports $file $cell]
    set lines [split $t \n]
    array set up {}
    proc ::lc_find {x} { upvar #0 ::lc_uf uf; while {[info exists uf($x)] && $uf($x) ne $x} { set x $uf($x) }; return $x }
    array unset ::lc_uf
    foreach l $lines {
        if {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)} $l -> a b]} {
            set ra [lc_find $a]; set rb [lc_find $b]
            if {$ra eq $rb} continue
            # a port names its group; else the first name in sort order
            set pa [expr {$ra in $ports}]; set pb [expr {$rb in $ports}]
            if {$pa && $pb} { lc_die "$file: resistor joins ports $ra and $rb" }
            if {$pb || (!$pa && [string compare $rb $ra] < 0)} { set ::lc_uf($ra) $rb } else { set ::lc_uf($rb) $ra }
        }
    }
    set o "* $cell from [file tail $file], resistors shorted (scripts/libcheck)\n.subckt $cell [join $ports { }]\n"
    set nd 0
    foreach l $lines {
        if {[regexp {^[Xx]\S*} $l]} {
            set f [split [regsub -all {\s+} [string trim $l] " "] " "]
            set nodes [lmap x [lrange $f 1 4] {lc_find $x}]
            append o "[lindex $f 0] [join $nodes { }] [join [lrange $f 5 end] { }]\n"; incr nd
        } elseif {[regexp {^([Cc]\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> n a b v]} {
            set a [lc_find $a]; set b [lc_find $b]
            if {$a ne $b} { append o "$n $a $b $v\n" }
        }
    }
    append o ".ends\n"
    if {!$nd} { lc_die "$file: no device" }
    set h [open $out w]; puts -nonewline $h $o; close $h
}

# the instance line of CELL with its ports mapped by NODES (pin -> node)
proc lc_inst {name cell ports nodes} {
    set l "X$name"
    foreach p $ports {
        if {![dict exists $nodes $p]} { lc_die "$cell: port $p has no node" }
        append l " [dict get $nodes $p]"
    }
    return "$l $cell"
}

proc lc_sim {opts} {
    set corner [lc_corner [dict get $opts corner]]
    set cname [dict get $corner name]; set vdd [dict get $corner vdd]
    set work [file normalize [file join [dict get $opts work] $cname]]
    file delete -force $work; file mkdir $work
    lassign [lr::load [dict get $opts lib]] header root
    set lcells [lr::cells $root]
    set absent [lc_absent $header]
    set decl [lc_manifest [dict get $opts cells_file] $cname]
    set cells [dict get $opts cells]
    if {![llength $cells]} { set cells [dict keys $decl] }
    set models [file join $work models.spice]
    lc_models $corner $models [lc_sizes [lmap c $cells {expr {[dict exists $lcells $c] ? [file join [dict get $opts netdir] $c.spice] : [continue]}}]]
    set plan [dict create corner $cname vdd $vdd lib [file normalize [dict get $opts lib]] cells {} absent {}]
    set ctl "* libcheck session $cname\n.control\nset noaskquit\nset num_threads=1\n"
    set n 0
    foreach c $cells {
        if {![dict exists $lcells $c]} {
            if {[dict exists $absent $c]} { dict set plan absent $c [dict get $absent $c]; continue }
            lc_die "$c is in the manifest but neither in [dict get $opts lib] nor declared absent in its header"
        }
        if {![dict exists $decl $c]} { lc_die "$c is in the Liberty but not in the manifest" }
        set rc [file normalize [file join [dict get $opts netdir] $c.spice]]
        set ports [lc_subckt_ports $rc $c]
        set net $work/$c.net.spice
        lc_shorted $rc $c $net
        set cp [lc_plan_cell $c [dict get $lcells $c] [dict get $decl $c] $corner $ports $net $models $work ctl n]
        dict set plan cells $c $cp
    }
    append ctl "echo ZDONE\nquit\n.endc\n.end\n"
    set f [open $work/session.cir w]; puts -nonewline $f $ctl; close $f
    set f [open $work/plan.tcl w]; puts $f $plan; close $f
    # one thread, its own working folder with its own init file
    set f [open $work/.spiceinit w]; puts $f "set num_threads=1"; close $f
    set rc [catch {exec env -C $work OMP_NUM_THREADS=1 ngspice -b $work/session.cir > $work/ngspice.log 2> $work/ngspice.err} msg]
    if {$rc} { puts "ngspice ended with an error ($cname): [string range $msg 0 200]" }
    return $plan
}

# The circuits and measurements of one cell; appends to the session (ctl)
# and returns the cell's plan.  Each circuit holds ONE instance of the cell
# (ngspice copies the model bins for every device of every instance, so
# loading is what costs): every input its own DC source, and the session
# sets the input state with `alter` before each analysis (an operating
# point per state, a DC sweep per arc and state, a transient per state).
proc lc_plan_cell {c cnode dcl corner ports net models work ctlv nv} {
    upvar $ctlv ctl $nv n
    set vdd [dict get $corner vdd]; set temp [dict get $corner temp]
    set info [lc_cellinfo $cnode]
    set pins [dict get $info pins]
    set bias [dict get $dcl bias]
    set ins [lmap p [dict get $info ins] {expr {[dict exists $bias $p] ? [continue] : $p}}]
    set outs [dict get $info outs]
    set head "* libcheck $c [dict get $corner name]\n.include $models\n.include $net\n.temp $temp\n"
    append head ".option klu gmin=1e-15 abstol=1e-15 chgtol=1e-16\n"
    dict for {bp bv} $bias { append head "VG$bp bias_$bp 0 $bv\n" }
    set cp [dict create ins $ins outs $outs]
    set states [lc_states $ins]
    set func [dict create]
    foreach o $outs {
        set lf [lr::attr [dict get $pins $o] function]
        foreach s $states { dict set func $o [lc_sname $s] [expr {$lf eq "" ? "" : [lr::truth $lf $s]}] }
    }
    dict set cp func $func
    # ---- static: every state's operating point (leakage into VPWR and
    # VPB, the outputs), and a DC sweep of every arc in every sensitising
    # state (its sense)
    set cid [incr ::lc_cid]
    set d $head
    set nodes [dict create VGND 0 VNB 0 VPB lb VPWR lp]
    foreach p $ins { dict set nodes $p in_$p; append d "VS$p in_$p 0 0\n" }
    dict for {bp bv} $bias { dict set nodes $bp bias_$bp }
    foreach o $outs { dict set nodes $o out_$o }
    append d "VLP lp 0 $vdd\nVLB lb 0 $vdd\n[lc_inst L $c $ports $nodes]\n.end\n"
    set f [open $work/$c.static.cir w]; puts -nonewline $f $d; close $f
    append ctl "source $work/$c.static.cir\n"
    set i 0; set stat {}
    foreach s $states {
        set k z${cid}l[incr i]
        dict for {p v} $s { append ctl "alter @vs$p\[dc\] = [expr {$v ? $vdd : 0}]\n" }
        append ctl "op\nlet ${k}p = i(vlp)\nlet ${k}b = i(vlb)\n"
        set pr [list ${k}p ${k}b]
        foreach o $outs { append ctl "let ${k}o_$o = v(out_$o)\n"; lappend pr ${k}o_$o }
        # every analysis's vectors freed once printed: a session that keeps
        # them grows slower with each analysis
        append ctl "print [join $pr { }]\ndestroy all\n"
        lappend stat [list $k [lc_sname $s]]
    }
    dict set cp leak $stat
    set sweeps {}; set jn 0
    foreach o $outs {
        set lf [lr::attr [dict get $pins $o] function]
        foreach p $ins {
            set side [lsearch -all -inline -not -exact $ins $p]
            foreach s [lc_states $side] {
                if {$lf eq "" || [lr::truth $lf [dict merge $s [dict create $p 0]]] == [lr::truth $lf [dict merge $s [dict create $p 1]]]} continue
                set j z${cid}s[incr jn]
                dict for {q v} $s { append ctl "alter @vs$q\[dc\] = [expr {$v ? $vdd : 0}]\n" }
                append ctl "dc VS$p 0 $vdd [expr {$vdd / 5.0}]\n"
                append ctl "meas dc ${j}a find v(out_$o) at=0\nmeas dc ${j}b find v(out_$o) at=[expr {0.99 * $vdd}]\ndestroy all\n"
                lappend sweeps [list $j $o $p [lc_sname $s]]
            }
        }
    }
    dict set cp sweeps $sweeps
    append ctl "echo ZEND $c static\nremcirc\n"
    # ---- transients: per output one arc (the most sensitising side
    # states, then the largest Liberty transition at the largest point),
    # every sensitising state, three points and the max_capacitance point
    set arcs [dict create]
    foreach o $outs {
        set best ""; set bv -1
        set lf [lr::attr [dict get $pins $o] function]
        foreach g [lr::kids [dict get $pins $o] timing] {
            if {[lr::has $g when]} continue
            set v 0
            foreach tt {rise_transition fall_transition} {
                set t [lr::sub_table $g $tt]
                if {$t ne ""} { set v [expr {max($v, [lindex $t 2 end end])}] }
            }
            set rp [lr::attr $g related_pin]
            set side [lsearch -all -inline -not -exact $ins $rp]
            set ns 0
            foreach s [lc_states $side] {
                if {[lr::truth $lf [dict merge $s [dict create $rp 0]]] != [lr::truth $lf [dict merge $s [dict create $rp 1]]]} { incr ns }
            }
            set v [expr {$ns * 1e6 + $v}]
            if {$v > $bv} { set bv $v; set best $rp }
        }
        if {$best ne ""} { dict set arcs $o $best }
    }
    dict set cp arcs $arcs
    if {![dict size $arcs]} { return $cp }
    set g0 [lindex [lr::kids [dict get $pins [lindex [dict keys $arcs] 0]] timing] 0]
    lassign [lr::sub_table $g0 cell_rise] i1 i2
    set m1 [expr {[llength $i1] / 2}]; set m2 [expr {[llength $i2] / 2}]
    dict set cp index [list $i1 $i2]
    # jobs: {point output pin role slew load a b}; role arc (every
    # sensitising state) or cap (the pin's charge in its first state)
    set jobs {}
    foreach o [dict keys $arcs] {
        set p [dict get $arcs $o]
        foreach {pn a b} [list small 0 0 middle $m1 $m2 largest end end] {
            lappend jobs [list $pn.$o $o $p arc [lindex $i1 $a] [lindex $i2 $b] $a $b]
        }
        lappend jobs [list maxcap_$o $o $p arc [lindex $i1 end] [lr::attr [dict get $pins $o] max_capacitance] end -]
    }
    set done [lsort -unique [dict values $arcs]]
    foreach p $ins {
        if {$p in $done} continue
        foreach o $outs {
            if {[dict exists $arcs $o]} { lappend jobs [list cap_$p $o $p cap [lindex $i1 0] [lindex $i2 0] 0 0]; break }
        }
    }
    set tplan {}
    foreach job $jobs {
        lassign $job pn o p role slew load a b
        if {![string is double -strict $load]} { lc_die "$c: load '$load' at $pn is not a number" }
        set lf [lr::attr [dict get $pins $o] function]
        # the window: five times the slowest delay plus transition the
        # Liberty states at this point for any arc of the cell (a wrong
        # Liberty still leaves room), after the input ramp
        # (x5: a Liberty twice too fast still leaves room); the time step
        # at most an eighth of the fastest transition it states there (a
        # step of a hundredth of the window is coarse on a sharp edge at
        # 0.6 V, where the window is set by the slowest arc)
        set wmax 0; set tmin ""
        set bb [expr {$b eq "-" ? "end" : $b}]
        foreach oo $outs {
            foreach g [lr::kids [dict get $pins $oo] timing] {
                foreach {dt tt} {cell_rise rise_transition cell_fall fall_transition} {
                    # the groups without `when` (a state's own group may
                    # hold fewer points, on its own indices)
                    if {[lr::has $g when]} continue
                    set T1 [lr::sub_table $g $dt]; set T2 [lr::sub_table $g $tt]
                    if {$T1 eq "" || $T2 eq ""} continue
                    set tv [expr {abs([lindex $T2 2 $a $bb])}]
                    set wmax [expr {max($wmax, abs([lindex $T1 2 $a $bb]) + $tv)}]
                    if {$tv > 0 && ($tmin eq "" || $tv < $tmin)} { set tmin $tv }
                }
            }
        }
        set W [expr {max(5.0 * $wmax, 0.05) * 1e-9}]
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set t0 [expr {$W / 20}]
        set t1 [expr {$t0 + $ramp + $W}]
        set tend [expr {$t1 + $ramp + $W}]
        set cid [incr ::lc_cid]
        set d $head
        set nodes [dict create VGND 0 VNB 0 VPB vb VPWR tp $p in]
        foreach q $ins { if {$q ne $p} { dict set nodes $q in_$q; append d "VS$q in_$q 0 0\n" } }
        dict for {bp bv} $bias { dict set nodes $bp bias_$bp }
        foreach q $outs { dict set nodes $q out_$q }
        append d "VB vb 0 $vdd\nVTP tp 0 $vdd\n"
        append d "VTI in 0 PWL(0 0 [lc_t $t0] 0 [lc_t [expr {$t0 + $ramp}]] $vdd [lc_t $t1] $vdd [lc_t [expr {$t1 + $ramp}]] 0)\n"
        append d "[lc_inst T $c $ports $nodes]\nCL out_$o 0 [lc_t [expr {$load * 1e-12}]]\n.end\n"
        set f [open $work/$c.$pn.cir w]; puts -nonewline $f $d; close $f
        append ctl "source $work/$c.$pn.cir\n"
        set step [expr {$W / 100}]
        if {$tmin ne ""} { set step [expr {min($step, $tmin * 1e-9 / 8)}] }
        set step [lc_t $step]
        set h [expr {$vdd / 2}]; set lo [expr {0.2 * $vdd}]; set hi [expr {0.8 * $vdd}]
        set ov v(out_$o)
        set side [lsearch -all -inline -not -exact $ins $p]
        set insts {}; set kn 0
        foreach s [lc_states $side] {
            set v0 [lr::truth $lf [dict merge $s [dict create $p 0]]]; set v1 [lr::truth $lf [dict merge $s [dict create $p 1]]]
            if {$v0 == $v1} continue
            set k z${cid}t[incr kn]
            set sense [expr {$v1 ? "pos" : "neg"}]
            lappend insts [list $k $o $p [lc_sname $s] $sense $role]
            dict for {q v} $s { append ctl "alter @vs$q\[dc\] = [expr {$v ? $vdd : 0}]\n" }
            append ctl "tran $step [lc_t $tend] 0 $step\n"
            # charges on the two input edges (capacitance), the supply
            # charge (energy) in the two windows
            append ctl "meas tran ${k}qr integ i(vti) from=[lc_t $t0] to=[lc_t $t1]\n"
            append ctl "meas tran ${k}qf integ i(vti) from=[lc_t $t1] to=[lc_t $tend]\n"
            if {$role eq "cap"} { append ctl "destroy all\n"; break }
            append ctl "meas tran ${k}er integ i(vtp) from=[lc_t $t0] to=[lc_t $t1]\n"
            append ctl "meas tran ${k}ef integ i(vtp) from=[lc_t $t1] to=[lc_t $tend]\n"
            foreach w {1 2} td [list 0 [lc_t $t1]] ie {rise fall} {
                set up [expr {($sense eq "pos") == ($w == 1)}]
                set oe [expr {$up ? "rise" : "fall"}]
                append ctl "meas tran ${k}d$w trig v(in) val=$h $ie=1 td=$td targ $ov val=$h $oe=1 td=$td\n"
                if {$up} {
                    append ctl "meas tran ${k}s$w trig $ov val=$lo rise=1 td=$td targ $ov val=$hi rise=1 td=$td\n"
                } else {
                    append ctl "meas tran ${k}s$w trig $ov val=$hi fall=1 td=$td targ $ov val=$lo fall=1 td=$td\n"
                }
                append ctl "meas tran ${k}v$w find $ov at=[lc_t [expr {0.999 * ($w == 1 ? $t1 : $tend)}]]\n"
            }
            append ctl "destroy all\n"
        }
        append ctl "echo ZEND $c $pn\nremcirc\n"
        dict set tplan $pn [dict create slew $slew load $load a $a b $b insts $insts]
        incr n
    }
    dict set cp tran $tplan
    return $cp
}

# ---------------------------------------------------------------- judge
proc lc_values {log} {
    if {![file readable $log]} { lc_die "no ngspice log $log" }
    set h [open $log]; set t [read $h]; close $h
    if {![regexp {ZDONE} $t]} { lc_die "$log: the session did not reach its end (ZDONE)" }
    set vals [dict create]
    foreach line [split $t \n] {
        if {[regexp {^\s*(z[A-Za-z0-9_]+)\s*=\s*(\S+)} $line -> k v]} {
            dict set vals [string tolower $k] $v
        }
    }
    return $vals
}
proc lc_get {vals key what} {
    set key [string tolower $key]
    if {![dict exists $vals $key]} { lc_die "measurement $key ($what) missing from the ngspice log" }
    set v [dict get $vals $key]
    if {![string is double -strict $v] || [regexp -nocase {inf|nan} $v]} { lc_die "measurement $key ($what) is '$v', not a number" }
    return $v
}

proc lc_row {entry cell subject lib bench} {
    upvar rows rows corner corner
    lassign [dict get $::lc_limits $entry] lo hi
    if {$entry in {rise_power fall_power}} {
        set scale [expr {max(abs($bench), $::lc_ef * ($::lc_vdd / 1.8) ** 2)}]
        set r [expr {($lib - $bench) / $scale}]
    } elseif {$entry in {leakage_power cell_leakage_power report_leakage} && [lc_below_floor $entry $lib $bench]} {
        # both under the resolution of the operating point (abstol 1e-15
        # A: 2 fA, the tie cells' leakage): no ratio to judge
        set r 1.0
    } elseif {$entry in {timing_sense function}} {
        set r [expr {$lib eq $bench ? 1 : 0}]
    } else {
        if {$bench == 0} { set r [expr {$lib == 0 ? 1.0 : 1e9}] } else { set r [expr {double($lib) / $bench}] }
    }
    set verdict [expr {$r >= $lo && $r <= $hi ? "ok" : "miss"}]
    lappend rows [list $corner $cell $entry $subject $lib $bench [format %.4f $r] $lo $hi $verdict]
}

proc lc_below_floor {entry lib bench} {
    set floor [expr {$entry eq "report_leakage" ? 2e-15 : 2e-15 * $::lc_vdd * 1e9}]
    expr {abs($lib) < $floor && abs($bench) < $floor}
}
proc lc_judge {opts} {
    set corner [dict get $opts corner]
    set work [file normalize [file join [dict get $opts work] $corner]]
    if {![file readable $work/plan.tcl]} { lc_die "no plan $work/plan.tcl (run sim first)" }
    set h [open $work/plan.tcl]; set plan [read $h]; close $h
    set vals [lc_values $work/ngspice.log]
    lassign [lr::load [dict get $opts lib]] header root
    set lcells [lr::cells $root]
    set vdd [dict get $plan vdd]; set ::lc_vdd $vdd
    set decl [lc_manifest [dict get $opts cells_file] $corner]
    set rows {}; set srows {}
    # --leakage-csv F --leakage-corner K: the report's rows of corner K
    set repleak [dict create]
    if {[dict exists $opts leakage_csv]} {
        set f [dict get $opts leakage_csv]
        if {![file readable $f]} { lc_die "no leakage report $f" }
        set h [open $f]; set lines [split [string trim [read $h]] \n]; close $h
        set head [split [lindex $lines 0] ,]
        foreach k {cell state corner leakage_A} { if {$k ni $head} { lc_die "$f: no column $k" } }
        foreach line [lrange $lines 1 end] {
            set r [split $line ,]
            if {[lindex $r [lsearch $head corner]] ne [dict get $opts leakage_corner]} continue
            set v [lindex $r [lsearch $head leakage_A]]
            if {![string is double -strict $v]} { lc_die "$f: leakage_A '$v' is not a number" }
            dict set repleak [lindex $r [lsearch $head cell]] [lindex $r [lsearch $head state]] $v
        }
        if {![dict size $repleak]} { lc_die "$f: no rows of corner [dict get $opts leakage_corner]" }
    }
    set skipped [dict get $plan absent]
    dict for {c cp} [dict get $plan cells] {
        if {![dict exists $lcells $c]} { lc_die "$c measured but not in [dict get $opts lib]" }
        set cnode [dict get $lcells $c]
        set pins [lr::pins $cnode]
        set ins [dict get $cp ins]; set outs [dict get $cp outs]
        # -- function at every state (op) against the Liberty and the manifest
        set lk [dict create]
        set mean 0.0; set ns 0
        foreach st [dict get $cp leak] {
            lassign $st k sn
            set ip [lc_get $vals ${k}p "$c leakage $sn"]
            set ib [lc_get $vals ${k}b "$c leakage $sn"]
            set p [expr {-($ip + $ib) * $vdd * 1e9}]
            dict set lk $sn $p
            set mean [expr {$mean + $p}]; incr ns
            set s [dict create]; foreach kv $sn { lassign [split $kv =] q v; dict set s $q $v }
            foreach o $outs {
                set v [lc_get $vals ${k}o_$o "$c $o at $sn"]
                set lvl [expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "X([lc_g $v] V)")}]
                set lf [dict get $cp func $o $sn]
                set df [lc_declared_value [dict get $decl $c outputs $o] $s]
                lc_row function $c "$o at $sn (Liberty)" $lf $lvl
                lc_row function $c "$o at $sn (declared)" $df $lvl
            }
        }
        # -- leakage per when state, and the cell's (the mean)
        foreach g [lr::kids $cnode leakage_power] {
            set w [lr::attr $g when]
            set v [lr::attr $g value]
            set hit ""
            dict for {sn p} $lk {
                set s [dict create]; foreach kv $sn { lassign [split $kv =] q x; dict set s $q $x }
                if {$w eq "" || [lr::truth $w $s]} { lappend hit $p }
            }
            if {![llength $hit]} { lc_die "$c: leakage_power when '$w' matches no input state" }
            lc_row leakage_power $c "when [expr {$w eq {} ? {(none)} : $w}]" $v [lc_g [expr {[tcl::mathop::+ {*}$hit] / [llength $hit]}]]
        }
        if {$ns} { lc_row cell_leakage_power $c "mean of $ns states" [lr::attr $cnode cell_leakage_power] [lc_g [expr {$mean / $ns}]] }
        # the reports' leakage per state (reports/leakage.csv, A) against
        # this second simulation, where the report has the corner
        if {[dict exists $repleak $c]} {
            dict for {sn p} $lk {
                set key [string map {" " " "} $sn]
                if {![dict exists $repleak $c $key]} { lc_die "$c: no state $sn in the leakage report" }
                lc_row report_leakage $c "state $sn (reports/leakage.csv, A)" [dict get $repleak $c $key] [lc_g [expr {$p / $vdd * 1e-9}]]
            }
        }
        # -- timing_sense by the DC sweep, per arc
        set sense [dict create]; set sstates [dict create]
        foreach sw [dict get $cp sweeps] {
            lassign $sw j o p sn
            set a [lc_get $vals ${j}a "$c $p->$o sweep at 0"]; set b [lc_get $vals ${j}b "$c $p->$o sweep at VDD"]
            if {abs($b - $a) < 0.6 * $vdd} { lc_die "$c: $p->$o at $sn: the DC sweep moves the output only [lc_g [expr {$b - $a}]] V" }
            dict lappend sense $o,$p [expr {$b > $a ? "positive_unate" : "negative_unate"}]
            dict lappend sstates $o,$p $sn
        }
        foreach o $outs {
            foreach g [lr::kids [dict get $pins $o] timing] {
                set p [lr::attr $g related_pin]
                if {![dict exists $sense $o,$p]} { lc_die "$c: Liberty arc $p->$o is sensitised in no input state" }
                set l [dict get $sense $o,$p]
                if {[lr::has $g when]} {
                    # a `when` group: the sense in its own states
                    set l [lmap x $l sn [dict get $sstates $o,$p] {
                        set st [dict create]; foreach kv $sn { lassign [split $kv =] q v; dict set st $q $v }
                        if {[catch {lr::truth [lr::attr $g when] $st} t] || !$t} continue
                        set x
                    }]
                    if {![llength $l]} { lc_die "$c: $p->$o when [lr::attr $g when] holds in no sensitising state" }
                }
                set l [lsort -unique $l]
                set ds [expr {[llength $l] > 1 ? "non_unate" : $l}]
                lc_row timing_sense $c "$p->$o[expr {[lr::has $g when] ? " when [lr::attr $g when]" : ""}]" [lr::attr $g timing_sense] $ds
            }
        }
        # -- max_transition of every pin: the largest slew of the index
        set arcs [dict get $cp arcs]
        if {[dict size $arcs]} {
            lassign [dict get $cp index] i1 i2
            dict for {p pn} $pins {
                if {[lr::attr $pn direction] ni {input output} || ![lr::has $pn max_transition]} continue
                lc_row max_transition $c $p [lr::attr $pn max_transition] [lindex $i1 end]
            }
        }
        # -- transients
        set capm [dict create]
        dict for {pt tp} [expr {[dict exists $cp tran] ? [dict get $cp tran] : {}}] {
            set load [dict get $tp load]; set a [dict get $tp a]; set b [dict get $tp b]
            set worst [dict create]; set bystate [dict create]
            foreach ins_ [dict get $tp insts] {
                lassign $ins_ k o p sn sense role
                set qr [lc_get $vals ${k}qr "$c $p charge"]; set qf [lc_get $vals ${k}qf "$c $p charge"]
                if {[string match small.* $pt] || [string match cap_* $pt]} {
                    dict lappend capm $p,rise [expr {-$qr / $vdd * 1e12}]
                    dict lappend capm $p,fall [expr {$qf / $vdd * 1e12}]
                }
                if {$role eq "cap"} continue
                set er [expr {-[lc_get $vals ${k}er "$c $p->$o energy"] * $vdd * 1e12 - 0.5 * $load * $vdd * $vdd}]
                set ef [expr {-[lc_get $vals ${k}ef "$c $p->$o energy"] * $vdd * 1e12 - 0.5 * $load * $vdd * $vdd}]
                foreach w {1 2} e [list $er $ef] {
                    set up [expr {($sense eq "pos") == ($w == 1)}]
                    set oe [expr {$up ? "rise" : "fall"}]
                    set dl [expr {[lc_get $vals ${k}d$w "$c $p->$o $oe delay at $sn"] * 1e9}]
                    set tr [expr {[lc_get $vals ${k}s$w "$c $p->$o $oe transition at $sn"] * 1e9}]
                    set vend [lc_get $vals ${k}v$w "$c $p->$o $oe end at $sn"]
                    if {abs($vend - ($up ? $vdd : 0)) > 0.1 * $vdd} { lc_die "$c $p->$o $oe at $sn ($pt): the output ends at [lc_g $vend] V, not settled" }
                    foreach {ent v} [list cell_$oe $dl ${oe}_transition $tr ${oe}_power $e] {
                        if {![dict exists $worst $o,$ent] || $v > [lindex [dict get $worst $o,$ent] 0]} {
                            dict set worst $o,$ent [list $v $sn]
                        }
                        dict set bystate $o,$ent,$sn $v
                        lappend srows [list $corner $c $o $p [lindex [split $pt .] 0] $ent $sn [lc_g $v]]
                    }
                }
            }
            if {[string match cap_* $pt]} continue
            if {![llength [dict get $tp insts]]} { lc_die "$c: no sensitising state at $pt" }
            set jo [lindex [dict get $tp insts] 0 1]
            if {[string match maxcap_* $pt]} {
                set o [string range $pt 7 end]
                set T [expr {max([lindex [dict get $worst $o,rise_transition] 0], [lindex [dict get $worst $o,fall_transition] 0])}]
                set mt [lr::attr [dict get $pins $o] max_transition]
                set binding [expr {$load < 0.999 * [lindex [dict get $cp index] 1 end]}]
                set sub "[dict get $arcs $o]->$o worst transition at ([lindex [dict get $cp index] 0 end] ns, max_capacitance $load pF)[expr {$binding ? {} : { (the largest load: at most)}}]"
                lassign [dict get $::lc_limits max_capacitance] lo hi
                set r [expr {$T / $mt}]
                set ok [expr {$r <= $hi && (!$binding || $r >= $lo)}]
                lappend rows [list $corner $c max_capacitance $sub $mt [lc_g $T] [format %.4f $r] [expr {$binding ? $lo : 0}] $hi [expr {$ok ? "ok" : "miss"}]]
                continue
            }
            dict for {o p} $arcs {
                if {$o ne $jo} continue
                foreach g [lr::kids [dict get $pins $o] timing] {
                    if {[lr::attr $g related_pin] ne $p} continue
                    set w [lr::attr $g when]
                    foreach ent {cell_rise cell_fall rise_transition fall_transition} {
                        set t [lr::sub_table $g $ent]
                        if {$t eq ""} { lc_die "$c $p->$o: no $ent table" }
                        set lv [lc_table_at $t [dict get $cp index] $a $b "$c $p->$o $ent[expr {$w eq {} ? {} : " when $w"}]"]
                        lassign [lc_pick $worst bystate $o $ent $w] bv bs
                        lc_row $ent $c "$p->$o [lindex [split $pt .] 0] ([dict get $tp slew] ns, $load pF) [expr {$w eq {} ? "worst of the states: $bs" : "when $w"}]" $lv [lc_g $bv]
                    }
                }
                foreach g [lr::kids [dict get $pins $o] internal_power] {
                    if {[lr::attr $g related_pin] ne $p} continue
                    set w [lr::attr $g when]
                    foreach ent {rise_power fall_power} {
                        set t [lr::sub_table $g $ent]
                        if {$t eq ""} { lc_die "$c $p->$o: no $ent table" }
                        set lv [lc_table_at $t [dict get $cp index] $a $b "$c $p->$o $ent[expr {$w eq {} ? {} : " when $w"}]"]
                        lassign [lc_pick $worst bystate $o $ent $w] bv bs
                        lc_row $ent $c "$p->$o [lindex [split $pt .] 0] ([dict get $tp slew] ns, $load pF) [expr {$w eq {} ? "worst of the states: $bs" : "when $w"}]" $lv [lc_g $bv]
                    }
                }
            }
        }
        # -- pin capacitance: the worst charge over the states measured
        foreach p $ins {
            if {![dict exists $capm $p,rise]} continue
            set pn [dict get $pins $p]
            set cr [tcl::mathfunc::max {*}[dict get $capm $p,rise]]
            set cf [tcl::mathfunc::max {*}[dict get $capm $p,fall]]
            set nst [llength [dict get $capm $p,rise]]
            lc_row rise_capacitance $c "$p ($nst states)" [lr::attr $pn rise_capacitance] [lc_g $cr]
            lc_row fall_capacitance $c "$p ($nst states)" [lr::attr $pn fall_capacitance] [lc_g $cf]
            lc_row capacitance $c "$p ($nst states)" [lr::attr $pn capacitance] [lc_g [expr {($cr + $cf) / 2}]]
        }
    }
    if {![llength $rows]} { lc_die "$corner: no entry judged" }
    set f [open [dict get $opts out] w]
    puts $f [join {corner cell entry subject lib bench ratio lo hi verdict} \t]
    foreach r $rows { puts $f [join $r \t] }
    close $f
    # every state's value beside (out.states): the planted copies of the
    # test take one state's values from it
    set f [open [dict get $opts out].states w]
    puts $f [join {corner cell output pin point entry state value} \t]
    foreach r $srows { puts $f [join $r \t] }
    close $f
    set miss [llength [lsearch -all -index end $rows miss]]
    set sk [dict size $skipped]
    set skt [join [lmap {k v} $skipped {string cat [regsub ^ils_hd__ $k {}] " (" [string range $v 0 40] ")"}] ", "]
    puts "libcheck $corner: [dict size [dict get $plan cells]] cells, [llength $rows] entries checked, $miss misses, $sk skipped[expr {$sk ? ": $skt" : ""}]"
    return $miss
}
# the bench value a group is judged against: a when-less group the worst
# state, a `when` group its own state -> {value state}
proc lc_pick {worst bsv o ent w} {
    upvar $bsv bystate
    if {$w eq ""} { return [dict get $worst $o,$ent] }
    dict for {key v} $bystate {
        lassign [split $key ,] ko ke sn
        if {$ko ne $o || $ke ne $ent} continue
        set s [dict create]; foreach kv $sn { lassign [split $kv =] q x; dict set s $q $x }
        if {[catch {lr::truth $w $s} t]} continue
        if {$t} { return [list $v $sn] }
    }
    lc_die "when '$w' of $o $ent matches no measured state"
}

# ---------------------------------------------------------------- main
proc lc_main {argv} {
    set cmd [lindex $argv 0]
    set opts [dict create cells_file [file join [file dirname [file dirname $::lc_dir]] cells cells.tcl] cells {}]
    set rest [lrange $argv 1 end]
    while {[llength $rest]} {
        set a [lindex $rest 0]
        if {[string match --* $a]} {
            dict set opts [string map {- _} [string range $a 2 end]] [lindex $rest 1]
            set rest [lrange $rest 2 end]
        } else { dict lappend opts cells $a; set rest [lrange $rest 1 end] }
    }
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    if {[string match figures* $cmd]} {
        foreach k [expr {$cmd eq "figures-judge" ? {work out} : ($cmd eq "figures-sim" ? {work netdir model} : {work netdir out})}] {
            if {![dict exists $opts $k]} { lc_die "usage: bench.tcl figures-sim --model M --netdir D --adders-netdir D --work W | figures-judge --work W --out TSV | figures --netdir D --adders-netdir D --work W --out TSV, with --sim-report F --hysteresis-report F --csth-report F --adders-report F" }
        }
        switch $cmd {
            figures-sim { lf_sim $opts [dict get $opts model] }
            figures-judge { lf_judge $opts }
            figures { foreach m [lf_models [lf_reports $opts]] { lf_sim $opts $m }; lf_judge $opts }
            default { lc_die "unknown command '$cmd' (figures-sim, figures-judge, figures)" }
        }
        return
    }
    foreach k {corner lib work} { if {![dict exists $opts $k]} { lc_die "usage: bench.tcl sim|judge|run --corner C --lib F --work W ..." } }
    if {![file readable [dict get $opts lib]]} { lc_die "no Liberty [dict get $opts lib]" }
    switch $cmd {
        sim { lc_sim $opts }
        judge { lc_judge $opts }
        run { lc_sim $opts; lc_judge $opts }
        default { lc_die "unknown command '$cmd' (sim, judge, run, figures-sim, figures-judge, figures)" }
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lc_main $argv} msg]} { puts "FAIL libcheck: [lindex [split $msg \n] 0]"; exit 1 }
}
