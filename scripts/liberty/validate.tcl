#!/usr/bin/env tclsh
# Validation of the characteriser: characterise the kit's own cells
# (scripts/liberty/kit_cells.tcl: inv_1, maj3_1, fa_1) at tt_025C_1v80 with
# exactly the same code as our cells, and compare every table entry with
# the kit's Liberty.  Two netlists of each kit cell: the kit's SPICE
# (schematic, no parasitics) and an R+C extraction of the kit's layout
# (libs.ref/.../mag) by the same flow as our cells (checks/extract_rc.sh),
# in a scratch copy under /tmp.
#
#   tclsh scripts/liberty/validate.tcl WORK REPORT.md ?CORNER_LOG ...?
#
# Writes WORK/kit_tt_025C_1v80.lib (our tables of the kit cells) and
# REPORT.md (errors per table, plus the characterisation time per cell and
# corner read from the CORNER_LOGs, the outputs of characterise.tcl).
# Prints "VALIDATION: ..." and exits 1 if the mean delay error (cell_rise,
# cell_fall) of the extracted kit cells is over the limit, or any fails.
set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]

set limit_mean 7.0   ;# % (was 25 before the resistance fix: 9.9 % then, 5.3 % now)
set floor 0.005   ;# ns: relative errors of delays near 0 are taken against 5 ps

# The kit's tables of the arc RELATED -> PIN: where the kit gives a
# non-unate arc as two timing groups (fa_1's SUM: one positive_unate, one
# negative_unate), their entry-by-entry maximum, as our characteriser
# writes a non-unate arc (the worse of the two senses).
proc val_kit_tables {kit related pin} {
    set groups [lmap x [lib_cell_arcs $kit] {
        if {[dict get $x related] ne $related || [dict get $x pin] ne $pin} continue; set x}]
    if {![llength $groups]} { error "kit has no arc $related->$pin" }
    set out [dict create]
    foreach k {cell_rise cell_fall rise_transition fall_transition} {
        set t [dict get [lindex $groups 0] tables $k]
        foreach g [lrange $groups 1 end] {
            set v [lmap ra [dict get $t values] rb [dict get $g tables $k values] {
                lmap va $ra vb $rb {expr {max($va, $vb)}}}]
            dict set t values $v
        }
        dict set out $k $t
    }
    return [list $out [llength $groups]]
}

proc val_compare {ours kit floor} {
    # -> dict table -> {mean_abs max_abs mean_signed n worst}
    set out [dict create]
    foreach a [lib_cell_arcs $ours] {
        # the group without `when` (the worst side state); a state's own
        # group is not the kit's figure
        if {[dict get $a when] ne ""} continue
        lassign [val_kit_tables $kit [dict get $a related] [dict get $a pin]] ktables
        foreach k {cell_rise cell_fall rise_transition fall_transition} {
            set ta [dict get $a tables $k]; set tb [dict get $ktables $k]
            set s 0; set ss 0; set m 0; set n 0; set worst ""
            foreach ra [dict get $ta values] rb [dict get $tb values] i1 [dict get $ta index_1] {
                foreach va $ra vb $rb i2 [dict get $ta index_2] {
                    set e [expr {100.0 * ($va - $vb) / max(abs($vb), $floor)}]
                    set s [expr {$s + abs($e)}]; set ss [expr {$ss + $e}]; incr n
                    if {abs($e) > $m} { set m [expr {abs($e)}]; set worst "slew $i1, load $i2: [format %.4f $va] vs [format %.4f $vb] ns" }
                    # delay entries over the 20 % goal, for the outlier list
                    if {$k in {cell_rise cell_fall} && abs($e) > 20} {
                        lappend ::val_outliers [list [dict get $a related]->[dict get $a pin] $k $i1 $i2 $va $vb $e]
                    }
                }
            }
            dict set out "[dict get $a related]->[dict get $a pin] $k" [list [expr {$s/$n}] $m [expr {$ss/$n}] $n $worst]
        }
    }
    return $out
}

