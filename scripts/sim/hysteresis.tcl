# Hysteresis of the Schmitt-trigger cells (specification S12.1), post-extraction, one
# corner per run, and the report over the corners.
#
# Usage: tclsh scripts/sim/hysteresis.tcl BUILD CORNER ?--manifest F? ?--out DIR? ?--kit-rc DIR? CELL...
#        tclsh scripts/sim/hysteresis.tcl report BUILD REPORT.md ?--manifest F? ?--out DIR? CELL...
#   CORNER: tt (25 C, 1.80 V), ss (100 C, 1.60 V), ff (-40 C, 1.95 V),
#   tt0v60 (tt, 25 C, 0.60 V); models from
#   $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, the options of
#   scripts/sim/sim.tcl.  CELL: the cells declared `schmitt 1`
#   (scripts/cells_list.tcl schmitt).  Needs BUILD/rc/CELL.spice and each
#   nearest kit cell extracted like ours, DIR/KITCELL.spice
#   (checks/extract_kit_rc.sh; DIR defaults to BUILD/kit/rc).  Writes
#   OUT/hyst_CORNER_{dc,tran}.spice (the decks), their .log and data, and
#   OUT/hyst_CORNER.result (a Tcl dict read by the report, the datasheets and
#   scripts/unmet.tcl's hysteresis measure); OUT defaults to BUILD/sim.
#
# Subjects, each with its own instance on one input node: every Schmitt
# cell (R+C extracted), its nearest kit cell extracted from the kit's own
# layout like ours (inv_1, buf_1: no hysteresis, the bench's control), and
# the one Schmitt input structure the installed kit holds,
# sky130_fd_io__xres_buf_hys (libs.ref/sky130_fd_io/spice/sky130_fd_io.spice,
# the XRES pad's hysteresis buffer, g5v0d10v5 devices), from the kit netlist
# with its supply at the corner's VDD.  10 fF on every output.
#
# 1. DC: the input swept 0 -> VDD in 2 mV steps, then VDD -> 0 (ngspice
#    starts each point from the one before, so a bistable stage keeps its
#    state); VT+ is the input where the output first crosses VDD/2 on the
#    way up, VT- on the way down (linear interpolation between points);
#    hysteresis = VT+ - VT-.  For the kit inv_1 also its transition band:
#    the inputs where the up sweep's gain dV(out)/dV(in) is -1 (VIL, VIH).
# 2. Noisy input (transient): a slow ramp 0 -> VDD over 4 us with a 20 MHz
#    sine ripple (at 0.60 V 40 ms and 2 kHz: tscale below) on top whose
#    peak-to-peak is 1.25 x the kit inv_1's
#    transition band VIH - VIL at this corner (measured in step 1): near its
#    threshold a plain inverter has no noise margin left, and a ripple wider
#    than the band carries its input through the whole band on every period
#    while the ramp passes.  Output edges: crossings of VDD/2.
# Fails (exit 1, "FAIL" lines) on: no data, any ngspice error or convergence
# message, a Schmitt cell whose hysteresis is not above 1 % of VDD at this
# corner (the resolution: interpolated crossings of a plain inverter differ
# by microvolts either way),
# a kit control (inv_1, buf_1) with hysteresis above 1 % of VDD (the bench
# would be making it), a kit control with fewer than 3 edges on the noisy
# input (the ripple would not be testing anything), a Schmitt cell with
# other than exactly 1 edge.  The bound on the size of the hysteresis
# (0.10 VDD) is target `schmitt_hysteresis` in cells/targets.tcl.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# tscale: the noisy ramp's time scale (ramp time and ripple period times
# it).  At 0.60 V the cells run below threshold: near its switching point
# the kit inv_1's output moves at nA into 10 fF, about a volt per ms, and
# a 20 MHz (or 20 kHz) ripple is filtered away before it can toggle
# anything (measured: 1 and 3 edges); at 2 kHz it gives 13.  The controls'
# check (at least 3 edges) fails a bench whose ripple is filtered.
set corners {
    tt     {model tt temp 25  vdd 1.80 tscale 1}
    ss     {model ss temp 100 vdd 1.60 tscale 1}
    ff     {model ff temp -40 vdd 1.95 tscale 1}
    tt0v60 {model tt temp 25  vdd 0.60 tscale 1e4}
}
set io_cell sky130_fd_io__xres_buf_hys
set io_file [file join [ils_pdk] sky130A libs.ref sky130_fd_io spice sky130_fd_io.spice]
# the noisy input: ramp time, ripple frequency, ripple over the kit band
set t_ramp 4e-6; set f_ripple 20e6; set ripple_over_band 1.25
set cload 10f
# DC step (V): a Schmitt stage snaps within one step, so VT+ and VT- are
# known to a step; 2 mV is under 1 % of the smallest hysteresis here
set dc_step 0.002
# the I/O cell's (thick-oxide devices, the slowest to solve; a reference,
# not a cell of ours): 5 mV
set io_step 0.005
# controls: hysteresis at most this fraction of VDD; at least this many edges
set control_hyst 0.01; set control_edges 3

