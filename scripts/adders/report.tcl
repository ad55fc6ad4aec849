# Reports of the adders' bench (specification S13).
#
#   tclsh scripts/adders/report.tcl table SWEEPDIR TSV
#       the sweep's results (SWEEPDIR/CORNER_MV.result, make adders-sweep)
#       as one row per corner, supply and adder: reports/adders_sweep.tsv
#   tclsh scripts/adders/report.tcl stated TSV CORNER ADDER
#       prints the lowest passing supply (mV) of ADDER at CORNER in TSV: the
#       lowest of the grid from which every higher supply passes
#   tclsh scripts/adders/report.tcl rc RCDIR SWEEPDIR TSV
#       the results with R (RCDIR/CORNER_MV.result, make adders-rc) beside
#       the sweep's C-only ones at the same corner and supply: one row per
#       corner, supply and adder, the longest carry's S7 and COUT delay and
#       energy each way: reports/adders_rc.tsv
#   tclsh scripts/adders/report.tcl md BUILD REPORTS ?--ci-seconds S?
#       reports/adders.md and reports/adders_waves.png from BUILD/adders/sweep
#       (and the waveforms there); the plot is drawn here in ImageMagick's
#       vector format (BUILD/adders/report/adders_waves.mvg) and turned into
#       PNG by its convert
source [file join [file dirname [file normalize [info script]]] lib.tcl]

proc fail {msg} { puts "FAIL adders report: $msg"; exit 1 }
proc results {dir} {
    set r [dict create]
    foreach f [glob -nocomplain -directory $dir {*_[0-9]*.result}] {
        if {![regexp {/(tt|ss)_(\d+)\.result$} $f -> corner mv]} continue
        dict set r $corner $mv [ils_read $f]
    }
    return $r
}
# index of the longest-carry vector, of state k in the states list
proc longest {res} { lsearch -index 2 [dict get $res sequence] longest }
proc state_index {res k} { lsearch -exact [dict get $res states] [lrange [lindex [dict get $res sequence] $k] 0 1] }
# energy of vector k less the standby leakage of its new state over the window
proc e_less_leak {res name k} {
    set v [expr {[dict get $res mv] / 1000.0}]
    set e [dict get $res adder $name vectors $k energy]
    set l [dict get $res adder $name leak [state_index $res $k]]
    expr {$e - $v * $l * [adders::window_of $res $name]}
}
# the worst vector of a result: the largest settle time over the judged ones
proc worst {res name} {
    set best ""; set bk ""
    dict for {k x} [dict get $res adder $name vectors] {
        if {[lindex [dict get $res sequence] $k 2] in {setup init}} continue
        if {$best eq "" || [dict get $x settle] > $best} { set best [dict get $x settle]; set bk $k }
    }
    return [list $bk $best]
}
proc named_mean_energy {res name} {
    set l {}
    dict for {k x} [dict get $res adder $name vectors] {
        if {[lindex [dict get $res sequence] $k 2] in {longest named}} { lappend l [dict get $x energy] }
    }
    adders::mean $l
}
# pass: the transient passes at that supply and the static levels are right
# at every 25 mV step from the top down to it (dc_CORNER.result); tran_pass
# and dc_lowest_mv apart
proc sweep_rows {dir} {
    set rows [list [join {corner mv adder pass tran_pass dc_lowest_mv window_s s7_s cout_s settle_longest_s worst_settle_s worst_vector energy_longest_J energy_longest_less_leak_J energy_named_mean_J leak_A vectors composed} \t]]
    set all [results $dir]
    foreach corner {tt ss} {
        if {![dict exists $all $corner]} continue
        set f [file join $dir dc_$corner.result]
        if {![file exists $f]} { fail "no $f (the static levels of the sweep)" }
        set dc [ils_read $f]
        foreach mv [lsort -integer -decreasing [dict keys [dict get $all $corner]]] {
            set res [dict get $all $corner $mv]
            set k [longest $res]
            foreach name $adders::names {
                if {![dict exists $res adder $name]} continue
                set a [dict get $res adder $name]
                set x [dict get $a vectors $k]
                lassign [worst $res $name] wk ws
                set s7 [dict get $x delay s7]; set co [dict get $x delay cout]
                if {![dict exists $dc lowest $name]} { fail "no static levels of $name in $f" }
                set dl [dict get $dc lowest $name]
                set ok [expr {[dict get $a pass] && $dl ne "" && $dl <= $mv}]
                lappend rows [join [list $corner $mv $name $ok [dict get $a pass] [expr {$dl eq "" ? "-" : $dl}] [adders::window_of $res $name] \
                    [expr {$s7 eq "" ? "-" : [format %.4g $s7]}] [expr {$co eq "" ? "-" : [format %.4g $co]}] \
                    [format %.4g [dict get $x settle]] [format %.4g $ws] [lindex [dict get $res sequence] $wk 3] \
                    [format %.4g [dict get $x energy]] [format %.4g [e_less_leak $res $name $k]] \
                    [format %.4g [named_mean_energy $res $name]] [format %.4g [dict get $a leak_mean]] \
                    [dict get $res vectors] [dict get $res composed]] \t]
            }
        }
    }
    return $rows
}
proc read_tsv {f} {
    set lines [split [string trim [ils_read $f]] \n]
    set head [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set d [dict create]
        foreach k $head v [split $line \t] { dict set d $k $v }
        lappend rows $d
    }
    return $rows
}
# lowest passing supply of ADDER at CORNER: the lowest grid point from
# which every higher one passes; {} if none; also the first failing one
proc lowest_of {rows corner adder} {
    set pass [dict create]
    foreach r $rows {
        if {[dict get $r corner] eq $corner && [dict get $r adder] eq $adder} { dict set pass [dict get $r mv] [dict get $r pass] }
    }
    set low ""; set below ""
    foreach mv [lsort -integer -decreasing [dict keys $pass]] {
        if {[dict get $pass $mv]} { set low $mv } else { set below $mv; break }
    }
    return [list $low $below]
}
# the lowest supply at which every adder of LOWS (their lowest supplies,
# "" for none) passes: the highest of them
proc lowest_of_both {lows} {
    set low ""
    foreach l $lows { if {$l ne "" && ($low eq "" || $l > $low)} { set low $l } }
    return $low
}
proc row_of {rows corner mv adder} {
    foreach r $rows {
        if {[dict get $r corner] eq $corner && [dict get $r mv] == $mv && [dict get $r adder] eq $adder} { return $r }
    }
    return ""
}

