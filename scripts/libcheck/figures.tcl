# The figures the reports state, simulated a second time by the bench
# (sourced by scripts/libcheck/bench.tcl, whose header states the method
# and the limits).  Written apart from the benches that wrote the reports
# (scripts/sim/vmin.tcl, scripts/sim/hysteresis.tcl, scripts/sim/csth.tcl,
# scripts/adders):
# its own reading of the reports' tables, its own decks (the bench's cut
# of the kit's models, the extracted netlists BUILD/rc/CELL.spice as they
# are, R kept, as the reports state their figures) and its own
# measurements (ngspice `meas`, `print` and `echo` of whole vectors,
# parsed here).
#
#   bench.tcl figures-sim   --model M --netdir D --adders-netdir D --work W REPORTS
#   bench.tcl figures-judge --work W --out TSV REPORTS
#   bench.tcl figures       --netdir D --adders-netdir D --work W --out TSV REPORTS (every model, then judge)
#   REPORTS: --sim-report F (its section "DC lowest supply")
#            --hysteresis-report F (its table of VT+ and VT-)
#            --csth-report F (the current-summing gate's operating points)
#            --adders-report F (the longest carry's delays, the lowest
#            supply with right static levels, of our two adders)
#
# figures-sim reads the reports for what to simulate (which cells, which
# corner and supply), never for a figure; figures-judge reads them again
# (the planted copies of the test too) and compares every figure with the
# measurement of the same cell and point.

# the limits (ratio = report / bench), fixed
set ::lf_limits {
    report_lowest_supply {1 1}
    report_vt_plus {0.95 1.05} report_vt_minus {0.95 1.05}
    report_hysteresis {0.95 1.05} report_hysteresis_vdd {0.95 1.05}
    report_least_hysteresis {0.95 1.05}
    report_static_current {0.80 1.25} report_static_mean {0.80 1.25}
    report_adder_delay {0.90 1.11} report_adder_static_supply {1 1}
}
# our adders by the name the report gives them (the netlists
# ADDERS_NET/adder_NAME.spice); the kit's adders are the report's
# references, not simulated here
set ::lf_adders {{ripple-carry (ours)} rca {carry-lookahead (ours)} cla}
# the longest carry's transient: the changing inputs ramp in 50 ps from
# 0.1 ns, the run ends 12 ns later, the time step at most 20 ps
set ::lf_add_t0 0.1e-9; set ::lf_add_ramp 50e-12; set ::lf_add_window 12e-9; set ::lf_add_step 20e-12
# the lowest supply's grid (mV): the bench's own, the report must state it
set ::lf_vmin_top 1800
set ::lf_vmin_step 25
# the hysteresis sweep's step (V): half the report's 2 mV
set ::lf_hyst_step 0.001
set ::lf_power {VPWR VGND VPB VNB}

# ---------------------------------------------------------------- reports
proc lf_lines {f what} {
    if {![file readable $f]} { lc_die "no $what $f" }
    set h [open $f]; set t [read $h]; close $h
    return [split $t \n]
}
# the cells of a markdown table row: "| a | b |" -> {a b}
proc lf_cells {line} {
    set t [string trim $line]
    if {![string match |*| $t]} { return "" }
    return [lmap c [split [string range $t 1 end-1] |] {string trim $c}]
}
proc lf_is_rule {line} { regexp {^\|[-| :]+\|$} [string trim $line] }
# the table whose header line is the first at or after FROM whose cells
# start with HEAD: {header {{lineno cells} ...}}, rows to the first line
# that is not a table line
proc lf_table {lines from head f} {
    set n [llength $lines]
    for {set i $from} {$i < $n} {incr i} {
        set c [lf_cells [lindex $lines $i]]
        if {[lrange $c 0 [expr {[llength $head] - 1}]] eq $head} break
    }
    if {$i >= $n} { lc_die "$f: no table headed | [join $head { | }] |" }
    set hdr [lf_cells [lindex $lines $i]]
    set rows {}
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        set l [lindex $lines $j]
        if {![string match |* [string trim $l]]} break
        if {[lf_is_rule $l]} continue
        set c [lf_cells $l]
        if {[llength $c] != [llength $hdr]} { lc_die "$f: line [expr {$j + 1}]: [llength $c] columns, its table has [llength $hdr]" }
        lappend rows [list [expr {$j + 1}] $c]
    }
    if {![llength $rows]} { lc_die "$f: the table headed | [join $head { | }] | has no row" }
    return [list $hdr $rows]
}
proc lf_num {f ln what v} {
    if {![string is double -strict $v]} { lc_die "$f: line $ln: $what '$v' is not a number" }
    return $v
}
proc lf_col {hdr name f} {
    set i [lsearch -exact $hdr $name]
    if {$i < 0} { lc_die "$f: no column '$name'" }
    return $i
}

# reports/sim.md, section "DC lowest supply": {model M temp T rows {CELL {mv LINE} ...}}
proc lf_read_vmin {f} {
    set lines [lf_lines $f "lowest-supply report"]
    set a [lsearch -exact $lines "## DC lowest supply"]
    if {$a < 0} { lc_die "$f: no section \"DC lowest supply\"" }
    set b [lsearch -start [expr {$a + 1}] -glob $lines "## *"]
    if {$b < 0} { set b [llength $lines] }
    set text [join [lrange $lines $a $b-1] " "]
    if {![regexp {\m(tt|ss|ff), (-?[0-9]+) C\M} $text -> model temp]} { lc_die "$f: section \"DC lowest supply\" states no corner (like \"tt, 25 C\")" }
    if {![regexp {from ([0-9.]+) V down in ([0-9]+) mV steps} $text -> top step]} { lc_die "$f: section \"DC lowest supply\" states no grid (\"from V down in N mV steps\")" }
    if {round($top * 1000) != $::lf_vmin_top || $step != $::lf_vmin_step} {
        lc_die "$f: the lowest supply's grid is $top V down in $step mV steps, the bench's [expr {$::lf_vmin_top / 1000.0}] V down in $::lf_vmin_step mV"
    }
    lassign [lf_table [lrange $lines 0 $b-1] $a {cell {ours mV}} $f] hdr rows
    set out [dict create]
    foreach r $rows {
        lassign $r ln c
        set cell [lindex $c 0]; set mv [lindex $c 1]
        if {![regexp {^ils_hd__[a-z0-9_]+$} $cell]} { lc_die "$f: line $ln: '$cell' is not a cell name" }
        if {![string is integer -strict $mv]} { lc_die "$f: line $ln: the lowest supply '$mv' of $cell is not a number of mV" }
        if {[dict exists $out $cell]} { lc_die "$f: line $ln: $cell a second time" }
        dict set out $cell [list $mv $ln]
    }
    return [dict create model $model temp [scan $temp %d] rows $out]
}