proc usage {} {
    puts stderr "usage: tclsh scripts/sim/hysteresis.tcl BUILD CORNER ?--manifest F? ?--out DIR? ?--kit-rc DIR? CELL...\n       tclsh scripts/sim/hysteresis.tcl report BUILD REPORT.md ?--manifest F? ?--out DIR? CELL..."
    exit 2
}

# ngspice messages that mean a run is not to be trusted (as sim.tcl)
# A cell's snap at VT+ or VT- leaves Newton's start far from the new
# state: ngspice then steps gmin, and where its dynamic stepping fails it
# falls back on true gmin stepping.  Past the snap the cell has one state,
# so a point that converges is the right one: "Dynamic gmin stepping
# failed" is accepted when the very next stepping line is "True gmin
# stepping completed"; every other such message fails the run.
proc hyst_bad_lines {text} {
    set bad {timestep too small|singular matrix|no convergence|convergence problem|gmin stepping failed|source stepping failed|failed to converge|Error|fatal|aborted}
    set out {}
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase $bad $line]} continue
        if {[regexp {Dynamic gmin stepping failed} $line] && [regexp {True gmin stepping completed} [lindex $lines [expr {$i + 2}]]]
            && [regexp {Starting true gmin stepping} [lindex $lines [expr {$i + 1}]]]} continue
        lappend out [string trim $line]
    }
    return $out
}

proc hyst_run {deck log} {
    # the corner's own working folder (.spiceinit, bsim4v5.out), one thread
    set rc [catch {exec {*}[ngspice_cmd [file join [file dirname $deck] hyst_$::corner.run]] $deck > $log 2> $log.err}]
    set text [expr {[file exists $log] ? [ils_read $log] : ""}]
    append text \n [expr {[file exists $log.err] ? [ils_read $log.err] : ""}]
    set fails {}
    if {![regexp -line {^BENCH DONE} $text]} { lappend fails "ngspice did not finish (rc $rc), see $log" }
    foreach l [lrange [hyst_bad_lines $text] 0 4] { lappend fails "ngspice: $l" }
    return $fails
}

# rows of a wrdata file (wr_singlescale, wr_vecnames): the header, then one
# list of numbers per point
proc hyst_data {f ncols} {
    if {![file exists $f]} { error "no $f" }
    set rows {}
    foreach line [lrange [split [string trim [ils_read $f]] \n] 1 end] {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != $ncols} { error "$f: a row of [llength $v] values, want $ncols" }
        lappend rows $v
    }
    if {[llength $rows] < 2} { error "$f: no data" }
    return $rows
}

# x where column COL first crosses LEVEL (linear interpolation), "" if never
proc hyst_cross {rows col level} {
    set prev ""
    foreach r $rows {
        if {$prev ne ""} {
            set y0 [lindex $prev $col]; set y1 [lindex $r $col]
            if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
                set x0 [lindex $prev 0]; set x1 [lindex $r 0]
                return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            }
        }
        set prev $r
    }
    return ""
}

# the kit inverter's band: inputs where the gain (central difference) is -1,
# the first and last such point of the up sweep
proc hyst_band {rows col} {
    set lo ""; set hi ""
    for {set i 1} {$i < [llength $rows] - 1} {incr i} {
        set a [lindex $rows [expr {$i - 1}]]; set b [lindex $rows [expr {$i + 1}]]
        set dx [expr {[lindex $b 0] - [lindex $a 0]}]
        if {$dx == 0} continue
        set g [expr {([lindex $b $col] - [lindex $a $col]) / $dx}]
        if {$g <= -1} { if {$lo eq ""} { set lo [lindex $rows $i 0] }; set hi [lindex $rows $i 0] }
    }
    return [list $lo $hi]
}

# crossings of LEVEL in column COL over a whole run
proc hyst_edges {rows col level} {
    set n 0; set side ""
    foreach r $rows {
        set s [expr {[lindex $r $col] > $level}]
        if {$side ne "" && $s != $side} { incr n }
        set side $s
    }
    return $n
}

