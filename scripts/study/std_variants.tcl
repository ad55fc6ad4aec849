# Leakage study, the standard cells at one long L (report
# only: the standard cells are not changed).  Would every device at L =
# 0.18 um (the nfet_01v8 bin where W = 0.42 leaks least at both corners)
# meet the standard cells' goals, at most 0.5x the kit cell extracted at
# tt at no more area than the kit cell, and at most 1.0x at ss?
# Usage: tclsh scripts/study/std_variants.tcl NETLISTDIR OUTDIR ?L?
#   Every declared cell that is not an lp variant, with the long-L option
#   on all devices at L (default 0.18).  Writes OUTDIR/manifest.tcl and
#   OUTDIR/variants.tsv (name family subset l_um devices) for
#   scripts/study/cells.sh.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src ilsynth.tcl]
source [file join $root cells cells.tcl]
lassign $argv netdir out l
if {$out eq ""} { puts stderr "usage: tclsh scripts/study/std_variants.tcl NETLISTDIR OUTDIR ?L?"; exit 2 }
if {$l eq ""} { set l 0.18 }
file mkdir $out
set m [open [file join $out manifest.tcl] w]
puts $m "# the leakage study's standard cells at L = $l (scripts/study/std_variants.tcl): the library, then the variants"
puts $m [string trim [set f [open [file join $root cells cells.tcl]]; set t [read $f]; close $f; set t]]
set tsv [open [file join $out variants.tsv] w]
puts $tsv "name\tfamily\tsubset\tl_um\tdevices"
set n 0
dict for {fam fn} $::declared {
    if {[dict exists $fn base]} continue
    set f [open [file join $netdir $fam.spice]]; set text [read $f]; close $f
    set cell [check_cell [parse_spice $text $fam] $fn]
    set name [format "std__%s__l%03d" [regsub {^ils_hd__} $fam {}] [expr {round($l * 1000)}]]
    set outs [dict get $fn outputs]
    puts $m [list declare_cell $name [dict keys $outs] [expr {[dict size $outs] > 1 ? [dict values $outs] : [dict get $fn expr]}] \
        [dict get $fn kit] base $fam long_l $l]
    set sizes [lmap d [dict get [lengthen_l $cell $l all] devices] {format %s/%g/%g [dict get $d type] [dict get $d w] [dict get $d l]}]
    puts $tsv [join [list $name $fam all $l [lsort -unique $sizes]] \t]
    incr n
}
close $m; close $tsv
puts "STUDY standard cells at L = $l: $n variants -> $out/manifest.tcl, $out/variants.tsv"