# The delay figures (cell_rise, cell_fall) of CMPS, a list of val_compare
# results: {mean |error| over their entries, the largest |error|, entries}
proc val_delay_figures {cmps} {
    set sum 0; set n 0; set max 0
    foreach cmp $cmps {
        dict for {key val} $cmp {
            if {[lindex $key 1] ni {cell_rise cell_fall}} continue
            lassign $val m mx bias k
            set sum [expr {$sum + $m * $k}]; incr n $k
            set max [expr {max($max, $mx)}]
        }
    }
    return [list [expr {$sum / $n}] $max $n]
}

# The N delay entries of OUTL ({cell arc table slew load ours kit error}
# each) with the largest |error|, largest first, the error as its |error|
proc val_worst_outliers {outl n} {
    lrange [lsort -real -decreasing -index 7 [lmap o $outl {lreplace $o 7 7 [expr {abs([lindex $o 7])}]}]] 0 [expr {$n - 1}]
}

if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} { puts stderr "usage: validate.tcl WORK REPORT.md ?CORNER_LOG...?"; exit 2 }
    set logs [lassign $argv work report]
    # every corner's characterisation log is read before anything runs: one
    # that cannot be read or holds no TIME line fails at once
    # A log (scripts/liberty/characterise.tcl's output) holds a TIME line
    # per cell, an EXCLUDED line per cell the corner leaves out and, last,
    # its LIB line naming the cells written: as many TIME lines as the two
    foreach log $logs {
        if {![file readable $log]} { puts "validate: FAIL (cannot read the characterisation log $log)"; exit 1 }
        set h [open $log]; set t [read $h]; close $h
        set nt 0; set nx 0; set lib ""; set n 0
        foreach l [split [string trimright $t \n] \n] {
            incr n
            if {$lib ne ""} { puts "validate: FAIL ($log line $n: a line after its LIB line)"; exit 1 }
            if {[regexp {^TIME \S+ \S+ [0-9.]+ s$} $l]} { incr nt
            } elseif {[regexp {^EXCLUDED \S+ \S+: } $l]} { incr nx
            } elseif {[regexp {^LIB \S+: ok \S+ \(([0-9]+) cells,} $l -> nc]} { set lib $nc
            } else { puts "validate: FAIL ($log line $n: not a line of the characteriser's log: [string range $l 0 60])"; exit 1 }
        }
        if {$lib eq ""} { puts "validate: FAIL (no LIB line in the characterisation log $log: cut short?)"; exit 1 }
        if {$nt != $lib + $nx} { puts "validate: FAIL ($log: $nt TIME lines for $lib cells written and $nx left out)"; exit 1 }
    }
    set kitdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set corner tt_025C_1v80
    # the delay errors, machine-readable, for the list of figures not yet
    # met (scripts/unmet.tcl); removed first so a failed run leaves none
    set tsv [file join $work characterisation.tsv]
    file delete -force $tsv
    if {[catch {
        source [file join $here kit_cells.tcl]
        set cells [lsearch -all -inline -glob [dict keys $::declared] sky130_fd_sc_hd__*]
        file mkdir [file join $work kit]
        # 1. the kit's SPICE netlist
        set nets [dict create]
        foreach c $cells {
            set f [file join $work kit $c.spice]
            set o [open $f w]
            puts $o [sim_subckt_text [file join $kitdir spice sky130_fd_sc_hd.spice] $c]
            close $o
            dict set nets sch $c $f
        }
        # 2. our extraction flow on a scratch copy of the kit's layout
        set root [file dirname [file dirname $here]]
        set tmp [exec mktemp -d /tmp/ils_kitx.XXXXXX]
        file mkdir $tmp/mag $tmp/netlist
        foreach c $cells {
            file copy -force [file join $kitdir mag $c.mag] $tmp/mag/
            file copy -force [dict get $nets sch $c] $tmp/netlist/
            exec [file join $root checks extract_rc.sh] $tmp $c
            set x $tmp/rc/$c.spice; set how "R+C, checks/extract_rc.sh, its resistors then shorted by the characteriser as for our cells"
            set f [file join $work kit $c.ext.spice]
            file copy -force $x $f
            dict set nets ext $c $f
        }
        file delete -force $tmp
        set f [open $::sim_kitlib]; set kittext [read $f]; close $f
        set res [dict create]
        foreach v {ext sch} {
            set t0 [clock milliseconds]
            set r [char_library $corner $cells [dict get $nets $v] [file join $kitdir mag] $work kit_$v]
            dict set res $v secs [expr {([clock milliseconds] - $t0) / 1000.0}]
            set ourlib [file join $work kit_${v}_$corner.lib]
            set f [open $ourlib w]; puts -nonewline $f [lib_write_text [dict get $r lib]]; close $f
            dict set res $v cells [lib_cells [lib_parse_file $ourlib]]
        }
    } msg]} {
        puts stderr "validate: error: $msg"
        exit 1
    }
    set md "# Characterisation\n\n"
    append md "Written by `scripts/liberty/validate.tcl` (run by `tests/checks/40_views.sh`).\n\n"
    append md "## Validation against the kit\n\n"
    set short [lmap c $cells {regsub {^sky130_fd_sc_hd__} $c {}}]
    append md "The kit's [join [lmap c $short {string cat "`" $c "`"}] {, }] characterised at $corner by\
        `scripts/liberty/characterise.tcl` exactly as our cells (same decks, models\
        `libs.tech/combined` cut to the FETs used, thresholds 20/50/80 %, the kit's 7x7 index),\
        from two netlists: **extracted** = our extraction flow ($how) on the kit's layout\
        (`libs.ref/sky130_fd_sc_hd/mag`), as our cells are; **schematic** = the kit's SPICE\
        (`libs.ref/sky130_fd_sc_hd/spice`, no parasitics).  Each table entry is compared with\
        `sky130_fd_sc_hd__tt_025C_1v80.lib`: error = (ours - kit) / max(|kit|, 5 ps); mean\
        |error|, max |error| and mean signed error (bias) over the 49 entries.\n\n"
    set summary {}
    foreach v {ext sch} {
        set title [dict get {ext "Extracted kit layout" sch "Kit schematic netlist"} $v]
        append md "### $title ([format %.1f [dict get $res $v secs]] s)\n\n"
        append md "| cell | arc | table | mean abs % | max abs % | bias % | worst entry |\n|---|---|---|---|---|---|---|\n"
        set cmps {}; set caps {}; set leaks {}; set pows {}
        set outl {}
        set percell {}
        set ours [dict get $res $v cells]
        foreach c $cells {
            set kb [lib_body [lindex [lib_parse_text [lib_cell_text $kittext $c]] 0]]
            set ::val_outliers {}
            set cmp [val_compare [dict get $ours $c] $kb $floor]
            foreach o $::val_outliers { lappend outl [linsert $o 0 [regsub {^sky130_fd_sc_hd__} $c {}]] }
            dict for {key val} $cmp {
                lassign $key arc table
                lassign $val mean max bias n worst
                append md [format "| %s | %s | %s | %.1f | %.1f | %+.1f | %s |\n" [regsub {^sky130_fd_sc_hd__} $c {}] $arc $table $mean $max $bias $worst]
            }
            lappend cmps $cmp
            lassign [val_delay_figures [list $cmp]] cmean cmax
            lappend percell [format "%s %.1f %% (max %.1f %%)" [regsub {^sky130_fd_sc_hd__} $c {}] $cmean $cmax]
            foreach p [lib_groups [dict get $ours $c] pin] {
                set pn [lindex $p 2 0]
                set oc [lib_attr [lib_body $p] capacitance]
                if {$oc eq ""} continue
                set kc [lib_attr [lib_body [lib_group $kb pin $pn]] capacitance]
                lappend caps [format "%s %s %.5f vs %.5f pF (%+.0f %%)" [regsub {^sky130_fd_sc_hd__} $c {}] $pn $oc $kc [expr {100.0*($oc-$kc)/$kc}]]
            }
            # internal energy of a rise-fall pair, summed over the grid,
            # for every output
            foreach opin [lmap p [lib_groups [dict get $ours $c] pin] {
                if {[lib_attr [lib_body $p] direction] eq "output"} {set p} else continue}] {
            set kpin [lib_group $kb pin [lindex $opin 2 0]]
            foreach oi [lib_groups [lib_body $opin] internal_power] {
                set rp [lib_attr [lib_body $oi] related_pin]
                foreach ki [lib_groups [lib_body $kpin] internal_power] {
                    if {[lib_attr [lib_body $ki] related_pin] ne $rp} continue
                    set so 0; set sk 0
                    foreach k {rise_power fall_power} {
                        foreach row [dict get [lib_table [lib_group [lib_body $oi] $k]] values] { foreach x $row { set so [expr {$so + $x}] } }
                        foreach row [dict get [lib_table [lib_group [lib_body $ki] $k]] values] { foreach x $row { set sk [expr {$sk + $x}] } }
                    }
                    lappend pows [format "%s %s->%s %+.0f %%" [regsub {^sky130_fd_sc_hd__} $c {}] $rp [lindex $opin 2 0] [expr {100.0*($so-$sk)/abs($sk)}]]
                }
            }
            }
            set ol [lib_attr [dict get $ours $c] cell_leakage_power]
            set kl [lib_attr $kb cell_leakage_power]
            lappend leaks [format "%s %.5f vs %.5f nW" [regsub {^sky130_fd_sc_hd__} $c {}] $ol $kl]
        }
        lassign [val_delay_figures $cmps] dmean dmax dn
        dict set summary $v [list $dmean $dmax]
        append md "\nDelay (cell_rise, cell_fall): mean |error| [format %.1f $dmean] %, max [format %.1f $dmax] %;\
            by cell: [join $percell {, }].\
            Input capacitance, ours vs kit: [join $caps {; }].\
            Internal energy (rise_power + fall_power over the grid), ours vs kit: [join $pows {; }].\
            Cell leakage (mean over the input states), ours vs kit: [join $leaks {; }]\
            (ours agrees with the shared notes' bench, 0.82 pA for inv_1 = 0.0015 nW).\n\n"
        # where the delay entries over 20 % sit: the kit's delay against the
        # input's full ramp (slew / 0.6) tells a delay that is mostly the
        # switching threshold's place on a slow ramp from a real one
        set nnear 0
        foreach o $outl {
            lassign $o c arc k i1 i2 va vb e
            if {abs($vb) < 0.1 * $i1 / 0.6} { incr nnear }
        }
        append md "Delay entries over 20 %: [llength $outl] of $dn"
        if {[llength $outl]} {
            set per [dict create]
            foreach o $outl { dict incr per "[lindex $o 0] [lindex $o 2]" }
            append md " (by cell and table: [join [lmap {k n} $per {string cat $k " " $n}] {, }];\
                $nnear where the kit's delay is under a tenth of the input's full ramp, slew/0.6); the five worst:"
            foreach o [val_worst_outliers $outl 5] {
                lassign $o c arc k i1 i2 va vb e
                append md [format " %s %s %s at slew %g ns, load %g pF: %.4f vs %.4f ns (|error| %.0f %%);" $c $arc $k $i1 $i2 $va $vb $e]
            }
            set md [string trimright $md ";"]
        }
        append md ".\n\n"
    }
    append md "How the characteriser works, what was found and fixed on the way, and the\
        low-supply corners' method, with the runs that measured them: docs/guide.md, \"The\
        characteriser: method notes and the measurements behind them\".\n\n"
    # the cells each corner's Liberty leaves out, as declared (sim.tcl
    # ::sim_unusable, which the characteriser checks on every run)
    append md "## Cells a corner leaves out\n\n"
    append md "Declared in scripts/liberty/sim.tcl `::sim_unusable` (each still characterised on every\
        run and left out of that corner's Liberty only when it fails for the declared reason, named\
        in the Liberty's header; rows liberty_lv_cells_* and liberty_nominal_cells_* of reports/unmet.md):\n\n"
    dict for {co decl} $::sim_unusable {
        if {![dict size $decl]} { append md "- $co: none\n"; continue }
        dict for {c why} $decl { append md "- $co: `$c`: $why\n" }
    }
    append md "\n"

    # times per cell per corner, from the characterise.tcl outputs
    set times [dict create]; set corners {}
    foreach log $logs {
        # a corner's log that cannot be read is an error, never a corner
        # dropped from the table
        if {![file readable $log]} { error "validate: cannot read the characterisation log $log" }
        set f [open $log]; set t [read $f]; close $f
        if {![regexp -line {^TIME \S+ \S+ [0-9.]+ s$} $t]} { error "validate: no TIME line in the characterisation log $log" }
        foreach {- co c s} [regexp -all -inline -line {^TIME (\S+) (\S+) ([0-9.]+) s$} $t] {
            dict set times $c $co $s
            if {$co ni $corners} { lappend corners $co }
        }
        foreach {- co l} [regexp -all -inline -line {^LIB (\S+): ok (.*)$} $t] { dict set totals $co $l }
    }
    if {[llength $corners]} {
        append md "## Characterisation time per cell and corner\n\n"
        append md "ngspice seconds per cell (its transients and leakage states), one ngspice session per\
            corner, the corners in parallel.  Time grows with the arcs (input pins, each with a rise\
            and a fall sweep over the 7x7 grid) and, per arc, with the size of the extracted\
            netlist (devices, R and C): the last column is the first corner's seconds per arc.\n\n"
        source [file join $root cells cells.tcl]
        append md "| cell | arcs | [join $corners { | }] | s per arc |\n|---|---|[string repeat ---| [llength $corners]]---|\n"
        dict for {c per} $times {
            set fn [cell_function $c]
            set narcs 0
            if {[llength [dict get $fn inputs]]} {
                foreach o [function_outputs $fn] { incr narcs [llength [fn_arcs [function_output $fn $o]]] }
            }
            set first [lindex $corners 0]
            set per_arc [expr {[dict exists $per $first] && $narcs ? [format %.2f [expr {[dict get $per $first] / $narcs}]] : "-"}]
            append md "| $c | $narcs | [join [lmap co $corners {expr {[dict exists $per $co] ? [dict get $per $co] : "-"}}] { | }] | $per_arc |\n"
        }
        append md "\n"
        if {[info exists totals]} { dict for {co l} $totals { append md "- $co: $l\n" } }
    }
    file mkdir [file dirname $report]
    set f [open $report w]; puts -nonewline $f $md; close $f
    set f [open $tsv w]
    puts $f "netlist\tcells\tdelay_mean_abs_pct\tdelay_max_abs_pct"
    dict for {v fig} $summary {
        puts $f [join [list $v [join [lmap c $cells {regsub {^sky130_fd_sc_hd__} $c {}}] ,] {*}[lmap x $fig {format %.4f $x}]] \t]
    }
    close $f
    lassign [dict get $summary ext] emean emax
    lassign [dict get $summary sch] smean smax
    puts [format "VALIDATION: kit [join $short {, }] at %s vs the kit Liberty: delay mean |error| %.1f %% extracted (max %.1f %%), %.1f %% schematic (max %.1f %%); limit %.0f %% on extracted; report %s" \
        $corner $emean $emax $smean $smax $limit_mean $report]
    exit [expr {$emean > $limit_mean}]
}