# The smallest (VT+ - VT-) / VDD of CELL over CORNERS (a list, in order) of
# RES (corner -> result dict: vdd, subject CELL hyst): {fraction corner},
# the first corner where several give the same.
proc hyst_smallest {res corners cell} {
    set m ""; set mc ""
    foreach c $corners {
        set h [dict get $res $c subject $cell hyst]
        set fr [expr {$h / [dict get $res $c vdd]}]
        if {$m eq "" || $fr < $m} { set m $fr; set mc $c }
    }
    return [list $m $mc]
}

# ----------------------------------------------------------------- report
if {[lindex $argv 0] eq "report"} {
    set argv [lassign $argv - build md]
    lassign [ils_bench_args $build $argv] manifest out kitrc cells
    ils_load_manifest $manifest
    set res {}
    foreach c [dict keys $corners] {
        set f [file join $out hyst_$c.result]
        if {![file exists $f]} { puts "FAIL no $f (tclsh scripts/sim/hysteresis.tcl BUILD $c ...)"; exit 1 }
        dict set res $c [ils_read $f]
    }
    set L {}
    lappend L "# Hysteresis of the Schmitt-trigger cells (specification S12.1)" ""
    lappend L "Written by \`scripts/sim/hysteresis.tcl report\` (\`make hysteresis\`, part of \`make test\`) from one ngspice run per corner; every cell post-extraction (R+C), the kit controls extracted from the kit's own layouts exactly as ours, 10 fF on every output, models \`libs.tech/combined/sky130.lib.spice\`. DC: the input swept up then down in 2 mV steps; VT+ and VT- are the inputs where the output crosses VDD/2. The bound asked of our cells is target \`schmitt_hysteresis\` (VT+ - VT- >= 0.10 VDD at every corner, \`reports/unmet.md\` if missed); the bench fails if a kit control shows more than 1 % of VDD." ""
    lappend L "The installed hd library has no Schmitt cell: its LEF, Liberty, SPICE and CDL (\`libs.ref/sky130_fd_sc_hd/{lef,lib,spice,cdl}\`) hold no cell or text matching \"schmitt\" or \"hyst\" ([dict get $res tt hd_matches] matches, counted by this run). The one Schmitt input structure the kit holds is \`$io_cell\` in \`libs.ref/sky130_fd_io/spice/sky130_fd_io.spice\` (the XRES pad's hysteresis buffer: a six-transistor stage whose feedback devices, gated by the buffered output, bypass the outer device of each stack, then an inverter; g5v0d10v5 devices, L 0.5 to 1 um); it is simulated from the kit netlist on the same bench at the corner's VDD (it is meant for the 3.3 V I/O supply: at tt 3.30 V it gives [dict get $res tt io33 text])." ""
    lappend L "| corner | VDD | cell | VT+ (V) | VT- (V) | VT+ - VT- (V) | / VDD |" "|---|---|---|---|---|---|---|"
    foreach c [dict keys $corners] {
        set r [dict get $res $c]
        set tag "[dict get $corners $c model] [dict get $corners $c temp] C"
        foreach s [dict get $r order] {
            set e [dict get $r subject $s]
            if {[dict get $e vtp] eq "" || [dict get $e vtm] eq ""} {
                lappend L "| $tag | [format %.2f [dict get $r vdd]] | $s ([dict get $e kind]) | - | - | does not switch | - |"; continue
            }
            lappend L [format "| %s | %.2f | %s (%s) | %.3f | %.3f | %.3f | %.3f |" $tag [dict get $r vdd] $s [dict get $e kind] \
                [dict get $e vtp] [dict get $e vtm] [dict get $e hyst] [expr {[dict get $e hyst] / [dict get $r vdd]}]]
        }
    }
    lappend L "" "## Noisy input" "" "A ramp 0 -> VDD over [expr {$t_ramp * 1e6}] us with a [expr {$f_ripple / 1e6}] MHz sine ripple (at 0.60 V 10^4 times slower, 40 ms and 2 kHz: below threshold the kit inv_1's output near its switching point moves at about a volt per ms into 10 fF, and a faster ripple is filtered away) whose peak-to-peak is $ripple_over_band x the kit inv_1's transition band (VIH - VIL, where its DC gain is -1; near its threshold a plain inverter has no noise margin left, so a ripple wider than that band drives it through the whole band on every period). Edges: crossings of VDD/2 by the output. Our cells must give exactly 1, the kit controls at least $control_edges." ""
    lappend L "| corner | VDD | kit inv_1 band (V) | ripple p-p (V) | [join [lmap s [dict get $res tt order] {string cat $s " edges"}] { | }] |" \
        "|---|---|---|---|[string repeat ---| [llength [dict get $res tt order]]]"
    foreach c [dict keys $corners] {
        set r [dict get $res $c]
        set edges [lmap s [dict get $r order] {dict get $r subject $s edges}]
        lappend L [format "| %s %s C | %.2f | %.3f | %.3f | %s |" [dict get $corners $c model] [dict get $corners $c temp] [dict get $r vdd] \
            [dict get $r band] [dict get $r ripple_pp] [join $edges { | }]]
    }
    lappend L "" "ngspice seconds per corner (DC and transient): [join [lmap c [dict keys $corners] {format %s\ %.1f $c [dict get $res $c seconds]}] {, }]."
    set f [open $md w]; puts $f [join $L \n]; close $f
    set worst {}
    foreach cell $cells {
        lassign [hyst_smallest $res [dict keys $corners] $cell] m mc
        lappend worst [format "%s %.3f VDD (%s)" [regsub {^ils_hd__} $cell {}] $m $mc]
    }
    puts "HYSTERESIS report [ils_rel $md]: smallest VT+ - VT- per cell: [join $worst {, }]"
    exit 0
}