# reports/hysteresis.md, its table of thresholds: {KEY {cell C model M temp T vdd V vtp X vtm Y hyst H frac F line L} ...}
# (our cells; the kit rows must parse too)
proc lf_read_hyst {f} {
    set lines [lf_lines $f "hysteresis report"]
    lassign [lf_table $lines 0 {corner VDD cell} $f] hdr rows
    set cols [list [lf_col $hdr {VT+ (V)} $f] [lf_col $hdr {VT- (V)} $f] [lf_col $hdr {VT+ - VT- (V)} $f] [lf_col $hdr {/ VDD} $f]]
    set out [dict create]
    foreach r $rows {
        lassign $r ln c
        lassign $c corner vdd cell
        if {![regexp {^(tt|ss|ff) (-?[0-9]+) C$} $corner -> model temp]} { lc_die "$f: line $ln: corner '$corner' is not like \"tt 25 C\"" }
        lf_num $f $ln VDD $vdd
        if {![regexp {^(\S+) \(([a-z-]+)\)$} $cell -> name who]} { lc_die "$f: line $ln: cell '$cell' is not like \"NAME (ours)\"" }
        set v [lmap i $cols w {VT+ VT- {VT+ - VT-} {/ VDD}} { lf_num $f $ln $w [lindex $c $i] }]
        if {$who ne "ours"} continue
        if {![regexp {^ils_hd__[a-z0-9_]+$} $name]} { lc_die "$f: line $ln: '$name' is not a cell name" }
        set key "$name $model [scan $temp %d] $vdd"
        if {[dict exists $out $key]} { lc_die "$f: line $ln: $name at $corner $vdd V a second time" }
        lassign $v vtp vtm hy fr
        dict set out $key [dict create cell $name model $model temp [scan $temp %d] vdd $vdd vtp $vtp vtm $vtm hyst $hy frac $fr line $ln]
    }
    if {![dict size $out]} { lc_die "$f: no row of our cells" }
    return $out
}

