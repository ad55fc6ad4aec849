# The lp cells' levers beyond one W and L per device type: each family at
# the points of a points file, measured on the lp sweep's bench.
# Usage: tclsh scripts/study/lp_levers.tcl NETLISTDIR OUTDIR POINTS ?FAMILY ...?
#   POINTS: a Tcl file that sets `points`, a dict FAMILY -> list of LABEL
#   SIZE pairs, SIZE the size option of cells/cells.tcl (src/variant.tcl:
#   SELECTOR SIZE pairs, the selector a device type or a list of the
#   schematic's device names; l, w, m, stack), LABEL the lever it tries.
#   Writes OUTDIR/manifest.tcl (the library's cells/cells.tcl, then the
#   variants lv__FAMILY__N) and OUTDIR/variants.tsv (name family lever size
#   pfet nfet devices), which scripts/study/cells.sh builds and measures
#   (scripts/study/lp_levers.sh) and scripts/study/lp_table.tcl tabulates.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src ilsynth.tcl]
source [file join $root cells cells.tcl]
set argv [lassign $argv netdir out pfile]
if {$pfile eq ""} { puts stderr "usage: tclsh scripts/study/lp_levers.tcl NETLISTDIR OUTDIR POINTS ?FAMILY ...?"; exit 2 }
source $pfile
set families $argv
if {![llength $families]} { set families [dict keys $points] }
file mkdir $out
set m [open [file join $out manifest.tcl] w]
puts $m "# the lp levers (scripts/study/lp_levers.tcl, [file tail $pfile]): the library, then the variants"
puts $m [string trim [set f [open [file join $root cells cells.tcl]]; set t [read $f]; close $f; set t]]
set tsv [open [file join $out variants.tsv] w]
puts $tsv "name\tfamily\tlever\tsize\tpfet\tnfet\tdevices"
set n 0
foreach fam $families {
    if {![dict exists $points $fam]} { puts stderr "no points for $fam in $pfile"; exit 2 }
    set f [open [file join $netdir $fam.spice]]; set text [read $f]; close $f
    set cell [check_cell [parse_spice $text $fam] [cell_function $fam]]
    set fn [cell_function $fam]
    set short [regsub {_1$} [regsub {^ils_hd__} $fam {}] {}]
    set i 0
    foreach {label size} [dict get $points $fam] {
        set name [format "lv__%s__%02d" $short [incr i]]
        set outs [dict get $fn outputs]
        puts $m [list declare_cell $name [dict keys $outs] [expr {[dict size $outs] > 1 ? [dict values $outs] : [dict get $fn expr]}] \
            [dict get $fn kit] base $fam size $size]
        set sized [resize_devices $cell $size]
        set devs [lmap d [dict get $sized devices] {
            set t [dict get $::tech::models [dict get $d model]]
            format %s/%g/%g $t [dict get $d w] [dict get $d l]}]
        # the sizes of each type, for the table (every distinct W/L, and
        # how many devices)
        set per {}
        foreach t {pfet nfet} {
            set ds [lsearch -all -inline -glob $devs $t/*]
            set u [lsort -unique $ds]
            lappend per [join [lmap x $u {format "%s x%d" [join [lrange [split $x /] 1 end] /] [llength [lsearch -all -exact $ds $x]]}] ", "]
        }
        puts $tsv [join [list $name $fam $label $size {*}$per [lsort -unique $devs]] \t]
        incr n
    }
}
close $m; close $tsv
puts "STUDY lp levers: $n variants of [llength $families] families ([join $families {, }]) -> $out/manifest.tcl, $out/variants.tsv"
