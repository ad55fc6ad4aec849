# Unit tests of the stage model and of the order of multi-stage cells
# (issue 12), on plain data, without Magic.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] src ilsynth.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
proc dev {name type d g s} {
    dict create name $name type $type model x w 0.42 l 0.15 d $d g $g s $s b [expr {$type eq "nfet" ? "VNB" : "VPB"}]
}
# an inverter chain A -> y1 -> y2 -> y3 -> X: four stages, in signal order
# even when the schematic lists them backwards
set chain {}
foreach {in out} {y3 X y2 y3 y1 y2 A y1} {
    lappend chain [dev p$out pfet $out $in VPWR] [dev n$out nfet $out $in VGND]
}
set st [cell_stages $chain]
check "chain: four stages of two devices" {[llength $st] == 4 && [lsort -unique [lmap s $st {llength $s}]] eq 2}
set seq [stage_sequence $chain $st]
check "chain: stages in signal order (A first, X last)" {[lindex $seq 0] eq {py1 ny1} && [lindex $seq end] eq {pX nX}}
set o [stage_order $chain]
validate_order $chain $o
check "chain: the stage order has the exhaustive minimum of breaks" {[dict get $o breaks] == [dict get [exhaustive_order $chain 16] breaks]}
check "chain: gates in signal order" {[lmap c [dict get $o columns] {dict get $c gate}] eq {A y1 y2 y3}}
# the Viterbi join shares a rail slot at every other join: 2 breaks a row
# pair for 4 inverters, where greedy joins gave 3
check "chain: 2 breaks" {[dict get $o breaks] == 2}
set f [flow_order $chain]
validate_order $chain $f
check "chain: the flow order puts every output on its stage's right" {[apply {{cols} {
    foreach c $cols { if {[dict get $c p right] eq "VPWR" || [dict get $c n right] eq "VGND"} { return 0 } }
    return 1 }} [dict get $f columns]]}
# a single stage is ordered by its Euler order, and has no flow order
set nand {}
lappend nand [dev pa pfet Y A VPWR] [dev pb pfet Y B VPWR] [dev na nfet Y A m] [dev nb nfet m B VGND]
check "nand: one stage" {[llength [cell_stages $nand]] == 1}
check "nand: stage order is the Euler order" {[stage_order $nand] eq [euler_order $nand]}
check "nand: no flow order" {[flow_order $nand] eq ""}
# the paper's full adder of the scaling series: six stages, two outputs
set root $::ilsynth_root
source [file join $root tests cases scaling scaling.tcl]
set fn [cell_function fa_maj]
check "fa: two declared outputs" {[function_outputs $fn] eq {COUT SUM}}
check "fa: inputs" {[dict get $fn inputs] eq {A B CIN}}
check "fa: SUM is odd parity" {[apply {{fn} {
    foreach s [function_states $fn] {
        set want [expr {([dict get $s A] + [dict get $s B] + [dict get $s CIN]) % 2}]
        set f2 [dict replace $fn expr [dict get $fn outputs SUM]]
        if {[eval_function $f2 $s] != $want} { return 0 }
    }
    return 1 }} $fn]}
fails "outputs and expressions must pair" {declare_cell bad {X Y} {{$A}} inv_1} {*2 outputs but 1 expressions*}
set f [open [file join $root tests cases scaling fa_maj.sch]]; set sch [read $f]; close $f
check "fa: schematic has ports COUT and SUM" {[string match "*lab=COUT*" $sch] && [string match "*lab=SUM*" $sch]}
# the budget: a deadline in the past ends a search with its own error code
# (deadlines are in this process's CPU milliseconds, cpu_ms: spend past 1)
while {[cpu_ms] <= 1} {}
set code [catch {budget_check 1 "over"} msg opts]
check "budget past: error ILSYNTH BUDGET" {$code == 1 && [dict get $opts -errorcode] eq {ILSYNTH BUDGET}}
check "no budget: no error" {[catch {budget_check 0 "over"}] == 0}
# place_score: fewer gate groups first (maj3's B A A C C B beats A B C B A C)
set mspice [read [set fh [open [file join $root tests cases maj3_netlist.spice]]]]; close $fh
source [file join $root cells cells.tcl]
set mcell [fold_devices [check_cell [parse_spice $mspice ils_hd__maj3_1] [cell_function ils_hd__maj3_1]]]
set best ""
foreach v [order_variants [dict get $mcell devices] [cell_order [dict get $mcell devices]] 240] {
    if {$best eq "" || [place_score $v] < [place_score $best]} { set best $v }
}
check "maj3: the best-scored order is B A A C C B Xb (or its mirror)" {[lmap c [dict get $best columns] {dict get $c gate}] in {{B A A C C B Xb} {Xb B C C A A B}}}
# li1 notches: two shapes of one net 0.04 apart get a bridge over their
# common extent (the buf_1 fine placement with short strips had four li.3
# errors in Magic without it); other nets and wide gaps get none
set br [layer_bridges [list {X {1.065 0.425 1.235 0.595}} {X {1.035 0.635 1.295 0.805}}] 0.17]
check "li.3 notch bridged" {[llength $br] == 1 && [lindex $br 0 1] eq [rect 1.065 0.595 1.235 0.635]}
check "no bridge between nets" {[layer_bridges [list {X {1.065 0.425 1.235 0.595}} {Y {1.035 0.635 1.295 0.805}}] 0.17] eq {}}
check "no bridge over li.3" {[layer_bridges [list {X {0 0 0.17 0.17}} {X {0 0.34 0.17 0.51}}] 0.17] eq {}}
check "side by side bridged" {[lindex [layer_bridges [list {X {0 0 0.17 0.17}} {X {0.2 0.05 0.37 0.3}}] 0.17] 0 1] eq [rect 0.17 0.05 0.2 0.17]}
unit_done stages