# reports/csth_CELL.md: {cell C points {NAME {model M temp T vdd V vgg G states {STATE {nA LINE}} mean {nA LINE}} ...}}
proc lf_read_csth {f} {
    set lines [lf_lines $f "current-summing report"]
    set t [lsearch -glob $lines "# *"]
    if {$t < 0 || ![regexp {^# (ils_hd__[a-z0-9_]+): } [lindex $lines $t] -> cell]} { lc_die "$f: its title names no cell (\"# ils_hd__CELL: ...\")" }
    set points [dict create]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $lines $i]
        if {![string match "## *" $l]} continue
        # a section of an operating point: "## NAME: tt 25 C, VDD 0.625 V, VGG 0.4827 V ..."
        if {![regexp {^## ([A-Za-z0-9_]+): } $l -> pt]} continue
        if {![regexp {^## [A-Za-z0-9_]+: (tt|ss|ff) (-?[0-9]+) C, VDD ([0-9.]+) V, VGG ([0-9.]+) V\M} $l -> model temp vdd vgg]} {
            lc_die "$f: line [expr {$i + 1}]: operating point '$pt' states no corner, VDD and VGG (\"tt 25 C, VDD 0.625 V, VGG 0.48 V\")"
        }
        set b [lsearch -start [expr {$i + 1}] -glob $lines "## *"]
        if {$b < 0} { set b $n }
        lassign [lf_table [lrange $lines 0 $b-1] $i {state} $f] hdr rows
        set si [lf_col $hdr {static nA} $f]
        set states [dict create]; set mean ""
        foreach r $rows {
            lassign $r ln c
            set st [lindex $c 0]; set v [lf_num $f $ln "static current of $st" [lindex $c $si]]
            if {$st eq "mean"} { set mean [list $v $ln]; continue }
            if {![regexp {^([A-Z][A-Z0-9]*=[01])( [A-Z][A-Z0-9]*=[01])*$} $st]} { lc_die "$f: line $ln: state '$st' is not like \"A=0 B=1\"" }
            dict set states $st [list $v $ln]
        }
        if {$mean eq ""} { lc_die "$f: operating point $pt has no row \"mean\"" }
        if {[dict exists $points $pt]} { lc_die "$f: operating point $pt a second time" }
        dict set points $pt [dict create model $model temp [scan $temp %d] vdd $vdd vgg $vgg states $states mean $mean]
    }
    if {![dict size $points]} { lc_die "$f: no operating point (\"## NAME: tt 25 C, VDD V, VGG V\")" }
    return [dict create cell $cell points $points]
}

# reports/adders.md: {corners {MODEL {temp T vdd V}} seq {{A B} ...} longest {FROM TO}
#   delays {KEY {adder N model M temp T vdd V s7 NS cout NS line L}} static {KEY {adder N model M temp T top V mv MV line L}}}
proc lf_time_ns {f ln what v} {
    if {![regexp {^([0-9.]+) (ps|ns|us|ms)$} $v -> x u] || ![string is double -strict $x]} { lc_die "$f: line $ln: $what '$v' is not a time (like \"3.16 ns\")" }
    return [expr {$x * [dict get {ps 1e-3 ns 1 us 1e3 ms 1e6} $u]}]
}
proc lf_read_adders {f} {
    set lines [lf_lines $f "adders report"]
    # the corners of the delay table: its section's title, "At tt 25 C 1.8 V and ss 100 C 1.6 V"
    set a [lsearch -regexp $lines {^## At }]
    if {$a < 0} { lc_die "$f: no section \"At CORNER T C V V ...\"" }
    set corners [dict create]
    foreach {- m t v} [regexp -all -inline {\m(tt|ss|ff) (-?[0-9]+) C ([0-9.]+) V\M} [lindex $lines $a]] {
        dict set corners $m [dict create temp [scan $t %d] vdd $v]
    }
    if {![dict size $corners]} { lc_die "$f: line [expr {$a + 1}]: no corner (\"tt 25 C 1.8 V\")" }
    # the vector sequence
    lassign [lf_table $lines 0 {state {A + B} role} $f] hdr rows
    set seq {}; set longest ""
    foreach r $rows {
        lassign $r ln c
        if {![regexp {^([01]{8}) \+ ([01]{8})\M} [lindex $c 1] -> x y]} { lc_die "$f: line $ln: '[lindex $c 1]' is not like \"11111111 + 00000001\"" }
        if {[lindex $c 2] eq "longest" && $longest eq "" && [llength $seq]} { set longest [list [lindex $seq end] [list $x $y]] }
        lappend seq [list $x $y]
    }
    if {$longest eq ""} { lc_die "$f: no state of role \"longest\" after another" }
    # the longest carry's delays
    lassign [lf_table $lines $a {corner adder correct} $f] hdr rows
    set i7 [lf_col $hdr {S7, longest carry} $f]; set ic [lf_col $hdr {COUT, longest carry} $f]
    set delays [dict create]
    foreach r $rows {
        lassign $r ln c
        if {![regexp {^(tt|ss|ff) ([0-9.]+) V$} [lindex $c 0] -> m v]} { lc_die "$f: line $ln: corner '[lindex $c 0]' is not like \"tt 1.8 V\"" }
        set s7 [lf_time_ns $f $ln "S7 delay" [lindex $c $i7]]; set co [lf_time_ns $f $ln "COUT delay" [lindex $c $ic]]
        if {![dict exists $::lf_adders [lindex $c 1]]} continue
        if {![dict exists $corners $m] || [dict get $corners $m vdd] != $v} { lc_die "$f: line $ln: $m $v V is not a corner of its section's title" }
        set n [dict get $::lf_adders [lindex $c 1]]
        dict set delays "$n $m $v" [dict create adder $n model $m temp [dict get $corners $m temp] vdd $v s7 $s7 cout $co line $ln]
    }
    if {![dict size $delays]} { lc_die "$f: no delay of our adders" }
    # the lowest supply with right static levels
    lassign [lf_table $lines 0 [list corner [lindex $::lf_adders 0]] $f] hdr rows
    set static [dict create]
    foreach r $rows {
        lassign $r ln c
        set m [lindex $c 0]
        if {![dict exists $corners $m]} { lc_die "$f: line $ln: corner '$m' is not one of its delay table's" }
        foreach {label n} $::lf_adders {
            set v [lindex $c [lf_col $hdr $label $f]]
            if {![regexp {^([0-9.]+) V\M} $v -> x] || ![string is double -strict $x]} { lc_die "$f: line $ln: the lowest supply '$v' of $n is not like \"0.150 V\"" }
            dict set static "$n $m" [dict create adder $n model $m temp [dict get $corners $m temp] top [dict get $corners $m vdd] mv [expr {round($x * 1000)}] line $ln]
        }
    }
    return [dict create corners $corners seq [lsort -unique $seq] longest $longest delays $delays static $static]
}

proc lf_reports {opts} {
    foreach k {sim_report hysteresis_report csth_report adders_report} {
        if {![dict exists $opts $k]} { lc_die "usage: figures needs --sim-report, --hysteresis-report, --csth-report and --adders-report" }
    }
    return [dict create vmin [lf_read_vmin [dict get $opts sim_report]] \
        hyst [lf_read_hyst [dict get $opts hysteresis_report]] \
        csth [lf_read_csth [dict get $opts csth_report]] \
        adders [lf_read_adders [dict get $opts adders_report]]]
}
# the models the reports' figures need
proc lf_models {rep} {
    set m [list [dict get $rep vmin model]]
    dict for {k h} [dict get $rep hyst] { lappend m [dict get $h model] }
    dict for {k p} [dict get $rep csth points] { lappend m [dict get $p model] }
    dict for {k p} [dict get $rep adders delays] { lappend m [dict get $p model] }
    dict for {k p} [dict get $rep adders static] { lappend m [dict get $p model] }
    return [lsort -unique $m]
}

# ---------------------------------------------------------------- sim
# a cell's pins from its netlist and the manifest: {ports ins outs bias}
proc lf_pins {cell rc decl} {
    if {![dict exists $decl $cell]} { lc_die "$cell is in a report but not in the manifest" }
    set ports [lc_subckt_ports $rc $cell]
    set outs [dict keys [dict get $decl $cell outputs]]
    set bias [dict get $decl $cell biaspins]
    set ins {}
    foreach p $ports {
        if {$p in $::lf_power || $p in $outs || $p in $bias} continue
        lappend ins $p
    }
    foreach p [concat $outs $bias $::lf_power] { if {$p ni $ports} { lc_die "$rc: $cell has no port $p" } }
    set vars {}
    dict for {o e} [dict get $decl $cell outputs] {
        foreach {- v} [regexp -all -inline {\$([A-Za-z_][A-Za-z0-9_]*)} $e] { if {$v ni $vars} { lappend vars $v } }
    }
    if {[lsort $vars] ne [lsort $ins]} { lc_die "$cell: the netlist's inputs {$ins} are not the declared function's {$vars}" }
    return [dict create ports $ports ins $ins outs $outs bias $bias]
}
proc lf_head {models rc temp} {
    return "* libcheck figures\n.include $models\n.include $rc\n.temp $temp\n.option klu gmin=1e-15 abstol=1e-15 chgtol=1e-16\n"
}
proc lf_write {file text} { set f [open $file w]; puts -nonewline $f $text; close $f }

proc lf_sim {opts model} {
    set rep [lf_reports $opts]
    set work [file normalize [file join [dict get $opts work] figures_$model]]
    file delete -force $work; file mkdir $work
    set decl [lc_manifest [dict get $opts cells_file] -]
    set netdir [dict get $opts netdir]
    set items [dict create]
    # the cells of this session
    set cells {}
    if {[dict get $rep vmin model] eq $model} { lappend cells {*}[dict keys [dict get $rep vmin rows]] }
    dict for {k h} [dict get $rep hyst] { if {[dict get $h model] eq $model} { lappend cells [dict get $h cell] } }
    dict for {pt p} [dict get $rep csth points] { if {[dict get $p model] eq $model} { lappend cells [dict get $rep csth cell] } }
    set cells [lsort -unique $cells]
    set rcs [dict create]
    foreach c $cells { dict set rcs $c [file normalize [file join $netdir $c.spice]] }
    # the adders of this session, their netlists and the kit's inv_1 (the
    # load on every output, as the report states)
    set adders {}
    foreach part {delays static} {
        dict for {k p} [dict get $rep adders $part] { if {[dict get $p model] eq $model} { lappend adders [dict get $p adder] } }
    }
    set adders [lsort -unique $adders]
    if {![llength $cells] && ![llength $adders]} { lc_die "no figure of the reports is at model $model" }
    set nets [dict values $rcs]
    set anets [dict create]
    if {[llength $adders]} {
        if {![dict exists $opts adders_netdir]} { lc_die "usage: the adders' figures need --adders-netdir D" }
        foreach n $adders { dict set anets $n [file normalize [file join [dict get $opts adders_netdir] adder_$n.spice]]; lappend nets [dict get $anets $n] }
        set kinv $work/kit_inv_1.spice
        lf_kit_inv $kinv
        lappend nets $kinv
    }
    set models [file join $work models.spice]
    lc_models [dict create model $model] $models [lc_sizes $nets]
    set ctl "* libcheck figures, model $model\n.control\nset noaskquit\nset num_threads=1\n"
    set id 0
    # ---- the lowest supply: per cell one circuit, VPWR, VPB and every
    # input at 1 on the node sup (an input is a VCVS of sup, gain 1 or 0,
    # set per state with alter), sup swept from the top down the grid
    if {[dict get $rep vmin model] eq $model} {
        set temp [dict get $rep vmin temp]
        set top [expr {$::lf_vmin_top / 1000.0}]; set step [expr {$::lf_vmin_step / 1000.0}]
        foreach c [dict keys [dict get $rep vmin rows]] {
            set rc [dict get $rcs $c]
            set pn [lf_pins $c $rc $decl]
            set d [lf_head $models $rc $temp]
            append d "VSUP sup 0 $top\n"
            set nodes [dict create VGND 0 VNB 0 VPB sup VPWR sup]
            foreach p [dict get $pn ins] { dict set nodes $p in_$p; append d "EIN$p in_$p 0 sup 0 0\n" }
            foreach o [dict get $pn outs] { dict set nodes $o out_$o }
            if {[llength [dict get $pn bias]]} { lc_die "$c has a bias pin: no lowest supply with logic levels alone" }
            append d "[lc_inst V $c [dict get $pn ports] $nodes]\n.end\n"
            set cf $work/vmin_$c.cir
            lf_write $cf $d
            set k z${model}v[incr id]
            append ctl "source $cf\n"
            set sts {}; set j 0
            foreach s [lc_states [dict get $pn ins]] {
                # every state from the circuit as parsed (reset): a node
                # between two off devices otherwise starts from the last
                # state's solution, and the output at the lowest steps
                # moves with it (fa_1 at 150 mV: SUM 0.1390 V or 0.1336 V)
                if {$j} { append ctl "reset\n" }
                dict for {p v} $s { append ctl "alter @ein$p\[gain\] = $v\n" }
                append ctl "dc VSUP $top $step -$step\n"
                if {!$j} { append ctl "echo ${k}sup \$&v(sup)\n" }
                set want [dict create]
                foreach o [dict get $pn outs] {
                    append ctl "echo ${k}s${j}o$o \$&v(out_$o)\n"
                    dict set want $o [lc_declared_value [dict get $decl $c outputs $o] $s]
                }
                append ctl "destroy all\n"
                lappend sts [list ${k}s$j [lc_sname $s] $want]
                incr j
            }
            append ctl "echo ZEND vmin $c\nremcirc\n"
            dict set items "vmin $c" [dict create key $k states $sts outs [dict get $pn outs]]
        }
    }
    # ---- hysteresis: per cell and corner one circuit, the input swept
    # up from 0 to VDD, then down from VDD to 0 (each point of a DC sweep
    # starts from the one before: the stage keeps its state); VT+ and VT-
    # where the output crosses VDD/2 (meas, interpolated)
    dict for {hk h} [dict get $rep hyst] {
        if {[dict get $h model] ne $model} continue
        set c [dict get $h cell]; set vdd [dict get $h vdd]
        set rc [dict get $rcs $c]
        set pn [lf_pins $c $rc $decl]
        if {[llength [dict get $pn ins]] != 1 || [llength [dict get $pn outs]] != 1} { lc_die "$c: a hysteresis sweep needs one input and one output" }
        set p [lindex [dict get $pn ins] 0]; set o [lindex [dict get $pn outs] 0]
        set d [lf_head $models $rc [dict get $h temp]]
        append d "VSUP sup 0 $vdd\nVIN in 0 0\n"
        set nodes [dict create VGND 0 VNB 0 VPB sup VPWR sup $p in $o out]
        append d "[lc_inst H $c [dict get $pn ports] $nodes]\n.end\n"
        set k z${model}h[incr id]
        set cf $work/hyst_${c}_[dict get $h temp]_$vdd.cir
        lf_write $cf $d
        set half [lc_t [expr {$vdd / 2.0}]]
        append ctl "source $cf\n"
        append ctl "dc VIN 0 $vdd $::lf_hyst_step\nmeas dc ${k}u when v(out)=$half cross=1\ndestroy all\n"
        append ctl "reset\ndc VIN $vdd 0 -$::lf_hyst_step\nmeas dc ${k}d when v(out)=$half cross=1\ndestroy all\n"
        append ctl "echo ZEND hyst $hk\nremcirc\n"
        dict set items "hyst $hk" [dict create key $k]
    }
    # ---- the current-summing gate: per operating point one circuit, VGG
    # at the report's value, an operating point per input state; the
    # static current is what VPWR and VPB deliver
    set c [dict get $rep csth cell]
    dict for {pt pp} [dict get $rep csth points] {
        if {[dict get $pp model] ne $model} continue
        set rc [dict get $rcs $c]
        set pn [lf_pins $c $rc $decl]
        if {[llength [dict get $pn bias]] != 1} { lc_die "$c: not one bias pin ([dict get $pn bias])" }
        set vdd [dict get $pp vdd]
        set d [lf_head $models $rc [dict get $pp temp]]
        append d "VLP lp 0 $vdd\nVLB lb 0 $vdd\nVGG vg 0 [dict get $pp vgg]\n"
        set nodes [dict create VGND 0 VNB 0 VPB lb VPWR lp [lindex [dict get $pn bias] 0] vg]
        foreach p [dict get $pn ins] { dict set nodes $p in_$p; append d "VS$p in_$p 0 0\n" }
        foreach o [dict get $pn outs] { dict set nodes $o out_$o }
        append d "[lc_inst C $c [dict get $pn ports] $nodes]\n.end\n"
        set k z${model}c[incr id]
        set cf $work/csth_${c}_$pt.cir
        lf_write $cf $d
        append ctl "source $cf\n"
        set sts {}; set j 0
        foreach s [lc_states [dict get $pn ins]] {
            if {$j} { append ctl "reset\n" }
            dict for {p v} $s { append ctl "alter @vs$p\[dc\] = [expr {$v ? $vdd : 0}]\n" }
            append ctl "op\nlet ${k}s$j = -(i(vlp) + i(vlb))\nprint ${k}s$j\ndestroy all\n"
            lappend sts [list ${k}s$j [lc_sname $s]]
            incr j
        }
        append ctl "echo ZEND csth $pt\nremcirc\n"
        dict set items "csth $c $pt" [dict create key $k states $sts]
    }
    # ---- the adders: the longest carry (a transient from the state
    # before it, its delays to S7 and COUT), and per state of the sequence
    # a DC sweep of the supply (every input at 1 a VCVS of it) from the
    # corner's VDD down in 25 mV steps; every output loaded by a kit inv_1
    set ar [dict get $rep adders]
    dict for {dk dp} [dict get $ar delays] {
        if {[dict get $dp model] ne $model} continue
        set n [dict get $dp adder]; set vdd [dict get $dp vdd]
        set net [dict get $anets $n]
        set ports [lc_subckt_ports $net adder_$n]
        lassign [dict get $ar longest] from to
        set t0 $::lf_add_t0; set t1 [expr {$t0 + $::lf_add_ramp}]; set tend [expr {$t0 + $::lf_add_window}]
        set d [lf_head $models $net [dict get $dp temp]]
        append d ".include $kinv\nVSUP sup 0 $vdd\nVL lsup 0 $vdd\n"
        set trig ""
        foreach w {a b} x [list [lindex $from 0] [lindex $from 1]] y [list [lindex $to 0] [lindex $to 1]] {
            for {set i 0} {$i < 8} {incr i} {
                set v0 [expr {[string index $x [expr {7 - $i}]] ? $vdd : 0}]; set v1 [expr {[string index $y [expr {7 - $i}]] ? $vdd : 0}]
                if {$v0 == $v1} { append d "V$w$i $w$i 0 $v0\n"; continue }
                append d "V$w$i $w$i 0 PWL(0 $v0 [lc_t $t0] $v0 [lc_t $t1] $v1)\n"
                if {$trig eq ""} { set trig $w$i }
            }
        }
        if {$trig eq ""} { lc_die "the adders report's longest carry changes no input" }
        append d [lf_adder_inst $n $ports sup] "\n" [lf_adder_loads lsup] ".end\n"
        set k z${model}a[incr id]
        set cf $work/adder_${n}_$vdd.cir
        lf_write $cf $d
        set half [lc_t [expr {$vdd / 2.0}]]
        append ctl "source $cf\ntran [lc_t $::lf_add_step] [lc_t $tend] 0 [lc_t $::lf_add_step]\n"
        foreach o {s7 cout} {
            append ctl "meas tran ${k}d$o trig v($trig) val=$half cross=1 targ v($o) val=$half cross=last\n"
            append ctl "meas tran ${k}e$o find v($o) at=[lc_t [expr {$tend - $::lf_add_step}]]\n"
        }
        append ctl "destroy all\necho ZEND adder $dk\nremcirc\n"
        set sum [expr {"0b[lindex $to 0]" + "0b[lindex $to 1]"}]
        dict set items "adly $dk" [dict create key $k want [dict create s7 [expr {($sum >> 7) & 1}] cout [expr {($sum >> 8) & 1}]]]
    }
    dict for {sk sp} [dict get $ar static] {
        if {[dict get $sp model] ne $model} continue
        set n [dict get $sp adder]; set top [dict get $sp top]
        set net [dict get $anets $n]
        set ports [lc_subckt_ports $net adder_$n]
        set d [lf_head $models $net [dict get $sp temp]]
        append d ".include $kinv\nVSUP sup 0 $top\n"
        foreach w {a b} { for {set i 0} {$i < 8} {incr i} { append d "E$w$i $w$i 0 sup 0 0\n" } }
        append d [lf_adder_inst $n $ports sup] "\n" [lf_adder_loads sup] ".end\n"
        set k z${model}w[incr id]
        set cf $work/adder_static_${n}.cir
        lf_write $cf $d
        append ctl "source $cf\n"
        set sts {}; set j 0
        foreach st [dict get $ar seq] {
            lassign $st x y
            if {$j} { append ctl "reset\n" }
            foreach w {a b} z [list $x $y] {
                for {set i 0} {$i < 8} {incr i} { append ctl "alter @e$w$i\[gain\] = [string index $z [expr {7 - $i}]]\n" }
            }
            append ctl "dc VSUP $top 0.025 -0.025\n"
            if {!$j} { append ctl "echo ${k}sup \$&v(sup)\n" }
            set sum [expr {"0b$x" + "0b$y"}]
            set want [dict create]
            foreach o $::lf_add_outs {
                append ctl "echo ${k}s${j}o$o \$&v($o)\n"
                dict set want $o [expr {$o eq "cout" ? ($sum >> 8) & 1 : ($sum >> [string range $o 1 end]) & 1}]
            }
            append ctl "destroy all\n"
            lappend sts [list ${k}s$j "$x + $y" $want]
            incr j
        }
        append ctl "echo ZEND adder static $sk\nremcirc\n"
        dict set items "astat $sk" [dict create key $k states $sts outs $::lf_add_outs top $top]
    }
    append ctl "echo ZDONE\nquit\n.endc\n.end\n"
    lf_write $work/session.cir $ctl
    set f [open $work/plan.tcl w]; puts $f [dict create model $model items $items]; close $f
    set f [open $work/.spiceinit w]; puts $f "set num_threads=1"; close $f
    set rc [catch {exec env -C $work OMP_NUM_THREADS=1 ngspice -b $work/session.cir > $work/ngspice.log 2> $work/ngspice.err} msg]
    if {$rc} { puts "ngspice ended with an error (figures, $model): [string range $msg 0 200]" }
    puts "libcheck figures $model: [dict size $items] circuits simulated"
}

# the adders' outputs; an instance of adder_N (its ports a0..a7 b0..b7
# s0..s7 cout vpwr vgnd by name) on supply node SUP; one kit inv_1 on
# every output, on supply node LSUP
set ::lf_add_outs {s0 s1 s2 s3 s4 s5 s6 s7 cout}
proc lf_adder_inst {n ports sup} {
    set l "XADD"
    foreach p $ports {
        switch -regexp -- $p {
            {^[ab][0-7]$} - {^s[0-7]$} - {^cout$} { append l " $p" }
            {^vpwr$} { append l " $sup" }
            {^vgnd$} { append l " 0" }
            default { lc_die "adder_$n: port $p is not one of a0..a7 b0..b7 s0..s7 cout vpwr vgnd" }
        }
    }
    foreach p [concat $::lf_add_outs vpwr vgnd] { if {$p ni $ports} { lc_die "adder_$n has no port $p" } }
    return "$l adder_$n"
}
proc lf_adder_loads {lsup} {
    set o ""
    foreach p $::lf_add_outs { append o "XL$p $p 0 0 $lsup $lsup load_$p sky130_fd_sc_hd__inv_1\n" }
    return $o
}
# the kit's inv_1 from the kit's SPICE netlist (libs.ref/sky130_fd_sc_hd),
# its sizes written in um as the extracted netlists have them (650000u is
# 0.65), pins in the kit's order A VGND VNB VPB VPWR Y
proc lf_kit_inv {out} {
    set f [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file readable $f]} { lc_die "no kit netlist $f" }
    set h [open $f]; set t [read $h]; close $h
    set a [string first "\n.subckt sky130_fd_sc_hd__inv_1 " $t]
    if {$a < 0} { lc_die "$f: no subcircuit sky130_fd_sc_hd__inv_1" }
    set b [string first "\n.ends" $t $a]
    set body [string range $t [expr {$a + 1}] [expr {$b + 5}]]
    if {![string match "*sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n*" $body]} { lc_die "$f: inv_1's pins are not A VGND VNB VPB VPWR Y" }
    set o "* the kit's inv_1 ([file tail $f]), sizes in um (scripts/libcheck)\n"
    foreach line [split $body \n] {
        set w {}
        foreach x [split [string trim $line] " "] {
            if {[regexp {^([wl])=([-+0-9.eE]+)u$} $x -> k v]} { set x "$k=[format %.6g [expr {$v * 1e-6}]]" }
            lappend w $x
        }
        append o [join $w " "] \n
    }
    lf_write $out $o
}

# ---------------------------------------------------------------- judge
# the whole vectors a session echoed: name -> list of numbers
proc lf_vectors {log} {
    set h [open $log]; set t [read $h]; close $h
    set out [dict create]
    foreach line [split $t \n] {
        if {[regexp {^(z[a-z]+[vw][0-9]+[a-z0-9A-Z]*) (.*)$} $line -> k rest]} { dict set out [string tolower $k] $rest }
    }
    return $out
}
proc lf_vector {vecs key what} {
    set key [string tolower $key]
    if {![dict exists $vecs $key]} { lc_die "vector $key ($what) missing from the ngspice log" }
    set v [dict get $vecs $key]
    foreach x $v {
        if {![string is double -strict $x] || [regexp -nocase {inf|nan} $x]} { lc_die "vector $key ($what): '$x' is not a number" }
    }
    return $v
}
proc lf_row {corner entry cell subject rep bench} {
    upvar rows rows
    lassign [dict get $::lf_limits $entry] lo hi
    if {![string is double -strict $bench]} {
        set r "-"; set verdict miss
    } else {
        if {$bench == 0} { set r [expr {$rep == 0 ? 1.0 : 1e9}] } else { set r [expr {double($rep) / $bench}] }
        set verdict [expr {$r >= $lo && $r <= $hi ? "ok" : "miss"}]
        set r [format %.4f $r]
    }
    lappend rows [list $corner $cell $entry $subject $rep $bench $r $lo $hi $verdict]
}

proc lf_judge {opts} {
    set rep [lf_reports $opts]
    set work [file normalize [dict get $opts work]]
    set items [dict create]; set vals [dict create]; set vecs [dict create]
    foreach m [lf_models $rep] {
        set d $work/figures_$m
        if {![file readable $d/plan.tcl]} { lc_die "no plan $d/plan.tcl (run figures-sim --model $m first)" }
        set h [open $d/plan.tcl]; set plan [read $h]; close $h
        set items [dict merge $items [dict get $plan items]]
        set vals [dict merge $vals [lc_values $d/ngspice.log]]
        set vecs [dict merge $vecs [lf_vectors $d/ngspice.log]]
    }
    set rows {}
    set top $::lf_vmin_top; set step $::lf_vmin_step
    # -- the lowest supply: the lowest step from which every step above
    # gives every state's output within 10 % of its rail
    set vm [dict get $rep vmin]
    set vcorner "[dict get $vm model] [dict get $vm temp] C"
    dict for {c r} [dict get $vm rows] {
        lassign $r mv ln
        if {![dict exists $items "vmin $c"]} { lc_die "$c: its lowest supply was not simulated (figures-sim with this report)" }
        set it [dict get $items "vmin $c"]
        set k [dict get $it key]
        set sup [lf_vector $vecs ${k}sup "$c supply sweep"]
        set n [expr {($top - $step) / $step + 1}]
        if {[llength $sup] != $n} { lc_die "$c: the supply sweep has [llength $sup] points, not $n" }
        set i 0
        foreach s $sup {
            if {abs($s * 1000 - ($top - $i * $step)) > 0.01} { lc_die "$c: supply point $i is $s V, not [expr {($top - $i * $step) / 1000.0}] V" }
            incr i
        }
        # pass per grid point (index i: top - i*step)
        set pass [lrepeat $n 1]; set why [lrepeat $n ""]
        foreach st [dict get $it states] {
            lassign $st sk sn want
            foreach o [dict get $it outs] {
                set v [lf_vector $vecs ${sk}o$o "$c $o at $sn"]
                if {[llength $v] != $n} { lc_die "$c: $o at $sn has [llength $v] points, not $n" }
                for {set i 0} {$i < $n} {incr i} {
                    set vdd [expr {($top - $i * $step) / 1000.0}]
                    set x [lindex $v $i]
                    set ok [expr {[dict get $want $o] ? $x >= 0.9 * $vdd : $x <= 0.1 * $vdd}]
                    if {!$ok && [lindex $pass $i]} { lset pass $i 0; lset why $i "$sn gives $o [format %.3f $x] V" }
                }
            }
        }
        if {![lindex $pass 0]} {
            lf_row $vcorner report_lowest_supply $c "mV, 25 mV steps (report line $ln): fails at the top, [lindex $why 0]" $mv none
            continue
        }
        set low 0
        while {$low + 1 < $n && [lindex $pass $low+1]} { incr low }
        set bmv [expr {$top - $low * $step}]
        set below [expr {$low + 1 < $n ? "; 25 mV lower: [lindex $why $low+1]" : ""}]
        lf_row $vcorner report_lowest_supply $c "mV, 25 mV steps (report line $ln)$below" $mv $bmv
    }
    # -- hysteresis: VT+, VT-, their difference and over VDD per corner;
    # the least over VDD over each cell's corners
    set least [dict create]
    dict for {hk h} [dict get $rep hyst] {
        if {![dict exists $items "hyst $hk"]} { lc_die "[dict get $h cell] at $hk: its hysteresis was not simulated (figures-sim with this report)" }
        set k [dict get $items "hyst $hk" key]
        set c [dict get $h cell]; set vdd [dict get $h vdd]
        set up [lc_get $vals ${k}u "$c VT+ at $hk"]
        set dn [lc_get $vals ${k}d "$c VT- at $hk"]
        set hy [expr {$up - $dn}]
        set corner "[dict get $h model] [dict get $h temp] C [dict get $h vdd] V"
        set ln [dict get $h line]
        lf_row $corner report_vt_plus $c "VT+ V (report line $ln)" [dict get $h vtp] [format %.4f $up]
        lf_row $corner report_vt_minus $c "VT- V (report line $ln)" [dict get $h vtm] [format %.4f $dn]
        lf_row $corner report_hysteresis $c "VT+ - VT- V (report line $ln)" [dict get $h hyst] [format %.4f $hy]
        lf_row $corner report_hysteresis_vdd $c "(VT+ - VT-) / VDD (report line $ln)" [dict get $h frac] [format %.4f [expr {$hy / $vdd}]]
        set fr [expr {$hy / $vdd}]
        if {![dict exists $least $c]} { dict set least $c [list "" "" "" ""] }
        lassign [dict get $least $c] rmin rc bmin bc
        if {$rmin eq "" || [dict get $h frac] < $rmin} { set rmin [dict get $h frac]; set rc $corner }
        if {$bmin eq "" || $fr < $bmin} { set bmin $fr; set bc $corner }
        dict set least $c [list $rmin $rc $bmin $bc]
    }
    dict for {c l} $least {
        lassign $l rmin rc bmin bc
        lf_row "every corner" report_least_hysteresis $c "least (VT+ - VT-) / VDD over the corners: report at $rc, bench at $bc" $rmin [format %.4f $bmin]
    }
    # -- the current-summing gate's static current per state and the mean
    set cs [dict get $rep csth]; set c [dict get $cs cell]
    dict for {pt pp} [dict get $cs points] {
        if {![dict exists $items "csth $c $pt"]} { lc_die "$c at $pt: its static current was not simulated (figures-sim with this report)" }
        set it [dict get $items "csth $c $pt"]
        set sum 0.0; set ns 0
        foreach st [dict get $it states] {
            lassign $st sk sn
            set i [expr {[lc_get $vals $sk "$c static current at $pt $sn"] * 1e9}]
            set sum [expr {$sum + $i}]; incr ns
            if {![dict exists $pp states $sn]} { lc_die "$c at $pt: the report has no state $sn" }
            lassign [dict get $pp states $sn] rv ln
            lf_row $pt report_static_current $c "$sn, nA (report line $ln)" $rv [lc_g $i]
        }
        if {$ns != [dict size [dict get $pp states]]} { lc_die "$c at $pt: the report has [dict size [dict get $pp states]] states, the bench $ns" }
        lassign [dict get $pp mean] rv ln
        lf_row $pt report_static_mean $c "mean of $ns states, nA (report line $ln)" $rv [lc_g [expr {$sum / $ns}]]
    }
    # -- the adders: the longest carry's delays to S7 and COUT, and the
    # lowest supply with right static levels (every state of the sequence)
    set ar [dict get $rep adders]
    dict for {dk dp} [dict get $ar delays] {
        if {![dict exists $items "adly $dk"]} { lc_die "adder $dk: its longest carry was not simulated (figures-sim with this report)" }
        set it [dict get $items "adly $dk"]; set k [dict get $it key]
        set n [dict get $dp adder]; set vdd [dict get $dp vdd]
        set corner "[dict get $dp model] [dict get $dp temp] C $vdd V"
        foreach o {s7 cout} name {S7 COUT} {
            set e [lc_get $vals ${k}e$o "adder_$n $name at the end of the window, $dk"]
            set want [dict get $it want $o]
            if {abs($e - ($want ? $vdd : 0)) > 0.1 * $vdd} { lc_die "adder_$n $name at $dk ends at [lc_g $e] V, not settled at its rail in [lc_g [expr {$::lf_add_window * 1e9}]] ns" }
            set dl [expr {[lc_get $vals ${k}d$o "adder_$n $name delay, $dk"] * 1e9}]
            lf_row $corner report_adder_delay adder_$n "$name, longest carry, ns (report line [dict get $dp line])" [dict get $dp $o] [format %.4g $dl]
        }
    }
    dict for {sk sp} [dict get $ar static] {
        if {![dict exists $items "astat $sk"]} { lc_die "adder $sk: its static levels were not simulated (figures-sim with this report)" }
        set it [dict get $items "astat $sk"]; set k [dict get $it key]
        set n [dict get $sp adder]
        set topmv [expr {round([dict get $it top] * 1000)}]
        set np [expr {($topmv - 25) / 25 + 1}]
        set sup [lf_vector $vecs ${k}sup "adder_$n supply sweep"]
        if {[llength $sup] != $np} { lc_die "adder_$n: the supply sweep has [llength $sup] points, not $np" }
        set i 0
        foreach x $sup {
            if {abs($x * 1000 - ($topmv - $i * 25)) > 0.01} { lc_die "adder_$n: supply point $i is $x V, not [expr {($topmv - $i * 25) / 1000.0}] V" }
            incr i
        }
        set pass [lrepeat $np 1]; set why [lrepeat $np ""]
        foreach st [dict get $it states] {
            lassign $st stk sn want
            foreach o [dict get $it outs] {
                set v [lf_vector $vecs ${stk}o$o "adder_$n $o at $sn"]
                if {[llength $v] != $np} { lc_die "adder_$n: $o at $sn has [llength $v] points, not $np" }
                for {set i 0} {$i < $np} {incr i} {
                    set vdd [expr {($topmv - $i * 25) / 1000.0}]
                    set x [lindex $v $i]
                    set ok [expr {[dict get $want $o] ? $x >= 0.9 * $vdd : $x <= 0.1 * $vdd}]
                    if {!$ok && [lindex $pass $i]} { lset pass $i 0; lset why $i "$sn: $o [format %.3f $x] V" }
                }
            }
        }
        set corner "[dict get $sp model] [dict get $sp temp] C"
        set subj "mV, static levels, 25 mV steps from [dict get $it top] V (report line [dict get $sp line])"
        if {![lindex $pass 0]} { lf_row $corner report_adder_static_supply adder_$n "$subj: fails at the top, [lindex $why 0]" [dict get $sp mv] none; continue }
        set low 0
        while {$low + 1 < $np && [lindex $pass $low+1]} { incr low }
        set below [expr {$low + 1 < $np ? "; 25 mV lower: [lindex $why $low+1]" : ""}]
        lf_row $corner report_adder_static_supply adder_$n "$subj$below" [dict get $sp mv] [expr {$topmv - $low * 25}]
    }
    set f [open [dict get $opts out] w]
    puts $f [join {corner cell entry subject lib bench ratio lo hi verdict} \t]
    foreach r $rows { puts $f [join $r \t] }
    close $f
    set summ {}
    foreach {e name} {report_lowest_supply "lowest supply" report_vt_plus "VT+" report_vt_minus "VT-" report_hysteresis "hysteresis" \
                      report_hysteresis_vdd "hysteresis/VDD" report_least_hysteresis "least hysteresis" report_static_current "static current" report_static_mean "mean static current" \
                      report_adder_delay "adders' longest carry" report_adder_static_supply "adders' static lowest supply"} {
        set r [lsearch -all -inline -index 2 $rows $e]
        lappend summ "$name [llength [lsearch -all -index end $r ok]]/[llength $r]"
    }
    set miss [llength [lsearch -all -index end $rows miss]]
    puts "libcheck figures: [llength $rows] figures of the reports checked, $miss misses (within the limits: [join $summ {, }])"
    return $miss
}
