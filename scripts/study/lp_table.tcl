# The figures of an lp sweep or lever run (a scripts/study/cells.sh
# directory), one row per cell, judged by the lp goals of cells/targets.tcl.
# Usage: tclsh scripts/study/lp_table.tcl BUILD DIR ?--reports REPORTS? ?FAMILY ...?
#   DIR: BUILD/study/lp (scripts/study/lp_sweep.sh) or BUILD/study/lp_levers
#   (scripts/study/lp_levers.sh): variants.tsv, cells/*.dict, sim/*/*.result,
#   vmin/*/vmin.result.  Prints one markdown table per family: sizes, sites,
#   area over the reference, mean leakage at tt and ss (pA) and over the
#   reference, mean delay at 10 fF over the kit cell's (tt), lowest supply
#   and its reference, and the goals met.
#   Reference: the nearest kit cell extracted like ours (its layout, the
#   bench's kitx rows), or for a cell no kit cell matches its kit network
#   (REPORTS/kitnet.tsv, default reports/: sites; leakage with its kit
#   cells extracted like ours, column extracted_leakage_A, or where the
#   table has none from the kit's SPICE netlist, which at ss reads low
#   against an extracted cell; lowest supply from
#   BUILD/kitnet/vmin/vmin.result, scripts/kitnet.tcl).
#   Goals (the lp targets of cells/targets.tcl): tt <= 0.1x, ss <= 0.5x,
#   lowest supply <= reference + 25 mV, area <= 1.25x.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] sim common.tcl]
source [file join $here report_lib.tcl]
set argv [lassign $argv build dir]
if {$dir eq ""} { puts stderr "usage: tclsh scripts/study/lp_table.tcl BUILD DIR ?--reports REPORTS? ?FAMILY ...?"; exit 2 }
set reports [file join [file dirname $here] .. reports]
if {[lindex $argv 0] eq "--reports"} { set reports [lindex $argv 1]; set argv [lrange $argv 2 end] }
set families $argv
set goal {tt 0.1 ss 0.5 vmin 25 area 1.25}
ils_load_manifest [file join $dir manifest.tcl]
set variants [tsv [file join $dir variants.tsv]]
# the sim results by corner and session
set R [dict create]
foreach f [glob -nocomplain [file join $dir sim * *.result]] {
    set r [ils_read $f]
    dict set R [dict get $r corner] [file tail [file dirname $f]] $r
}
# the lowest supply (family sessions, then cells in a session of their own)
set V [dict create subject {}]
foreach f [lsort [glob -nocomplain [file join $dir vmin * vmin.result]]] {
    set r [ils_read $f]
    if {[llength [dict get $r fails]] || ![dict exists $r subject]} continue
    dict for {c d} [dict get $r subject] { if {![dict exists $V subject $c vmin_mv]} { dict set V subject $c $d } }
}
set kitnet_vmin {}
set kf [file join $build kitnet vmin vmin.result]
if {[file exists $kf]} { lassign [study_kitnet_vmin [ils_read $kf] $kf] kitnet_vmin }
# the kit networks: sites and mean leakage per corner (reports/kitnet.tsv)
set kitnet [dict create]
set ktsv [file join $reports kitnet.tsv]
if {[file exists $ktsv]} {
    foreach r [tsv $ktsv] {
        set c [dict get $r cell]
        dict set kitnet $c sites [dict get $r sites]
        set k [dict get $r corner]
        set v [expr {[dict exists $r extracted_leakage_A] ? [dict get $r extracted_leakage_A] : [dict get $r leakage_A]}]
        dict set kitnet $c $k [concat [expr {[dict exists $kitnet $c $k] ? [dict get $kitnet $c $k] : {}}] $v]
        dict set kitnet $c what [expr {[dict exists $r extracted_leakage_A] ? "its kit cells extracted like ours" : "leakage from the kit netlist, which at ss reads low against an extracted cell"}]
    }
}
set lef [ils_read [file join [ils_pdk] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]]
proc kit_width {kit} {
    regexp "MACRO sky130_fd_sc_hd__$kit\\s.*?SIZE (\[0-9.\]+) BY" $::lef -> w
    return $w
}
proc mean {l} { expr {[llength $l] ? [tcl::mathop::+ {*}$l] / double([llength $l]) : ""} }
proc fmt {x f} { if {$x eq ""} { return - }; format $f $x }

