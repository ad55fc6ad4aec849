# Leakage study, the lp sizes: per device type W and L.
# Usage: tclsh scripts/study/lp_variants.tcl NETLISTDIR OUTDIR ?FAMILY ...?
#   The models are binned in W and L (device level: the one-device table of
#   reports/leakage_study.md): a pfet_01v8_hvt of W = 1.0 leaks least at
#   L = 0.25 at both corners, an nfet_01v8 of W = 0.42 at L = 0.18, and a
#   wider nfet is worse at ss whatever its L.  So each family (default:
#   every base cell of a declared lp variant in cells/cells.tcl) is built
#   with the size option (src/variant.tcl) at each pfet size of PSIZES and
#   nfet size of NSIZES (both types: every device of that type), and
#   measured with the library's benches (scripts/study/cells.sh).
#   Writes OUTDIR/manifest.tcl (the library's cells/cells.tcl, then the
#   variants) and OUTDIR/variants.tsv (name family pfet nfet size devices;
#   devices: type/w/l of every device, for the models' size screen).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src ilsynth.tcl]
source [file join $root cells cells.tcl]
set argv [lassign $argv netdir out]
if {$out eq ""} { puts stderr "usage: tclsh scripts/study/lp_variants.tcl NETLISTDIR OUTDIR ?FAMILY ...?"; exit 2 }
set families $argv
if {![llength $families]} { set families [variant_bases $::declared] }
# "" keeps the schematic's sizes of that type
set psizes {"" {w 1.0} {w 1.0 l 0.18} {w 1.0 l 0.22} {w 1.0 l 0.25} {w 1.0 l 0.28} {w 0.79 l 0.25}}
set nsizes {"" {w 0.42} {w 0.42 l 0.18}}
# th3of4 did not route with its nfets at W = 0.42 and its pfets at W = 1.0
# (the sweep's first run: every such point failed, "cannot be routed on li1"
# within the budget): its nfets keep their widths at L = 0.18 instead
set extra {ils_hd__th3of4_1 {{w 1.0 l 0.18} {l 0.18} {w 1.0 l 0.22} {l 0.18} {w 1.0 l 0.25} {l 0.18}}}
proc size_key {s} { expr {$s eq "" ? "s" : [join [lmap {k v} $s {format %s%03d $k [expr {round($v * 100)}]}] ""]} }
file mkdir $out
set m [open [file join $out manifest.tcl] w]
puts $m "# the leakage study's lp sizes (scripts/study/lp_variants.tcl): the library, then the variants"
puts $m [string trim [set f [open [file join $root cells cells.tcl]]; set t [read $f]; close $f; set t]]
set tsv [open [file join $out variants.tsv] w]
puts $tsv "name\tfamily\tpfet\tnfet\tsize\tdevices"
set n 0
foreach fam $families {
    set f [open [file join $netdir $fam.spice]]; set text [read $f]; close $f
    set cell [check_cell [parse_spice $text $fam] [cell_function $fam]]
    set fn [cell_function $fam]
    set short [regsub {_1$} [regsub {^ils_hd__} $fam {}] {}]
    set pairs {}
    foreach ps $psizes { foreach ns $nsizes { if {$ps ne "" || $ns ne ""} { lappend pairs $ps $ns } } }
    if {[dict exists $extra $fam]} { lappend pairs {*}[dict get $extra $fam] }
    foreach {ps ns} $pairs {
        set size {}
        if {$ps ne ""} { lappend size pfet $ps }
        if {$ns ne ""} { lappend size nfet $ns }
        set name [format "lp__%s__p%s_n%s" $short [size_key $ps] [size_key $ns]]
        set outs [dict get $fn outputs]
        puts $m [list declare_cell $name [dict keys $outs] [expr {[dict size $outs] > 1 ? [dict values $outs] : [dict get $fn expr]}] \
            [dict get $fn kit] base $fam size $size]
        set sizes [lmap d [dict get [resize_devices $cell $size] devices] {
            format %s/%g/%g [dict get $d type] [dict get $d w] [dict get $d l]}]
        puts $tsv [join [list $name $fam [expr {$ps eq "" ? "-" : $ps}] [expr {$ns eq "" ? "-" : $ns}] $size [lsort -unique $sizes]] \t]
        incr n
    }
}
close $m; close $tsv
puts "STUDY lp sizes: $n variants of [llength $families] families ([join $families {, }]) -> $out/manifest.tcl, $out/variants.tsv"
