# Leakage study, cell level: the long-L variants to build.
# Usage: tclsh scripts/study/variants.tcl NETLISTDIR OUTDIR ?FAMILY ...?
#   For each family (default: every base cell of a declared lp variant in
#   cells/cells.tcl, as scripts/study/lp_variants.tcl takes them) and each
#   device subset (all, nfet, pfet, and for a multi-stage cell the
#   pfets of each stage, src/stages.tcl) at each L of LS, one variant
#   declared with the long-L option.  Reads the schematic netlists
#   NETLISTDIR/CELL.spice (the build's).  Writes OUTDIR/manifest.tcl (the
#   library's cells/cells.tcl, then the variants) and OUTDIR/variants.tsv
#   (name family subset l devices; devices: type/w/l of every device of the
#   variant, for the models' size screen).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src ilsynth.tcl]
source [file join $root cells cells.tcl]
set argv [lassign $argv netdir out]
if {$out eq ""} { puts stderr "usage: tclsh scripts/study/variants.tcl NETLISTDIR OUTDIR ?FAMILY ...?"; exit 2 }
set families $argv
if {![llength $families]} { set families [variant_bases $::declared] }
set ls {0.18 0.25 0.35 0.5}
file mkdir $out
set m [open [file join $out manifest.tcl] w]
puts $m "# the leakage study's cells (scripts/study/variants.tcl): the library, then the variants"
puts $m [string trim [set f [open [file join $root cells cells.tcl]]; set t [read $f]; close $f; set t]]
set tsv [open [file join $out variants.tsv] w]
puts $tsv "name\tfamily\tsubset\tl_um\tdevices"
set n 0
foreach fam $families {
    set f [open [file join $netdir $fam.spice]]; set text [read $f]; close $f
    set cell [check_cell [parse_spice $text $fam] [cell_function $fam]]
    set devs [dict get $cell devices]
    set stages [cell_stages $devs]
    set subsets [dict create all all nfet nfet pfet pfet]
    if {[llength $stages] > 1} {
        set k 0
        foreach st $stages {
            incr k
            set p [lmap d $devs {expr {[dict get $d name] in $st && [dict get $d type] eq "pfet" ? [dict get $d name] : [continue]}}]
            if {[llength $p]} { dict set subsets "stage${k}_pfet" $p }
        }
    }
    set fn [cell_function $fam]
    set short [regsub {_1$} [regsub {^ils_hd__} $fam {}] {}]
    dict for {sub sel} $subsets {
        foreach l $ls {
            set name [format "study__%s__%s__l%03d" $short $sub [expr {round($l * 1000)}]]
            puts $m [list declare_cell $name [dict get $fn output] [dict get $fn expr] [dict get $fn kit] \
                base $fam long_l $l long_l_devices $sel]
            set sizes [lmap d [dict get [lengthen_l $cell $l $sel] devices] {
                format %s/%g/%g [dict get $d type] [dict get $d w] [dict get $d l]}]
            puts $tsv [join [list $name $fam $sub $l [lsort -unique $sizes]] \t]
            incr n
        }
    }
}
close $m; close $tsv
puts "STUDY variants: $n of [llength $families] families -> $out/manifest.tcl, $out/variants.tsv"
