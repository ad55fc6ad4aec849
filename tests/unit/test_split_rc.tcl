# Unit tests of scripts/adders/split.tcl on a flat extraction with R
# (specification S13.6), no tool but tclsh.  The netlist is written here:
# four "adders" of the block's ports (a_NAME[i], b_NAME[i], s_NAME[i],
# cout_NAME; rca, cla and the lp twins rcalp, clalp: scripts/adders/lib.tcl
# adders::block), each bit an nfet from s to VSS gated by a through a cut net
# (a 10 ohm piece, a 1 milliohm piece), a pfet from VDD to s gated by b,
# the nets' capacitances on their pieces, the power nets cut by resistors
# (as Magic's R extraction does), and one capacitance across the adders.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set split [file join $root scripts adders split.tcl]
set tmp [exec mktemp -d /tmp/ils_split_rc.XXXXXX]

proc netlist {{drop ""} {names {rca cla rcalp clalp}}} {
    set ports {VDD VSS}; set l {}
    set k 0
    foreach n $names {
        for {set i 0} {$i < 8} {incr i} {
            lappend ports "a_${n}\[$i\]" "b_${n}\[$i\]" "s_${n}\[$i\]"
            set a "a_${n}\[$i\]"
            lappend l "R[incr k] $a $a.n1 10.5" "R[incr k] $a.n1 $a.t0 0.001"
            lappend l "X$k s_${n}\[$i\] $a.t0 VSS.t$k VSS.t$k sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15"
            lappend l "X[incr k] VDD.t$k b_${n}\[$i\] s_${n}\[$i\] VDD.t$k sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15"
            lappend l "R[incr k] VSS.t[expr {$k - 2}] VSS 3.5" "R[incr k] VDD VDD.t[expr {$k - 2}] 2.5"
            lappend l "C$k $a.n1 VSS 0.2f"
        }
        lappend ports cout_$n
        lappend l "X[incr k] cout_$n s_${n}\[7\] VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    }
    lappend l "C[incr k] s_rca\[3\] s_cla\[3\] 0.1f"
    if {$drop ne ""} { set l [lmap x $l {expr {[string first $drop $x] >= 0 ? [continue] : $x}}] }
    return ".subckt top_flat [join $ports]\n[join $l \n]\n.ends\n"
}
proc run_split {text args} {
    global tmp split
    set f [file join $tmp in.spice]
    set h [open $f w]; puts -nonewline $h $text; close $h
    foreach n {rca cla rcalp clalp} { file delete -force [file join $tmp adder_$n.spice] }
    set rc [catch {exec tclsh $split $f top_flat $tmp {*}$args} out]
    return [list $rc $out]
}
proc body {name} {
    global tmp
    set h [open [file join $::tmp adder_$name.spice]]; set t [read $h]; close $h
    return $t
}

lassign [run_split [netlist]] rc out
check "split with R: exit 0 ($out)" {$rc == 0}
check "split with R: 17 devices an adder, the four adders" {[regexp {split rca: 17 instances} $out] && [regexp {split cla: 17 instances} $out] &&
    [regexp {split rcalp: 17 instances} $out] && [regexp {split clalp: 17 instances} $out] &&
    [file exists [file join $tmp adder_rcalp.spice]] && [file exists [file join $tmp adder_clalp.spice]]}
check "split with R: 8 wiring R kept and 8 under 1 ohm shorted an adder" {[regexp {split rca: [^\n]* 8 wiring R \(8 under 1.0 ohm shorted\)} $out]}
check "split with R: the power nets' 64 R shorted" {[regexp {64 power-net R shorted} $out]}
set t [body rca]
check "split with R: the 10.5 ohm piece from port a0 kept" {[regexp -line {^R\d+ a0 n_a_rca_0__n1 10.5$} $t]}
check "split with R: the milliohm piece shorted, the gate on the piece beyond" {[regexp -line {^X\d+ s0 n_a_rca_0__n1 vgnd vgnd sky130_fd_pr__nfet_01v8 ad=0.1} $t]}
check "split with R: pfet source and body on vpwr" {[regexp -line {^X\d+ vpwr b0 s0 vpwr sky130_fd_pr__pfet_01v8_hvt} $t]}
check "split with R: no power-net piece left" {![regexp {VDD|VSS} [lindex [split $t .] end]] && ![regexp -line {^R\S* \S*(vpwr|vgnd)} $t]}
check "split with R: the piece's C on it, to vgnd" {[regexp -line {^C\d+ n_a_rca_0__n1 vgnd 0.2f$} $t]}
check "split with R: the C across the adders kept, far side at vgnd" {[regexp -line {^C\d+ s3 vgnd 0.1f$} $t] && [regexp -line {^C\d+ vgnd s3 0.1f$} [body cla]]}
# every R shorted (--rmin Inf): the control of the measurement
lassign [run_split [netlist] --rmin Inf] rc out
check "split --rmin Inf: exit 0, no R" {$rc == 0 && [regexp {split rca: [^\n]* 0 wiring R \(16 under Inf ohm shorted\)} $out] && ![regexp -line {^R} [body rca]]}
# an extraction with R whose adder keeps none over rmin: the nets were not cut
lassign [run_split [netlist] --rmin 1e9] rc out
check "split --rmin 1e9: fails, no wiring R ($out)" {$rc == 1 && [regexp {FAIL split: the extraction has R, the rca adder none over 1e9 ohm} $out]}
# a port no element reaches (Magic's R extraction can lose one): fails
lassign [run_split [netlist {cout_cla s_cla[7]}]] rc out
check "split: a lost port fails ($out)" {$rc == 1 && [regexp {FAIL split: port cout_cla of the cla adder is on no instance} $out]}
lassign [run_split [netlist {cout_clalp s_clalp[7]}]] rc out
check "split: a lost port of an lp adder fails ($out)" {$rc == 1 && [regexp {FAIL split: port cout_clalp of the clalp adder is on no instance} $out]}
# a block without the lp adders (the block of before them): fails, no
# netlist written
lassign [run_split [netlist "" {rca cla}]] rc out
check "split: a block without the lp adders fails ($out)" {$rc == 1 && [regexp {FAIL split: port a_rcalp\[0\] of the rcalp adder is on no instance} $out] &&
    ![file exists [file join $tmp adder_rca.spice]]}
# a net on a pfet's body and an nfet's: both supply and ground
lassign [run_split [string map {"VDD.t3 sky130_fd_pr__pfet" "VSS sky130_fd_pr__pfet"} [netlist]]] rc out
check "split: a net on both a supply and a ground pin fails ($out)" {$rc == 1 && [regexp {FAIL split: net \S+ is on both a supply and a ground pin} $out]}
file delete -force $tmp
unit_done "unit split_rc"
