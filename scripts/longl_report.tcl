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
foreach line [lrange [split [read_file reports/leakage.csv] \n] 1 end] {
    if {$line eq ""} continue
    lassign [split $line ,] cell state corner leak
    dict incr cnt $cell,$corner
    dict set sum $cell,$corner [expr {([dict exists $sum $cell,$corner] ? [dict get $sum $cell,$corner] : 0) + $leak}]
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
puts $o "Each lp variant (long-L or size option, see README) next to its base cell. Leakage:"
puts $o "mean over input states from reports/leakage.csv; delay: mean and worst over"
puts $o "the arcs of reports/sim.md (10 fF load); area from the build.\n"
puts $o "| cell | W/L um | sites | area um2 | leak tt pA | leak ss pA | delay tt mean/worst ps | delay ss mean/worst ps |"
puts $o "|---|---|---|---|---|---|---|---|"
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
        puts $o "$row |"
        incr rows
    }
}
close $o
puts "longl report: [expr {$rows / 2}] variants -> $out"