# ----------------------------------------------------------------- corner
if {[llength $argv] < 3} usage
set argv [lassign $argv build corner]
if {![dict exists $corners $corner]} { puts stderr "unknown corner $corner"; exit 2 }
lassign [ils_bench_args $build $argv] manifest out kitrc cells
ils_load_manifest $manifest
set build [file normalize $build]
dict with corners $corner {}
set half [expr {$vdd / 2.0}]
set pdk [ils_pdk]
set t0 [clock milliseconds]

# subjects: name kind sub ports file input output inverting
set subjects {}
set incl {}
foreach cell $cells {
    set fn [cell_function $cell]
    if {![dict exists $fn schmitt]} { puts "FAIL $cell: not declared schmitt 1 in the manifest"; exit 1 }
    set rc [file join $build rc $cell.spice]
    if {![file exists $rc]} { puts "FAIL $cell: no $rc (checks/extract_rc.sh)"; exit 1 }
    set in [dict get $fn inputs]; set outp [function_outputs $fn]
    if {[llength $in] != 1 || [llength $outp] != 1} { puts "FAIL $cell: a Schmitt cell has one input and one output"; exit 1 }
    set inv [expr {[eval_function $fn [list $in 0]] == 1}]
    lappend subjects [dict create name $cell kind ours sub $cell ports [ils_subckt_ports $rc $cell] in $in out $outp inv $inv]
    lappend incl ".include $rc"
    lassign [ils_kit $cell $fn] kit kitsub map
    if {$kitsub eq ""} { puts "FAIL $cell: no nearest kit cell to compare"; exit 1 }
    if {[lsearch -exact [lmap s $subjects {dict get $s name}] $kitsub] >= 0} continue
    set kf [file join $kitrc $kitsub.spice]
    if {![file exists $kf]} { puts "FAIL $kitsub: no $kf (checks/extract_kit_rc.sh)"; exit 1 }
    lappend subjects [dict create name $kitsub kind kit sub $kitsub ports [ils_subckt_ports $kf $kitsub] \
        in [dict get $map $in] out [dict get $map $outp] inv $inv]
    lappend incl ".include $kf"
}
if {"sky130_fd_sc_hd__inv_1" ni [lmap s $subjects {dict get $s name}]} {
    puts "FAIL the bench's band needs the kit inv_1 as a control (a Schmitt inverter's nearest kit cell)"; exit 1
}
set iotext [ils_subckt_text $io_file $io_cell]
lappend subjects [dict create name $io_cell kind kit-io sub $io_cell ports [ils_subckt_ports $io_file $io_cell] \
    in in_h out out_h inv 0]

