# Unit tests of the adders' bench on a missing adder (tests/checks/55_adders.sh),
# no tool but tclsh (netlists.tcl reads the kit's SPICE netlist in
# $PDK_ROOT): every step that is asked for an adder of the block
# (scripts/adders/lib.tcl adders::block: rca, cla and the lp twins rcalp,
# clalp) and does not find it fails, one line naming it, exit 1, never a
# skip:
#   netlists.tcl --block DIR   DIR without adder_clalp.spice (the split of
#                              a block without the lp adders): no netlist
#                              of the block copied
#   bench.tcl --adders ...     a net folder without adder_rcalp.spice
#   dcsweep.tcl --adders ...   the same
#   check.tcl                  a result without rcalp (a session run
#                              without it), pass or --dc
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts adders lib.tcl]
set tmp [exec mktemp -d /tmp/ils_adders_missing.XXXXXX]
set ad [file join $root scripts adders]
proc put {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }
proc tcl {args} { set rc [catch {exec tclsh {*}$args} out]; list $rc $out }

# a stand-in adder netlist of the bench's interface
proc adder_text {name} { return ".subckt adder_$name [join [adders::ports]]\nr0 a0 s0 1k\n.ends\n" }

# --- netlists.tcl --block: the block folder has rca, cla, rcalp, not clalp
set build [file join $tmp build]
set kit [ils_kit_spice]
check "the kit's SPICE netlist is there ($kit)" {[file exists $kit]}
put [file join $build adders cells sky130_fd_sc_hd__fa_1.spice] "[ils_subckt_text $kit sky130_fd_sc_hd__fa_1]\n"
set block [file join $tmp block]
foreach n {rca cla rcalp} { put [file join $block adder_$n.spice] [adder_text $n] }
lassign [tcl [file join $ad netlists.tcl] $build --block $block] rc out
check "netlists: no clalp in the block folder fails ($out)" {$rc == 1 && [regexp "FAIL netlists: no \\S*adder_clalp.spice" $out]}
check "netlists: no adder of the block copied" {![file exists [file join $build adders net adder_rca.spice]]}
put [file join $block adder_clalp.spice] [adder_text clalp]
lassign [tcl [file join $ad netlists.tcl] $build --block $block] rc out
check "netlists: the four there: exit 0, each copied ($out)" {$rc == 0 &&
    [llength [glob -nocomplain [file join $build adders net adder_*.spice]]] == 6}

# --- bench.tcl and dcsweep.tcl asked for an adder the net folder lacks
set net [file join $tmp net]
foreach n {rca cla} { put [file join $net adder_$n.spice] [adder_text $n] }
lassign [tcl [file join $ad bench.tcl] $build tt 1800 --net $net --out [file join $tmp sim] --adders rca,rcalp --vectors longest] rc out
check "bench: no rcalp netlist fails ($out)" {$rc == 1 && [string match "*FAIL bench: no adder_rcalp in $net*" $out]}
lassign [tcl [file join $ad dcsweep.tcl] $build tt --net $net --out [file join $tmp sim] --adders cla,clalp] rc out
check "dcsweep: no clalp netlist fails ($out)" {$rc == 1 && [string match "*FAIL dcsweep: no adder_clalp in $net*" $out]}

# --- check.tcl on a result without the lp adders
set res [file join $tmp res]
file mkdir $res
set h [open [file join $root tests cases unmet_adders measured adders tt_1800.result]]; set r [read $h]; close $h
dict set r seconds 1.0
put [file join $res tt_1800.result] $r
lassign [tcl [file join $ad check.tcl] $res tt 1800 pass rca cla rcalp] rc out
check "check: no rcalp in the result fails ($out)" {$rc == 1 && [string match "*FAIL: no rcalp in *tt_1800.result*" $out]}
lassign [tcl [file join $ad check.tcl] $res tt 1800 pass rca cla] rc out
check "check: rca and cla there pass ($out)" {$rc == 0}
put [file join $res dc_tt.result] "corner tt top 1800 composed 0 seconds 1.0 adder {rca {1800 {pass 1 wrong {}} 150 {pass 1 wrong {}} 125 {pass 0 wrong {{s0 low}}}}} lowest {rca 150}"
lassign [tcl [file join $ad check.tcl] --dc $res tt 150 rca clalp] rc out
check "check --dc: no clalp in the result fails ($out)" {$rc == 1 && [string match "*FAIL: no clalp in *dc_tt.result*" $out]}

file delete -force $tmp
unit_done "unit_adders_missing"
