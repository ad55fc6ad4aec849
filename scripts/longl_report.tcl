# reports/longl.md: the long-L trade, each lp variant next to its base cell:
# mean standby leakage (tt, ss), area, and mean / worst delay (tt, ss), read
# from the simulation reports and the build.  Usage:
#   tclsh scripts/longl_report.tcl BUILD OUT.md
source [file join [file dirname [file dirname [file normalize [info script]]]] src ilsynth.tcl]
source [file join $::ilsynth_root cells cells.tcl]
lassign $argv build out
proc read_file {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# mean leakage per cell and corner
set sum {}; set cnt {}
# (and of the nearest kit cell extracted like ours, column
# kit_extracted_leakage_A, where the cell has one)
set ksum {}; set kname {}
set lines [split [read_file reports/leakage.csv] \n]
set head [split [lindex $lines 0] ,]
foreach k {cell state corner leakage_A kit_cell kit_extracted_leakage_A} {
    if {$k ni $head} { error "longl: reports/leakage.csv has no column $k" }
}
foreach line [lrange $lines 1 end] {
    if {$line eq ""} continue
    set r [split $line ,]
    foreach k {cell state corner leakage_A kit_cell kit_extracted_leakage_A} { set $k [lindex $r [lsearch $head $k]] }
    dict incr cnt $cell,$corner
    dict set sum $cell,$corner [expr {([dict exists $sum $cell,$corner] ? [dict get $sum $cell,$corner] : 0) + $leakage_A}]
    if {[string is double -strict $kit_extracted_leakage_A]} {
        dict set kname $cell $kit_cell
        dict set ksum $cell,$corner [expr {([dict exists $ksum $cell,$corner] ? [dict get $ksum $cell,$corner] : 0) + $kit_extracted_leakage_A}]
    }
}
# delays per cell and corner from the tables of reports/sim.md
set corner ""; set delays {}
foreach line [split [read_file reports/sim.md] \n] {
    if {[regexp {^### (tt|ss):} $line -> c]} { set corner $c; continue }
    if {[regexp {^##} $line]} { set corner "" }
    if {$corner ne "" && [regexp {^\| (ils_hd__\S+) \| [^|]+\| [^|]+\| ([0-9.]+) \|} $line -> cell d]} {
        dict lappend delays $cell,$corner $d
    }
}
# a variant's sizes as written in the manifest: "pfet W/L, nfet W/L" (um;
# "-" keeps the schematic's) or "L" for the long-L option on every device
proc sizes_text {f} {
    if {[dict exists $f size]} {
        return [join [lmap {sel sz} [dict get $f size] {
            format "%s %s/%s" $sel [expr {[dict exists $sz w] ? [dict get $sz w] : "-"}] [expr {[dict exists $sz l] ? [dict get $sz l] : "-"}]}] ", "]
    }
    return "all L [dict get $f long_l]"
}
set o [open $out w]
puts $o "# The long-L trade\n"
puts $o "Each lp variant (long-L or size option, see docs/guide.md) next to its base cell. Leakage:"
puts $o "mean over input states from reports/leakage.csv; delay: mean and worst over"
puts $o "the arcs of reports/sim.md (10 fF load); area from the build. Beside each, the"
puts $o "nearest kit cell extracted like ours (its mean leakage over the same states, and ours"
puts $o "over it); a threshold cell no kit cell matches has its kit network instead"
puts $o "(reports/kitnet.md): \"-\" here.\n"
puts $o "| cell | W/L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps | kit cell | kit leak tt / ss pA | ours/kit tt / ss |"
puts $o "|---|---|---|---|---|---|---|---|---|---|---|"
set rows 0
dict for {name f} $::declared {
    if {![dict exists $f base]} continue
    foreach cell [list [dict get $f base] $name] {
        set d [read_file [file join $build cells $cell.dict]]
        set row "| $cell | [expr {$cell eq $name ? [sizes_text $f] : "schematic"}] | [dict get $d sites] | [format %.3f [expr {[dict get $d width] * 2.72}]]"
        foreach c {tt ss} {
            if {![dict exists $cnt $cell,$c]} { error "longl: no leakage for $cell at $c" }
            append row " | [format %.3f [expr {[dict get $sum $cell,$c] / [dict get $cnt $cell,$c] * 1e12}]]"
        }
        foreach c {tt ss} {
            if {![dict exists $delays $cell,$c]} { error "longl: no delays for $cell at $c" }
            set ds [dict get $delays $cell,$c]
            append row " | [format %.0f [expr {[tcl::mathop::+ {*}$ds] / [llength $ds]}]] / [format %.0f [tcl::mathfunc::max {*}$ds]]"
        }
        if {[dict exists $kname $cell] && [dict exists $ksum $cell,tt] && [dict exists $ksum $cell,ss]} {
            set kt [expr {[dict get $ksum $cell,tt] / [dict get $cnt $cell,tt]}]; set ks [expr {[dict get $ksum $cell,ss] / [dict get $cnt $cell,ss]}]
            set ot [expr {[dict get $sum $cell,tt] / [dict get $cnt $cell,tt]}]; set os [expr {[dict get $sum $cell,ss] / [dict get $cnt $cell,ss]}]
            append row " | [dict get $kname $cell] | [format %.3f [expr {$kt * 1e12}]] / [format %.3f [expr {$ks * 1e12}]] | [format %.2f [expr {$ot / $kt}]] / [format %.2f [expr {$os / $ks}]]"
        } else {
            append row " | - | - | -"
        }
        puts $o "$row |"
        incr rows
    }
}
close $o
puts "longl report: [expr {$rows / 2}] variants -> $out"