# one instance per subject on input node `a`; column i+1 of the data is
# subject i's output
proc hyst_instances {subjects shared} {
    global cload
    set d {}; set vecs {}; set i 0
    foreach s $subjects {
        set nodes {}
        foreach p [dict get $s ports] {
            if {$p eq [dict get $s in]} { lappend nodes [expr {$shared ? "a" : "a$i"}]
            } elseif {$p eq [dict get $s out]} { lappend nodes y$i
            } elseif {[string toupper $p] in {VPWR VPB VCC_IO}} { lappend nodes vdd
            } elseif {[string toupper $p] in {VGND VNB VSSD}} { lappend nodes 0
            } else { error "[dict get $s name]: pin $p has no place on the bench" }
        }
        lappend d "xs$i [join $nodes] [dict get $s sub]" "cl$i y$i 0 $cload"
        lappend vecs v(y$i)
        incr i
    }
    return [list $d $vecs]
}
# DC: each subject its own input (swept alone; the others rest at 0, where
# each has one state), so that the Newton restarts at one cell's snap
# (gmin stepping re-solves the whole circuit) cannot flip another cell
# sitting in its bistable band; transient: one shared input
lassign [hyst_instances $subjects 0] inst vecs
lassign [hyst_instances $subjects 1] inst_tran -
proc hyst_head {title} {
    global pdk model temp vdd incl iotext
    return [list "* $title (generated by scripts/sim/hysteresis.tcl)" \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $model" \
        ".option [ils_spice_options]" ".temp $temp" {*}$incl $iotext "vdd vdd 0 $vdd"]
}

set fails {}
# hd library: any cell or text naming a Schmitt trigger or hysteresis?
set hd [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set hd_matches 0
foreach sub {lef lib spice cdl} {
    foreach f [glob -nocomplain -directory [file join $hd $sub] *] {
        incr hd_matches [regexp -all -nocase {schmitt|hyst} [ils_read $f]]
    }
}

# 1. DC up and down
set dup [file join $out hyst_${corner}_up]; set ddn [file join $out hyst_${corner}_down]
set d [hyst_head "hysteresis DC bench, corner $corner: $model $temp C, VDD $vdd V"]
for {set i 0} {$i < [llength $subjects]} {incr i} {
    file delete -force $dup$i.data $ddn$i.data
    lappend d "vin$i a$i 0 0"
}
lappend d {*}$inst
# the I/O cell in its own domain too (3.3 V), at the nominal corner only:
# a second instance on its own supply and input, swept on its own
set io33 ""
if {$corner eq "tt"} {
    set d33 [file join $out hyst_${corner}_io33.data]; file delete -force $d33.up $d33.down
    lappend d "vio vio 0 3.3" "vaio aio 0 0" "xio33 aio yio33 vio 0 $io_cell" "clio33 yio33 0 $cload"
}
lappend d ".control" {*}[ngspice_control] "set wr_singlescale" "set wr_vecnames"
set i 0
foreach s $subjects {
    set st [expr {[dict get $s kind] eq "kit-io" ? $io_step : $dc_step}]
    lappend d "dc vin$i 0 $vdd $st" "wrdata $dup$i.data v(y$i)" "dc vin$i $vdd 0 -$st" "wrdata $ddn$i.data v(y$i)"
    incr i
}
if {$corner eq "tt"} {
    lappend d "dc vaio 0 3.3 $io_step" "wrdata $d33.up v(yio33)" "dc vaio 3.3 0 -$io_step" "wrdata $d33.down v(yio33)"
}
lappend d "echo BENCH DONE" ".endc" ".end"
set deck [file join $out hyst_${corner}_dc.spice]
ils_write $deck [join $d \n]\n
lappend fails {*}[hyst_run $deck [file join $out hyst_${corner}_dc.log]]
set ncol [expr {[llength $vecs] + 1}]
set res [dict create corner $corner model $model temp $temp vdd $vdd hd_matches $hd_matches order [lmap s $subjects {dict get $s name}]]
set vil ""; set vih ""
if {![llength $fails]} {
    set i 0
    foreach s $subjects {
        if {[catch {set up [hyst_data $dup$i.data 2]; set dn [hyst_data $ddn$i.data 2]} msg]} { lappend fails $msg; break }
        set vtp [hyst_cross $up 1 $half]
        set vtm [hyst_cross $dn 1 $half]
        set h [expr {$vtp ne "" && $vtm ne "" ? $vtp - $vtm : ""}]
        dict set res subject [dict get $s name] [dict create kind [dict get $s kind] vtp $vtp vtm $vtm hyst $h]
        if {[dict get $s name] eq "sky130_fd_sc_hd__inv_1"} { lassign [hyst_band $up 1] vil vih }
        switch [dict get $s kind] {
            ours {
                if {$h eq ""} { lappend fails "[dict get $s name]: output never crosses VDD/2"
                } elseif {$h <= $control_hyst * $vdd} {
                    lappend fails [format "%s: hysteresis %.4f V, not above %.0f %% of VDD (what the bench gives a plain inverter)" [dict get $s name] $h [expr {100 * $control_hyst}]]
                }
            }
            kit {
                if {$h eq ""} { lappend fails "[dict get $s name]: output never crosses VDD/2"
                } elseif {abs($h) > $control_hyst * $vdd} {
                    lappend fails [format "%s (control): hysteresis %.4f V, over %.0f %% of VDD: the bench makes hysteresis" [dict get $s name] $h [expr {100 * $control_hyst}]]
                }
            }
        }
        incr i
    }
    if {$vil eq "" || $vih eq ""} { lappend fails "kit inv_1: no point of gain -1 on the up sweep" }
    if {$corner eq "tt"} {
        if {[catch {set u33 [hyst_data $d33.up 2]; set n33 [hyst_data $d33.down 2]} msg]} { lappend fails $msg } else {
            set a [hyst_cross $u33 1 1.65]; set b [hyst_cross $n33 1 1.65]
            set io33 [expr {$a ne "" && $b ne "" ? [format "VT+ %.3f V, VT- %.3f V, hysteresis %.3f V" $a $b [expr {$a - $b}]] : "no switching"}]
        }
    }
}
dict set res io33 [dict create text $io33]

# 2. noisy input: ripple from the kit inv_1's band at this corner
if {![llength $fails]} {
    set band [expr {$vih - $vil}]
    set pp [expr {$ripple_over_band * $band}]
    dict set res band $band; dict set res vil $vil; dict set res vih $vih; dict set res ripple_pp $pp
    set dt [file join $out hyst_${corner}_tran.data]; file delete -force $dt
    set d [hyst_head "noisy-input bench, corner $corner: $model $temp C, VDD $vdd V, ripple $pp V p-p"]
    set tr [expr {$t_ramp * $tscale}]; set fr [expr {$f_ripple / $tscale}]
    dict set res t_ramp $tr; dict set res f_ripple $fr
    lappend d [format "ba a 0 V = %g*min(time/%g, 1) + %g*sin(6.283185307*%g*time)" $vdd $tr [expr {$pp / 2}] $fr] {*}$inst_tran \
        ".control" {*}[ngspice_control] "set wr_singlescale" "set wr_vecnames" \
        [format "tran %g %g 0 %g" [expr {0.2e-9 * $tscale}] $tr [expr {1e-9 * $tscale}]] "wrdata $dt v(a) [join $vecs]" "echo BENCH DONE" ".endc" ".end"
    set deck [file join $out hyst_${corner}_tran.spice]
    ils_write $deck [join $d \n]\n
    lappend fails {*}[hyst_run $deck [file join $out hyst_${corner}_tran.log]]
    if {![llength $fails]} {
        if {[catch {set trows [hyst_data $dt [expr {$ncol + 1}]]} msg]} { lappend fails $msg } else {
            set i 0
            foreach s $subjects {
                set n [hyst_edges $trows [expr {$i + 2}] $half]
                dict set res subject [dict get $s name] edges $n
                switch [dict get $s kind] {
                    ours { if {$n != 1} { lappend fails "[dict get $s name]: $n output edges on the noisy ramp, want exactly 1" } }
                    kit  { if {$n < $control_edges} { lappend fails "[dict get $s name] (control): $n output edges on the noisy ramp, fewer than $control_edges: the ripple tests nothing" } }
                }
                incr i
            }
        }
    }
}
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
dict set res seconds $secs
dict set res fails $fails
ils_write [file join $out hyst_$corner.result] $res\n
foreach m $fails { puts "FAIL hysteresis $corner: $m" }
set parts {}
if {[dict exists $res subject]} {
    dict for {s e} [dict get $res subject] {
        set h [dict get $e hyst]
        lappend parts [format "%s %s%s" [regsub {^sky130_fd_(sc_hd|io)__} [regsub {^ils_hd__} $s {}] {kit }] \
            [expr {$h eq "" ? "no switching" : [format "%.3f V" $h]}] [expr {[dict exists $e edges] ? " [dict get $e edges] edges" : ""}]]
    }
}
puts [format "HYSTERESIS %s (%s %d C, %.2f V): VT+ - VT-: %s; ripple %s V p-p; %d failures, %.1f s" $corner $model $temp $vdd \
    [join $parts {, }] [expr {[dict exists $res ripple_pp] ? [format %.3f [dict get $res ripple_pp]] : "-"}] [llength $fails] $secs]
exit [expr {[llength $fails] > 0}]
