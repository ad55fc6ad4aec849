# The leakage study's report, from scripts/study/run.sh's
# results.  Usage: tclsh scripts/study/report.tcl BUILD REPORTS
#   Reads BUILD/study/device/{tt,ss}.tsv and BUILD/study/cells (variants.tsv,
#   cells/*.dict, sim/*/CORNER.result, vmin/vmin.result, ss_rejected.txt).
#   Writes REPORTS/leakage_study.md, REPORTS/leakage_study_device.svg
#   (device off current against L, tt and ss) and
#   REPORTS/leakage_study_cells.svg (each family's mean cell leakage against
#   L per device subset, tt and ss).  Exit 1 if a result is missing.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sim common.tcl]
source [file join $here svg.tcl]
source [file join $here report_lib.tcl]
lassign $argv build reports
if {$reports eq ""} { puts stderr "usage: tclsh scripts/study/report.tcl BUILD REPORTS"; exit 2 }
set S [file join $build study]; set C [file join $S cells]
# the library's cells (cells/cells.tcl): an lp variant is looked for among
# these only, never among a part's variants (std__*, lp__*)
ils_load_manifest
set library [dict keys $::declared]
# every part's manifest (each holds the library, then its variants)
foreach part [list $C [file join $S lp] [file join $S std]] {
    if {[file exists [file join $part manifest.tcl]]} { ils_load_manifest [file join $part manifest.tcl] }
}
# the library as declared now (a part's copy may be older)
ils_load_manifest
set edges {0.18 0.25 0.5}
set colors {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b #e377c2 #17becf}

# --- device level -----------------------------------------------------------
set dev [dict create]
set rejected [dict create]
set absurd [dict create]
foreach corner {tt ss} {
    foreach r [tsv [file join $S device $corner.tsv]] {
        set key "[dict get $r type] W=[format %g [dict get $r w_um]]"
        if {[dict get $r leak_A] eq "rejected"} { dict lappend rejected $corner "$key L=[dict get $r l_um]"; continue }
        # an off current over 1 nA is no leakage but a model failure (pfet
        # W=0.42 at ss, L 0.40 to 0.42: microamps): listed, kept off the curve
        if {[dict get $r leak_A] > 1e-9} {
            dict lappend absurd $corner "$key L=[dict get $r l_um]: [format %.3g [expr {[dict get $r leak_A] * 1e6}]] uA"
            continue
        }
        set pts [expr {[dict exists $dev $corner $key] ? [dict get $dev $corner $key] : {}}]
        dict set dev $corner $key [concat $pts [list [dict get $r l_um] [dict get $r leak_A]]]
    }
}
# the shape of a curve: monotone, or where it turns
proc verdict {pts} {
    set ls {}; set vs {}
    foreach {l v} $pts { lappend ls $l; lappend vs $v }
    set min [tcl::mathfunc::min {*}$vs]; set imin [lsearch -exact $vs $min]
    set lmin [lindex $ls $imin]
    set ups 0; set downs 0
    for {set i 1} {$i < [llength $vs]} {incr i} {
        if {[lindex $vs $i] > [lindex $vs [expr {$i - 1}]] * 1.02} { incr ups } elseif {[lindex $vs $i] < [lindex $vs [expr {$i - 1}]] * 0.98} { incr downs }
    }
    set gain [expr {[lindex $vs 0] / $min}]
    set edge [expr {[lsearch -exact {0.18 0.25 0.50 0.5} $lmin] >= 0 ? " (a bin edge)" : ""}]
    if {$ups == 0} {
        return [format "falls all the way: %.1fx lower at L = %s than at 0.15" $gain $lmin]
    } elseif {$imin == [llength $vs] - 1} {
        return [format "lowest at L = %s, %.1fx lower than at 0.15, but rises in %d of %d steps on the way" $lmin $gain $ups [expr {[llength $vs] - 1}]]
    }
    return [format "lowest at L = %s%s, %.1fx lower than at 0.15, then rises again to %.1fx of it at %s" $lmin $edge $gain \
        [expr {[lindex $vs end] / $min}] [lindex $ls end]]
}
set panels {}
foreach corner {tt ss} {
    set series {}; set k 0
    dict for {key pts} [dict get $dev $corner] {
        lappend series [dict create name $key color [lindex $colors $k] dash [expr {[string match nfet* $key] ? "5 3" : ""}] points $pts]
        incr k
    }
    lappend panels [dict create title [dict get {tt "tt, 25 C, 1.80 V" ss "ss, 100 C, 1.60 V"} $corner] \
        xlabel "L (um)" ylabel "off current (A), no junctions" series $series]
}
svg_plot [file join $reports leakage_study_device.svg] \
    "One off device against L (sky130_fd_pr__nfet_01v8 dashed, pfet_01v8_hvt solid)" $panels $edges

# --- cell level -------------------------------------------------------------
# each cell-level part may be missing from a partial run (a part's
# directory without variants.tsv): its section then says so, and the run
# is not the whole study (scripts/study/run.sh runs every part)
proc have_part {dir} { file exists [file join $dir variants.tsv] }
# a part's notes (DIR/notes.md, written by whoever assembled the run, e.g.
# which results were taken from an earlier run), printed in its section
proc part_notes {o dir} {
    set f [file join $dir notes.md]
    if {[file exists $f]} { puts $o "[string trim [ils_read $f]]\n" }
}
set parts_missing {}
if {![have_part $C]} { lappend parts_missing "the long-L variants ($C)" }
set variants [expr {[have_part $C] ? [tsv [file join $C variants.tsv]] : {}}]
# the results of one part of the study (a cells.sh directory) into the
# globals R (sim results by corner and session), V (lowest supply) and
# ssrej (variants not run at ss)
proc load_results {dir} {
    global R V ssrej
    set R [dict create]
    foreach f [glob -nocomplain [file join $dir sim * *.result]] {
        set r [ils_read $f]
        dict set R [dict get $r corner] [file tail [file dirname $f]] $r
    }
    set ssrej [expr {[file exists [file join $dir ss_rejected.txt]] ? [split [string trim [ils_read [file join $dir ss_rejected.txt]]] \n] : {}}]
    # the lowest supply: one session per family (scripts/study/cells.sh);
    # a session with a failure (an ngspice convergence message) gives no
    # figure to any of its cells, which the tables say
    set V [dict create subject {}]
    set ::vmin_failed {}
    set files [glob -nocomplain [file join $dir vmin * vmin.result]]
    if {![llength $files]} { puts "FAIL: no [file join $dir vmin * vmin.result]"; exit 1 }
    foreach f $files {
        set r [ils_read $f]
        if {[llength [dict get $r fails]] || ![dict exists $r subject]} {
            lappend ::vmin_failed [file tail [file dirname $f]]
            continue
        }
        dict for {c d} [dict get $r subject] { dict set V subject $c $d }
    }
}
if {[have_part $C]} { load_results $C }
set lef [ils_read [file join [ils_pdk] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
proc kit_area {kit} {
    regexp "MACRO sky130_fd_sc_hd__$kit\\s.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $::lef -> w h
    expr {$w * $h}
}
# the lowest supply of CELL of family FAM and its reference
# (scripts/study/report_lib.tcl): a cell no kit cell matches against its
# kit network, as target vmin_lp judges it
proc vmin_of {cell fam} {
    study_vmin_ref $::V $::kitnet_vmin $cell $fam [dict get [cell_function $cell] kit]
}
# the kit networks' lowest supply (scripts/kitnet.tcl step 6); kitnet_vmin_why
# says why there is none
set kitnet_vmin_file [file join $build kitnet vmin vmin.result]
if {![file exists $kitnet_vmin_file]} {
    set kitnet_vmin {}
    set kitnet_vmin_why "no [ils_rel $kitnet_vmin_file] (scripts/kitnet.tcl, make test's check 70_kitnet)"
} elseif {[catch {study_kitnet_vmin [ils_read $kitnet_vmin_file] [ils_rel $kitnet_vmin_file]} r]} {
    puts "FAIL: $r"; exit 1
} else {
    lassign $r kitnet_vmin kitnet_vmin_why
}
proc build_error {dir c} { study_build_error [file join $dir log] $c [ils_rel [file join $dir log]] }
proc fmt {x f} { if {$x eq ""} { return - }; format $f $x }
# one point's figures in a sentence: goals, leakage ratios, lowest supply
# against its reference, area
proc point_text {e} {
    set tt [dict get $e tt]; set ss [dict get $e ss]
    format "%d of 4 goals; tt %s, ss %s of the kit cell, lowest supply %s mV vs %s (%s), area %s" \
        [dict get $e goals] \
        [expr {$tt eq "" ? "-" : [fmt [dict get $tt ratio] %.2fx]}] [expr {$ss eq "" ? "-" : [fmt [dict get $ss ratio] %.2fx]}] \
        [fmt [dict get $e vmin] %s] [fmt [dict get $e vmin_kit] %s] \
        [expr {[dict get $e vmin_ref] eq "" ? "no reference" : [dict get $e vmin_ref]}] \
        [expr {[dict exists $e area_ratio] ? [format %.2fx [dict get $e area_ratio]] : "-"}]
}
# one row of a family's table (the long-L and the size sections): its
# first two columns C1 C2, then sites, area, leakage and delay ratios,
# lowest supply, goals met and notes (NOTBUILT when not built, the models'
# rejection at ss, VNOTE, each corner's first failure)
proc study_row {o c1 c2 e notbuilt vnote} {
    set notes {}
    if {![dict get $e built]} { lappend notes $notbuilt }
    if {[dict get $e name] in $::ssrej} { lappend notes "not simulated at ss: the models reject a size" }
    if {$vnote ne ""} { lappend notes $vnote }
    foreach corner {tt ss} {
        set x [dict get $e $corner]
        if {$x ne "" && [llength [dict get $x fails]]} { lappend notes "$corner: [lindex [dict get $x fails] 0]" }
    }
    set tt [dict get $e tt]; set ss [dict get $e ss]
    puts $o [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s | %s | %d/4 | %s |" \
        $c1 $c2 [expr {[dict exists $e sites] ? [dict get $e sites] : "-"}] \
        [expr {[dict exists $e area_ratio] ? [format %.2f [dict get $e area_ratio]] : "-"}] \
        [expr {$tt eq "" ? "-" : [fmt [expr {[dict get $tt leak] * 1e12}] %.3f]}] [expr {$tt eq "" ? "-" : [fmt [dict get $tt ratio] %.2f]}] \
        [expr {$ss eq "" ? "-" : [fmt [expr {[dict get $ss leak] * 1e12}] %.3f]}] [expr {$ss eq "" ? "-" : [fmt [dict get $ss ratio] %.2f]}] \
        [expr {$tt eq "" ? "-" : [fmt [dict get $tt dratio] %.2f]}] \
        "[fmt [dict get $e vmin] %s] ([fmt [dict get $e vmin_kit] %s])" [dict get $e goals] [join $notes {; }]]
}

set rows {}
foreach fam [lsort -unique [lmap v $variants {dict get $v family}]] {
    lappend rows [dict create name $fam family $fam subset "(base)" l 0.15]
    foreach v $variants {
        if {[dict get $v family] eq $fam} { lappend rows [dict create name [dict get $v name] family $fam subset [dict get $v subset] l [dict get $v l_um]] }
    }
}
# the figures of one row (name family ...) built in DIR: sites, area
# against the kit reference, leakage and delay per corner, lowest supply,
# and the lp goals met
proc entry {dir row} {
    set c [dict get $row name]
    set df [file join $dir cells $c.dict]
    set fn [cell_function $c]
    set kit [dict get $fn kit]
    set e [dict merge $row [dict create kit $kit built [file exists $df]]]
    if {[file exists $df]} {
        set d [ils_read $df]
        dict set e sites [dict get $d sites]
        dict set e area_ratio [expr {[dict get $d width] * 2.72 / [kit_area $kit]}]
        # a cell no kit cell matches: its reference is the kit network
        # (reports/kitnet.tsv, specification S1.2), as target kitnet_area_lp has it
        set fam [dict get $row family]
        if {[dict exists $::kitnet_sites $fam]} {
            dict set e area_ratio [expr {double([dict get $d sites]) / [dict get $::kitnet_sites $fam]}]
            dict set e area_ref "kit network"
        }
    }
    foreach corner {tt ss} {
        set f [figures $corner $c]
        if {$f eq ""} { dict set e $corner ""; continue }
        lassign $f o k d kd fails
        dict set e $corner [dict create leak $o ratio [expr {$o ne "" && $k ne "" ? $o / $k : ""}] \
            delay $d dratio [expr {$d ne "" && $kd ne "" ? $d / $kd : ""}] fails $fails]
    }
    lassign [vmin_of $c [dict get $row family]] vo vk vref
    dict set e vmin $vo; dict set e vmin_kit $vk; dict set e vmin_ref $vref
    # the lp goals as first set (specification S4.4, S4.7, S5.2)
    set goals 0
    foreach {ok} [list \
        [expr {[dict get $e tt] ne "" && [dict get $e tt ratio] ne "" && [dict get $e tt ratio] <= 0.25}] \
        [expr {[dict get $e ss] ne "" && [dict get $e ss ratio] ne "" && [dict get $e ss ratio] <= 1.0}] \
        [expr {$vo ne "" && $vk ne "" && $vo - $vk <= 25}] \
        [expr {[dict exists $e area_ratio] && [dict get $e area_ratio] <= 1.5}]] { incr goals $ok }
    dict set e goals $goals
    return $e
}
# the kit networks' sites of the cells no kit cell matches
set kitnet_sites [dict create]
if {[file exists [file join $reports kitnet.tsv]]} {
    foreach r [tsv [file join $reports kitnet.tsv]] { dict set kitnet_sites [dict get $r cell] [dict get $r sites] }
}
set table {}
foreach row $rows { lappend table [entry $C $row] }

# plot: per family, mean leakage / kit extracted against L per subset
set panels {}
foreach corner {tt ss} {
    foreach fam [lsort -unique [lmap e $table {dict get $e family}]] {
        set series {}; set k 0
        foreach sub [lsort -unique [lmap e $table {expr {[dict get $e family] eq $fam && [dict get $e subset] ne "(base)" ? [dict get $e subset] : [continue]}}]] {
            set pts {}
            foreach e $table {
                if {[dict get $e family] ne $fam} continue
                if {[dict get $e subset] ne $sub && !([dict get $e subset] eq "(base)")} continue
                set x [dict get $e $corner]
                lappend pts [dict get $e l] [expr {$x eq "" ? "" : [dict get $x ratio]}]
            }
            set srt {}
            foreach {l v} $pts { lappend srt [list $l $v] }
            set pts [concat {*}[lsort -real -index 0 $srt]]
            lappend series [dict create name $sub color [lindex $colors $k] points $pts]
            incr k
        }
        lappend panels [dict create title "[regsub {^ils_hd__} $fam {}], $corner" xlabel "L of the subset (um)" \
            ylabel "mean leakage / kit cell extracted" series $series]
    }
}
# one plot per corner, a panel per family (three a row)
if {[llength $table]} {
    set nfam [expr {[llength $panels] / 2}]
    svg_plot [file join $reports leakage_study_cells_tt.svg] "Cell leakage against L, tt 25 C (ours / kit cell extracted)" [lrange $panels 0 [expr {$nfam - 1}]] $edges
    svg_plot [file join $reports leakage_study_cells_ss.svg] "Cell leakage against L, ss 100 C (ours / kit cell extracted)" [lrange $panels $nfam end] $edges
}

# --- the report -------------------------------------------------------------
set o [open [file join $reports leakage_study.md] w]
puts $o "# Leakage study: the long-L option\n"
puts $o "Generated by \`make study\` (scripts/study/run.sh, scripts/study/report.tcl); not part of"
puts $o "\`make test\`. Models \`libs.tech/combined/sky130.lib.spice\`, gmin 1e-15, tt 25 C 1.80 V"
puts $o "and ss 100 C 1.60 V. The models are binned in L at 0.15, 0.18, 0.25 and 0.5 um"
puts $o "(and in W at 0.42, 0.55, 1.0 um): each bin has its own parameters.\n"
puts $o "## One device against L\n"
puts $o "scripts/study/device_leak.tcl: one off sky130_fd_pr__nfet_01v8 (D at VDD, G S B at 0)"
puts $o "and one off pfet_01v8_hvt (S B G at VDD, D at 0; current out of S and B), no junction"
puts $o "areas, L from 0.15 to 0.50 um in 0.01 steps, at the widths the cells use.\n"
puts $o "!\[off current against L\](leakage_study_device.svg)\n"
puts $o "| device | corner | 0.15 | 0.18 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.50 | pA; the shape of the curve |"
puts $o "|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner {tt ss} {
    dict for {key pts} [dict get $dev $corner] {
        set row "| $key | $corner"
        foreach l {0.15 0.18 0.20 0.25 0.30 0.35 0.40 0.50} {
            set v "-"
            foreach {x y} $pts { if {abs($x - $l) < 1e-6} { set v [format %.3g [expr {$y * 1e12}]] } }
            if {$v eq "-" && [dict exists $rejected $corner] && [lsearch -glob [dict get $rejected $corner] "$key L=[format %.2f $l]"] >= 0} { set v "rejected" }
            if {$v eq "-" && [dict exists $absurd $corner] && [lsearch -glob [dict get $absurd $corner] "$key L=[format %.2f $l]:*"] >= 0} { set v "(uA)" }
            append row " | $v"
        }
        puts $o "$row | [verdict $pts] |"
    }
}
foreach corner {tt ss} {
    if {[dict exists $absurd $corner]} {
        puts $o "\nAt $corner the models give microamps, not leakage, for: [join [dict get $absurd $corner] {, }] (left off the curve and the shape)."
    }
    if {[dict exists $rejected $corner]} {
        puts $o "\nAt $corner the models reject (BSIM4 parameter check, fatal): [join [dict get $rejected $corner] {, }]."
    }
}
puts $o "\n## Cells against L and device subset\n"
if {![have_part $C]} {
    puts $o "**Not measured in this run** (no $C): \`make study\` (scripts/study/run.sh) measures it.\n"
}
if {[have_part $C]} {
    puts $o "scripts/study/variants.tcl: each cell that has an lp variant, with the long-L option on"
    puts $o "a device subset (all, nfet, pfet, and the pfets of one stage of a two-stage cell) at"
    puts $o "L = 0.18, 0.25, 0.35 and 0.5 um, each built by ilsynth, extracted and simulated with the"
    puts $o "library's own benches (scripts/sim/sim.tcl, scripts/sim/vmin.tcl) against the nearest"
    puts $o "kit cell extracted like ours. Widths are the schematic's here (the size option's"
    puts $o "sweep below varies W and L per device type). Leakage: mean over input states, ours"
    puts $o "over the kit cell's; delay: mean over the arcs at 10 fF, ours over the kit cell's;"
    puts $o "lowest supply: tt, 25 mV steps. Goals of an lp variant (as first set, specification S4.4, S4.7, S5.2): tt <= 0.25x, ss <="
    puts $o "1.0x, lowest supply <= kit + 25 mV, area <= 1.5x; \"goals\" counts those met.\n"
    # the families of this run against every base of a declared lp variant
    set lpbases {}
    foreach n $library { if {[dict exists $::declared $n base] && [dict get $::declared $n base] ni $lpbases} { lappend lpbases [dict get $::declared $n base] } }
    set ran [lsort -unique [lmap v $variants {dict get $v family}]]
    set notrun [lmap b $lpbases {expr {$b in $ran ? [continue] : [regsub {^ils_hd__} $b {}]}}]
    if {[llength $notrun]} {
        puts $o "**Not in this run:** [join $notrun {, }] (this run took [join [lmap b $ran {regsub {^ils_hd__} $b {}}] {, }]: \`scripts/study/variants.tcl NETLISTDIR OUTDIR FAMILY ...\` limits it).\n"
    }
    part_notes $o $C
    puts $o "!\[cell leakage against L, tt\](leakage_study_cells_tt.svg)\n"
    puts $o "!\[cell leakage against L, ss\](leakage_study_cells_ss.svg)\n"
}
foreach fam [lsort -unique [lmap e $table {dict get $e family}]] {
    puts $o "### [regsub {^ils_hd__} $fam {}] (kit [dict get [cell_function $fam] kit])\n"
    puts $o "| subset | L um | sites | area / kit | tt leak pA | tt / kit | ss leak pA | ss / kit | tt delay / kit | lowest supply mV (kit) | goals | notes |"
    puts $o "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach e $table {
        if {[dict get $e family] ne $fam} continue
        study_row $o [dict get $e subset] [dict get $e l] $e \
            "not built: [build_error $C [dict get $e name]]" {}
    }
    # the best point: most goals, then lowest tt, then lowest ss ratio
    set cand {}
    foreach e $table {
        if {[dict get $e family] ne $fam || [dict get $e subset] eq "(base)"} continue
        set t [expr {[dict get $e tt] eq "" || [dict get $e tt ratio] eq "" ? 1e9 : [dict get $e tt ratio]}]
        set s [expr {[dict get $e ss] eq "" || [dict get $e ss ratio] eq "" ? 1e9 : [dict get $e ss ratio]}]
        lappend cand [list [expr {-[dict get $e goals]}] [expr {max($t / 0.25, $s)}] $e]
    }
    set best [lindex [lsort -index 0 -integer [lsort -index 1 -real $cand]] 0 2]
    puts $o [format "\nBest point: %s at L = %s (%s)." [dict get $best subset] [dict get $best l] [point_text $best]]
    puts $o ""
}

# --- the lp sizes: W and L per device type -----------------------------------
set L [file join $S lp]
set lpdev [dict create]
foreach corner {tt ss} {
    foreach r [tsv [file join $S lp_device $corner.tsv]] {
        if {[dict get $r leak_A] eq "rejected"} continue
        dict set lpdev $corner "[dict get $r type] W=[format %g [dict get $r w_um]]" [format %.2f [dict get $r l_um]] [dict get $r leak_A]
    }
}
load_results $L
set lptable {}
foreach v [tsv [file join $L variants.tsv]] { dict set lpvar [dict get $v family] 1 }
foreach fam [dict keys $lpvar] {
    lappend lptable [entry $L [dict create name $fam family $fam pfet "(base)" nfet "(base)"]]
    foreach v [tsv [file join $L variants.tsv]] {
        if {[dict get $v family] eq $fam} { lappend lptable [entry $L [dict create name [dict get $v name] family $fam pfet [dict get $v pfet] nfet [dict get $v nfet] size [dict get $v size]]] }
    }
}
puts $o "## The lp sizes: W and L per device type\n"
puts $o "The models are binned in W as well as L, and the bins differ more than the trend"
puts $o "(scripts/study/lp_sweep.sh, scripts/study/lp_variants.tcl). One off device, as above, at"
puts $o "the widths of the bins, pA (no junction areas):\n"
set lcols {0.15 0.18 0.20 0.22 0.25 0.28 0.30 0.35}
puts $o "| device | corner | [join $lcols { | }] |"
puts $o "|---|---|[string repeat ---| [llength $lcols]]"
foreach corner {tt ss} {
    foreach key [lsort -command {apply {{a b} {
            regexp {^(\S+) W=(\S+)$} $a - ta wa; regexp {^(\S+) W=(\S+)$} $b - tb wb
            expr {$ta ne $tb ? [string compare $ta $tb] : ($wa < $wb ? -1 : ($wa > $wb ? 1 : 0))}}}} [dict keys [dict get $lpdev $corner]]] {
        set row "| $key | $corner"
        foreach l $lcols {
            append row " | " [expr {[dict exists $lpdev $corner $key $l] ? [format %.3g [expr {[dict get $lpdev $corner $key $l] * 1e12}]] : "-"}]
        }
        puts $o "$row |"
    }
}
# the two gains, from the device table: the pfet's over L (W = 1.0: does it
# fall at every step up to 0.25?) and the nfet's at L = 0.18 (W = 0.42:
# against its neighbours 0.01 um either side)
proc lpdev_at {corner key l} { dict get $::lpdev $corner $key [format %.2f $l] }
set pk "pfet W=1"; set nk "nfet W=0.42"; set pn "pfet W=0.42"
set pls [lsort -real [lmap l [dict keys [dict get $lpdev tt $pk]] {expr {$l <= 0.25 + 1e-9 ? $l : [continue]}}]]
set falls 1
foreach l0 [lrange $pls 0 end-1] l1 [lrange $pls 1 end] { if {[lpdev_at tt $pk $l1] >= [lpdev_at tt $pk $l0]} { set falls 0 } }
puts $o [format "\nA pfet_01v8_hvt of W = 1.0 leaks %.0fx less at L = 0.25 than at 0.15 at tt (%.0fx at ss), %s, then more again past the 0.25 bin edge (%.1fx of it at 0.35, tt); at W = 0.42 the same L gains %.1fx. An nfet_01v8 of W = 0.42 leaks least at exactly L = 0.18, the first point of the 0.18 bin: %.1fx less than at 0.15 at tt and %.1fx at ss, and at ss %.0fx more only 0.01 um longer (L = 0.19); a wider nfet at L = 0.18 leaks %.0fx to %.0fx more at ss." \
    [expr {[lpdev_at tt $pk 0.15] / [lpdev_at tt $pk 0.25]}] [expr {[lpdev_at ss $pk 0.15] / [lpdev_at ss $pk 0.25]}] \
    [expr {$falls ? "falling at every 0.01 um step from 0.15 to 0.25 (a smooth trend inside the bins)" : "not falling at every step from 0.15 to 0.25"}] \
    [expr {[lpdev_at tt $pk 0.35] / [lpdev_at tt $pk 0.25]}] [expr {[lpdev_at tt $pn 0.15] / [lpdev_at tt $pn 0.25]}] \
    [expr {[lpdev_at tt $nk 0.15] / [lpdev_at tt $nk 0.18]}] [expr {[lpdev_at ss $nk 0.15] / [lpdev_at ss $nk 0.18]}] \
    [expr {[lpdev_at ss $nk 0.19] / [lpdev_at ss $nk 0.18]}] \
    [tcl::mathfunc::min {*}[lmap k [dict keys [dict get $lpdev ss]] {expr {[string match "nfet W=*" $k] && $k ne $nk ? [lpdev_at ss $k 0.18] / [lpdev_at ss $nk 0.18] : [continue]}}]] \
    [tcl::mathfunc::max {*}[lmap k [dict keys [dict get $lpdev ss]] {expr {[string match "nfet W=*" $k] && $k ne $nk ? [lpdev_at ss $k 0.18] / [lpdev_at ss $nk 0.18] : [continue]}}]]]
puts $o "**So the pfet gain is a trend of the wide pfets' models that stops at a bin edge and"
puts $o "does not reach the narrow pfet, and the nfet gain lives in one model bin's first point:"
puts $o "every lp variant's ss figure rests on it. A modelling risk a user must know.** Silicon"
puts $o "may not follow them.\n"
puts $o "Each family (the base cell of every declared lp variant) built with the size option"
puts $o "(\`size {pfet {w W l L} nfet {w W l L}}\`: every device of the type; \"-\" keeps the"
puts $o "schematic's) and measured like the variants above. Area: against the kit cell, or"
puts $o "for a cell no kit cell matches against its kit network (reports/kitnet.md);"
puts $o "leakage and delay against the nearest kit cell extracted (maj3_1 for the threshold"
puts $o "cells, as the leakage bench has it). Lowest supply: against the kit cell measured in"
puts $o "the same session, or for a cell no kit cell matches against its kit network, as target"
puts $o "\`vmin_lp\` judges it (scripts/unmet.tcl): the network's figure from scripts/kitnet.tcl's"
puts $o "run on the same bench ([ils_rel $kitnet_vmin_file])[expr {[dict size $kitnet_vmin] ? "" : "; **not available in this run** ($kitnet_vmin_why): those cells are judged against kit maj3_1 instead, where the report differs from \`vmin_lp\`"}]."
puts $o "The reference is named in each family's heading. A long gate sits one node from its"
puts $o "contacts, licon.11 away (src/place.tcl gate_step).\n"
part_notes $o $L
foreach fam [dict keys $lpvar] {
    set lpcell [study_lp_cell $library $::declared $fam]
    set fe [lsearch -inline -index 0 -exact [lmap e $lptable {list [dict get $e name] $e}] $fam]
    set vref [expr {$fe eq "" || [dict get [lindex $fe 1] vmin_ref] eq "" ? "no reference" : [dict get [lindex $fe 1] vmin_ref]}]
    puts $o "### [regsub {^ils_hd__} $fam {}] (kit [dict get [cell_function $fam] kit][expr {[dict exists $kitnet_sites $fam] ? ", area against its kit network of [dict get $kitnet_sites $fam] sites" : ""}]; lowest supply against $vref)\n"
    puts $o "| pfet | nfet | sites | area / ref | tt leak pA | tt / kit | ss leak pA | ss / kit | tt delay / kit | lowest supply mV (ref) | goals | notes |"
    puts $o "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set cand {}
    foreach e $lptable {
        if {[dict get $e family] ne $fam} continue
        set vnote {}
        if {![dict get $e built]} {
        } elseif {[dict get $e vmin] eq ""} { set vnote "lowest supply not measured: its session drew an ngspice convergence message, alone too (build/study/lp/vmin)" } elseif {$fam in $::vmin_failed} { set vnote "lowest supply from a session of its own (its family's drew a convergence message)" }
        study_row $o [dict get $e pfet] [dict get $e nfet] $e "not built: [build_error $L [dict get $e name]]" $vnote
        set tt [dict get $e tt]; set ss [dict get $e ss]
        if {[dict get $e pfet] eq "(base)"} continue
        set t [expr {$tt eq "" || [dict get $tt ratio] eq "" ? 1e9 : [dict get $tt ratio]}]
        set ssr [expr {$ss eq "" || [dict get $ss ratio] eq "" ? 1e9 : [dict get $ss ratio]}]
        # most goals met, then the larger of the two leakage ratios to
        # their goals, then the smaller area
        lappend cand [list [expr {-[dict get $e goals]}] [expr {max($t / 0.25, $ssr)}] [expr {[dict exists $e area_ratio] ? [dict get $e area_ratio] : 1e9}] $e]
    }
    set best [lindex [lsort -index 0 -integer [lsort -index 1 -real [lsort -index 2 -real $cand]]] 0 3]
    puts $o [format "\nBest point: pfet %s, nfet %s (%s)." [dict get $best pfet] [dict get $best nfet] [point_text $best]]
    if {$lpcell ne ""} {
        set f [cell_function $lpcell]
        set decl [expr {[dict exists $f size] ? [dict get $f size] : "long_l [dict get $f long_l]"}]
        if {$decl eq [dict get $best size]} {
            puts $o [format "The library's %s is declared with \`size {%s}\`: this point." $lpcell $decl]
        } else {
            # the declared point's own figures, when the sweep holds it
            set de [lsearch -inline -index 0 -exact [lmap e $lptable {expr {[dict get $e family] eq $fam && [dict exists $e size] ? [list [dict get $e size] $e] : [continue]}}] $decl]
            puts $o [format "The library's %s is declared with \`size {%s}\`: **not this point** (%s)." $lpcell $decl \
                [expr {$de eq "" ? "the sweep holds no such point" : "the declared point: [point_text [lindex $de 1]]"}]]
        }
    }
    puts $o ""
}

# --- the standard cells at L = 0.18 (report only) ---------------------------
set T [file join $S std]
puts $o "## The standard cells at L = 0.18 (report only)\n"
if {![have_part $T]} {
    puts $o "**Not measured in this run** (no $T): \`make study\` (scripts/study/run.sh) measures it:"
    puts $o "scripts/study/std_variants.tcl declares every standard cell with every device at L = 0.18,"
    puts $o "and scripts/study/cells.sh builds and measures them beside the cells as built."
    close $o
    puts "STUDY report: part missing: $T -> [file join $reports leakage_study.md]"
    exit 0
}
load_results $T
part_notes $o $T
puts $o "Would every device at L = 0.18 (the nfet bin that leaks least at W = 0.42) bring the"
puts $o "standard cells to their goals, at most 0.5x the kit cell extracted at tt at no more area"
puts $o "than the kit cell (for a cell no kit cell matches, its kit network), and at most 1.0x"
puts $o "at ss (scripts/study/std_variants.tcl, the long-L option on all devices; the standard"
puts $o "cells themselves are not changed). Each cell beside its L = 0.18 variant, both built"
puts $o "and measured here.\n"
puts $o "| cell | sites | area / ref | tt / kit | ss / kit | tt delay / kit | lowest supply mV (ref) | meets tt 0.5x, ss 1.0x, area 1.0x |"
puts $o "|---|---|---|---|---|---|---|---|"
set nmet 0; set nall 0; set notbuilt {}
foreach v [tsv [file join $T variants.tsv]] {
    set b [entry $T [dict create name [dict get $v family] family [dict get $v family]]]
    set e [entry $T [dict create name [dict get $v name] family [dict get $v family]]]
    set cells {}
    foreach x [list $b $e] {
        set tt [dict get $x tt]; set ss [dict get $x ss]
        lappend cells [list [expr {[dict exists $x sites] ? [dict get $x sites] : "-"}] \
            [expr {[dict exists $x area_ratio] ? [format %.2f [dict get $x area_ratio]] : "-"}] \
            [expr {$tt eq "" ? "-" : [fmt [dict get $tt ratio] %.2f]}] [expr {$ss eq "" ? "-" : [fmt [dict get $ss ratio] %.2f]}] \
            [expr {$tt eq "" ? "-" : [fmt [dict get $tt dratio] %.2f]}] [fmt [dict get $x vmin] %s]]
    }
    set tt [dict get $e tt]; set ss [dict get $e ss]
    set ok [expr {$tt ne "" && [dict get $tt ratio] ne "" && [dict get $tt ratio] <= 0.5 &&
        $ss ne "" && [dict get $ss ratio] ne "" && [dict get $ss ratio] <= 1.0 &&
        [dict exists $e area_ratio] && [dict get $e area_ratio] <= 1.0 + 1e-9}]
    set why {}
    if {$tt eq "" || [dict get $tt ratio] eq ""} { lappend why "no tt ratio" } elseif {[dict get $tt ratio] > 0.5} { lappend why "tt" }
    if {$ss eq "" || [dict get $ss ratio] eq ""} { lappend why "no ss ratio" } elseif {[dict get $ss ratio] > 1.0} { lappend why "ss" }
    if {![dict exists $e area_ratio]} { lappend why "not built" } elseif {[dict get $e area_ratio] > 1.0 + 1e-9} { lappend why "area" }
    # a tie cell's kit cell (conb_1) is two poly resistors: no leakage to
    # compare against (the bench's kit figure is noise around 0)
    set tie [expr {[dict get [cell_function [dict get $v family]] kit] eq "conb_1"}]
    if {$tie} { set ok 0; set why [list "no ratio: the kit's conb_1 is two resistors"] }
    incr nall; incr nmet $ok
    set row "| [regsub {^ils_hd__} [dict get $v family] {}]"
    foreach i {0 1 2 3 4} { append row " | [expr {$tie && $i in {2 3} ? "-" : "[lindex $cells 0 $i] -> [lindex $cells 1 $i]"}]" }
    append row " | [lindex $cells 0 5] -> [lindex $cells 1 5] ([fmt [dict get $e vmin_kit] %s][expr {[string match "kit network*" [dict get $e vmin_ref]] ? ", [dict get $e vmin_ref]" : ""}])"
    if {![dict get $e built]} { lappend notbuilt "[dict get $e name]: [build_error $T [dict get $e name]]" }
    if {![dict get $b built]} { lappend notbuilt "[dict get $b name]: [build_error $T [dict get $b name]]" }
    append row " | [expr {$ok ? "yes" : "no ([join $why {, }])"}] |"
    puts $o $row
}
puts $o "\n$nmet of $nall standard cells would meet all three at L = 0.18 (each column: the cell as"
puts $o "built -> every device at L = 0.18). The tt gain is the pfets' (their fall from L 0.15 to"
puts $o "0.18, the trend of the pfet models above); the long gates cost a site in most cells; at ss the gain is"
puts $o "small, the extracted cells' junctions dominating. Lowest supply against the kit cell, or"
puts $o "for a cell no kit cell matches against its kit network where named (as target \`vmin_lp\`)."
foreach n $notbuilt { puts $o "\nNot built: $n." }
close $o
puts "STUDY report: [llength $table] cells, [dict size [dict get $dev tt]] device curves -> [file join $reports leakage_study.md]"