# --- time and energy formatting -------------------------------------------
proc ft {s} {
    if {$s eq "" || $s eq "-"} { return "-" }
    foreach {f u} {1 s 1e-3 ms 1e-6 us 1e-9 ns 1e-12 ps} { if {abs($s) >= $f} { return [format "%.3g %s" [expr {$s / $f}] $u] } }
    return [format "%.3g s" $s]
}
proc fe {j} { if {$j eq "" || $j eq "-"} { return "-" }; format "%.3g fJ" [expr {$j * 1e15}] }
proc fa {a} { if {$a eq "" || $a eq "-"} { return "-" }; format "%.3g pA" [expr {$a * 1e12}] }

# --- the plot: S0..S7 of the adders over the longest-carry window --------
# Written as ImageMagick's own vector format (MVG), which convert turns into
# PNG (its SVG reader leaves strokes out on this machine).
proc plot_waves {file panels {caption ""}} {
    # panels: list of dicts title, t0, span (s), unit (scale, label), vdd,
    # rows: list of {label traces}, traces: list of {name points {t v ...}}
    set pw 420; set ml 60; set mr 20; set th 22; set mt 50; set gap 26
    set nrows [llength [dict get [lindex $panels 0] rows]]
    set ntr 0
    foreach row [dict get [lindex $panels 0] rows] { incr ntr [llength [lindex $row 1]] }
    set H [expr {$mt + $ntr * $th + $nrows * $gap + 50 + ($caption ne "" ? 20 : 0)}]
    set W [expr {[llength $panels] * ($pw + $ml + $mr)}]
    set o [list "viewbox 0 0 $W $H" "fill white" "rectangle 0,0 $W,$H" "font DejaVu-Sans" "font-size 11"]
    proc txt {x y s {anchor start} {size 11}} {
        set g [dict get {start West middle Center end East} $anchor]
        return [list "push graphic-context" "fill black" "stroke none" "font-size $size" "gravity NorthWest" \
            "text-anchor $anchor" [format "text %.1f,%.1f '%s'" $x $y [string map {' ""} $s]] "pop graphic-context"]
    }
    set x0 0
    foreach p $panels {
        set L [expr {$x0 + $ml}]
        lassign [dict get $p unit] us ul
        lappend o {*}[txt [expr {$L + $pw / 2}] 18 [dict get $p title] middle 13]
        set y $mt
        set colors {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #17becf #333333}
        foreach row [dict get $p rows] {
            lassign $row label traces
            lappend o {*}[txt $L [expr {$y - 6}] $label]
            set i 0
            foreach tr $traces {
                lassign $tr name pts
                set base [expr {$y + ($i + 1) * $th}]
                lappend o "push graphic-context" "stroke #dddddd" "fill none" "line $L,$base [expr {$L + $pw}],$base" "pop graphic-context"
                lappend o {*}[txt [expr {$L - 6}] [expr {$base - 4}] $name end]
                set xy {}
                foreach {t v} $pts {
                    set px [expr {$L + ($t - [dict get $p t0]) / [dict get $p span] * $pw}]
                    set py [expr {$base - $v / [dict get $p vdd] * ($th - 4)}]
                    lappend xy [format "%.1f,%.1f" $px $py]
                }
                if {[llength $xy] >= 2} {
                    lappend o "push graphic-context" "fill none" "stroke [lindex $colors [expr {$i % [llength $colors]}]]" "stroke-width 1.4" \
                        "polyline [join $xy { }]" "pop graphic-context"
                }
                incr i
            }
            set y [expr {$y + [llength $traces] * $th + $gap}]
        }
        set yb [expr {$y - $gap + 6}]
        lappend o "push graphic-context" "stroke black" "fill none" "line $L,$yb [expr {$L + $pw}],$yb"
        for {set k 0} {$k <= 5} {incr k} {
            set px [expr {$L + $k * $pw / 5.0}]
            lappend o [format "line %.1f,%d %.1f,%d" $px $yb $px [expr {$yb + 4}]]
        }
        lappend o "pop graphic-context"
        for {set k 0} {$k <= 5} {incr k} {
            set t [expr {$k * [dict get $p span] / 5.0}]
            lappend o {*}[txt [expr {$L + $k * $pw / 5.0}] [expr {$yb + 16}] [format %.3g [expr {$t / $us}]] middle]
        }
        lappend o {*}[txt [expr {$L + $pw / 2}] [expr {$yb + 32}] "time after the inputs change ($ul)" middle]
        incr x0 [expr {$pw + $ml + $mr}]
    }
    # the run that made it, at the foot
    if {$caption ne ""} { lappend o {*}[txt 10 [expr {$H - 18}] $caption start 10] }
    set f [open $file w]; puts $f [join $o \n]; close $f
}
# the traces of one result's longest-carry window from its waveforms
proc wave_panel {dir corner mv title names} {
    set res [ils_read [file join $dir ${corner}_$mv.result]]
    set k [longest $res]
    set v [expr {$mv / 1000.0}]
    # each adder's own waveforms, window and ramp (adders with different
    # windows ran in sessions of their own); time from each one's window
    # start.  The span: the slowest settle of the plotted adders, rounded
    # up, never past the shortest window (the next state starts there)
    set span 0; set wmin ""; set rmax 0
    foreach n $names {
        set span [expr {max($span, [dict get $res adder $n vectors $k settle])}]
        set w [adders::window_of $res $n]
        set wmin [expr {$wmin eq "" ? $w : min($wmin, $w)}]
        set rmax [expr {max($rmax, [adders::ramp_of $res $n])}]
    }
    set r $rmax
    set span [expr {min($wmin, 1.5 * $span + $r)}]
    set e [expr {floor(log10($span))}]
    set span [expr {min($wmin, ceil($span / 10 ** $e) * 10 ** $e)}]
    set unit [expr {$span >= 1e-3 ? {1e-3 ms} : ($span >= 1e-6 ? {1e-6 us} : {1e-9 ns})}]
    set prows {}
    # the inputs: b0 rises (11111111 + 00000000 -> + 00000001)
    lappend prows [list "inputs" [list [list "b0" [list 0 0 $r $v $span $v]] [list "a0..a7" [list 0 $v $span $v]]]]
    set loaded [dict create]
    foreach n $names {
        set df [expr {[dict exists $res adder $n data] ? [dict get $res adder $n data] : "${corner}_$mv.data"}]
        set data [file join $dir $df]
        if {![dict exists $loaded $df]} {
            if {![file exists $data]} { fail "no $data (waveforms)" }
            dict set loaded $df [adders::read_data $data]
        }
        lassign [dict get $loaded $df] cols rows
        set t0 [expr {$k * [adders::window_of $res $n]}]
        set traces {}
        foreach o [concat [lmap i {0 1 2 3 4 5 6 7} {string cat s $i}] cout] {
            set c [lsearch $cols "v(${n}_$o)"]
            if {$c < 0} { fail "no v(${n}_$o) in $data" }
            set pts {}; set last -1
            foreach row $rows {
                set t [lindex $row 0]
                if {$t < $t0 || $t > $t0 + $span} continue
                # at most ~800 points a trace
                set px [expr {int(($t - $t0) / $span * 800)}]
                if {$px == $last} continue
                set last $px
                lappend pts [expr {$t - $t0}] [lindex $row $c]
            }
            lappend traces [list [string toupper $o] $pts]
        }
        lappend prows [list [dict get $adders::label $n] $traces]
    }
    return [dict create title $title t0 0 span $span unit $unit vdd $v rows $prows]
}

set argv [lassign $argv cmd]
switch -- $cmd {
    table {
        lassign $argv dir tsv
        set rows [sweep_rows $dir]
        if {[llength $rows] < 2} { fail "no results in $dir" }
        set f [open $tsv w]; puts $f [join $rows \n]; close $f
        puts "adders sweep table: [expr {[llength $rows] - 1}] rows -> $tsv"
    }
    rc {
        lassign $argv rcdir cdir tsv
        set rc [results $rcdir]; set c [results $cdir]
        set rows [list [join {corner mv adder pass_c pass_rc s7_c_s s7_rc_s cout_c_s cout_rc_s energy_c_J energy_rc_J s7_ratio energy_ratio window_s ngspice_rc_s} \t]]
        foreach corner {tt ss} {
            if {![dict exists $rc $corner]} continue
            foreach mv [lsort -integer -decreasing [dict keys [dict get $rc $corner]]] {
                set r [dict get $rc $corner $mv]
                if {![dict exists $c $corner $mv]} { fail "no C-only result at $corner $mv mV in $cdir (make adders-sweep)" }
                set q [dict get $c $corner $mv]
                foreach name $adders::names {
                    if {![dict exists $r adder $name]} continue
                    if {![dict exists $q adder $name]} { fail "no C-only $name at $corner $mv mV in $cdir" }
                    set fig {}
                    foreach x [list $q $r] {
                        set v [dict get $x adder $name vectors [longest $x]]
                        lappend fig [dict get $x adder $name pass] [dict get $v delay s7] [dict get $v delay cout] [dict get $v energy]
                    }
                    lassign $fig pc s7c coc ec prc s7r cor er
                    set f4 {{x} {expr {$x eq "" ? "-" : [format %.4g $x]}}}
                    lappend rows [join [list $corner $mv $name $pc $prc [apply $f4 $s7c] [apply $f4 $s7r] [apply $f4 $coc] [apply $f4 $cor] \
                        [apply $f4 $ec] [apply $f4 $er] \
                        [expr {$s7c eq "" || $s7r eq "" ? "-" : [format %.3f [expr {$s7r / $s7c}]]}] [format %.3f [expr {$er / $ec}]] \
                        [adders::window_of $r $name] [format %.1f [dict get $r seconds]]] \t]
                }
            }
        }
        if {[llength $rows] < 2} { fail "no results in $rcdir (make adders-rc)" }
        set f [open $tsv w]; puts $f [join $rows \n]; close $f
        puts "adders with R: [expr {[llength $rows] - 1}] rows -> $tsv"
    }
    stated {
        lassign $argv tsv corner adder
        if {![file exists $tsv]} { fail "no $tsv (make adders-sweep)" }
        lassign [lowest_of [read_tsv $tsv] $corner $adder] low
        if {$low eq ""} { fail "no passing supply of $adder at $corner in $tsv" }
        puts $low
    }
    md {
        source [file join [file dirname [file normalize [info script]]] report_md.tcl]
    }
    default { puts stderr "usage: tclsh scripts/adders/report.tcl table|stated|rc|md ..."; exit 2 }
}