set fams {}
foreach v $variants { if {[dict get $v family] ni $fams} { lappend fams [dict get $v family] } }
if {[llength $families]} { set fams [lmap f $fams {expr {$f in $families ? $f : [continue]}}] }
foreach fam $fams {
    set kit [dict get [cell_function $fam] kit]
    set net [dict exists $kitnet $fam]
    set ref [expr {$net ? "its kit network ([dict get $kitnet $fam sites] sites; [dict get $kitnet $fam what])" : "kit $kit extracted"}]
    puts "### [regsub {^ils_hd__} $fam {}] (reference: $ref)\n"
    # a lever run (scripts/study/lp_levers.tcl) names each point's lever and
    # gives each type's sizes; a sweep (lp_variants.tcl) its pfet and nfet size
    set lev [dict exists [lindex $variants 0] lever]
    puts "| [expr {$lev ? "lever | pfet, nfet (W/L x devices)" : "pfet | nfet"}] | sites | area / ref | tt pA | tt / ref | ss pA | ss / ref | delay / kit | lowest supply mV (ref) | goals | not met |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|---|"
    set rows [list [dict create name $fam pfet (base) nfet (base) lever (base)]]
    foreach v $variants {
        if {[dict get $v family] ne $fam} continue
        if {$lev} { dict set v nfet "[dict get $v pfet]; [dict get $v nfet]"; dict set v pfet [dict get $v lever] }
        lappend rows $v
    }
    foreach v $rows {
        set c [dict get $v name]
        set df [file join $dir cells $c.dict]
        if {![file exists $df]} {
            puts "| [dict get $v pfet] | [dict get $v nfet] | - | - | - | - | - | - | - | - | - | not built: [study_build_error [file join $dir log] $c] |"
            continue
        }
        set d [ils_read $df]
        set sites [dict get $d sites]
        set area [expr {$net ? double($sites) / [dict get $kitnet $fam sites] : [dict get $d width] / [kit_width $kit]}]
        set miss {}
        set cols {}
        set dr ""
        foreach corner {tt ss} {
            set f [figures $corner $c]
            if {$f eq ""} { lappend cols - -; lappend miss $corner; continue }
            lassign $f o k dd kd
            if {$net} { set k [mean [dict get $kitnet $fam $corner]] }
            set r [expr {$o ne "" && $k ne "" ? $o / $k : ""}]
            lappend cols [fmt [expr {$o * 1e12}] %.3f] [fmt $r %.3f]
            if {$r eq "" || $r > [dict get $goal $corner]} { lappend miss $corner }
            if {$corner eq "tt"} { set dr [expr {$dd ne "" && $kd ne "" ? $dd / $kd : ""}] }
        }
        lassign [study_vmin_ref $V $kitnet_vmin $c $fam $kit] vo vk vref
        if {$vo eq "" || $vk eq "" || $vo - $vk > [dict get $goal vmin]} { lappend miss "lowest supply" }
        if {$area > [dict get $goal area] + 1e-9} { lappend miss area }
        puts [format "| %s | %s | %d | %.2f | %s | %s | %s | %s | %s | %s (%s) | %d/4 | %s |" [dict get $v pfet] [dict get $v nfet] \
            $sites $area {*}$cols [fmt $dr %.2f] [fmt $vo %s] [fmt $vk %s] [expr {4 - [llength $miss]}] [join $miss {, }]]
    }
    puts ""
}
