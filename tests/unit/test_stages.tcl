# Unit tests of the stage model and of the order of multi-stage cells
# (specification S14.4, a generator that scales), on plain data, without Magic.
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
# the budget: a count of tries; a try past it ends a search with its own
# error code (tests/unit/test_budget.tcl tests the search's count)
set b [budget_new 1]
budget_spend $b route
set code [catch {budget_spend $b route} msg opts]
check "budget spent: error ILSYNTH BUDGET" {$code == 1 && [dict get $opts -errorcode] eq {ILSYNTH BUDGET}}
check "no budget: no error" {[catch {budget_spend 0 route}] == 0}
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
# The chain order (series chains kept whole): a row's series chains are
# read through nets only their two devices share
set cdevs [list [dev n1 nfet Y A m1] [dev n2 nfet m1 B m2] [dev n3 nfet m2 C VGND] [dev n4 nfet Y D VGND]]
set cc [chain_row_chains $cdevs {m1 1 m2 1}]
check "chains: a series chain of three and a lone device" {[llength $cc] == 2 && [lmap e [lindex $cc 0] {dict get $e dev}] eq {n3 n2 n1} && [llength [lindex $cc 1]] == 1}
check "chains: read end to end" {[dict get [lindex $cc 0 0] left] eq "VGND" && [dict get [lindex $cc 0 end] right] eq "Y"}
check "chain turned: the other end first" {[dict get [lindex [chain_turned [lindex $cc 0]] 0] left] eq "Y"}
# at-least-2-of-5: no common gate order covers both networks, and the
# Euler order breaks inside series chains (their nets split to strips
# apart, each wanting a route: no width routed within 120 s); the stage's
# order keeps every chain whole, at no more cost
set aspice [read [set fh [open [file join $root tests cases atleast_2of5_netlist.spice]]]]; close $fh
declare_cell atleast_2of5 X {$A + $B + $C + $D + $E >= 2} maj3_1
set acell [fold_devices [check_cell [parse_spice $aspice atleast_2of5] [cell_function atleast_2of5]]]
set adevs [dict get $acell devices]
set big [lindex [lsort -command {apply {{a b} {expr {[llength $b] - [llength $a]}}}} [cell_stages $adevs]] 0]
set sdevs [lmap d $adevs {expr {[dict get $d name] in $big ? $d : [continue]}}]
set eo [euler_order $sdevs]
set esplit [order_split_nets [dict get $eo columns]]
check "atleast_2of5: 40-device stage" {[llength $sdevs] == 40}
check "atleast_2of5: its Euler order splits series chains ($esplit)" {[llength $esplit] >= 5}
set bo [stage_best_order $sdevs]
validate_order $sdevs $bo
check "atleast_2of5: the stage takes the chain order" {[dict get $bo method] eq "chain"}
check "atleast_2of5: no chain split" {[order_split_nets [dict get $bo columns]] eq {}}
check "atleast_2of5: columns, breaks and split nets cost less ([llength [dict get $bo columns]]+[dict get $bo breaks] vs [llength [dict get $eo columns]]+[dict get $eo breaks]+[llength $esplit])" \
    {[llength [dict get $bo columns]] + [dict get $bo breaks] < [llength [dict get $eo columns]] + [dict get $eo breaks] + [llength $esplit]}
set ao [cell_order $adevs]
validate_order $adevs $ao
check "atleast_2of5: the cell order keeps its chains whole" {[order_split_nets [dict get $ao columns]] eq {}}
set afo [flow_order $adevs]
check "atleast_2of5: the flow order too" {[order_split_nets [dict get $afo columns]] eq {}}
# where the Euler order splits no chain it stands (every library cell)
set mo [stage_best_order [dict get $mcell devices]]
check "maj3: the Euler order stands" {[dict get $mo method] ne "chain" && $mo eq [euler_order [dict get $mcell devices]]}
# the chain order's placement routes (with met1 straps) and every pin has a pin pad
set ap [dict replace [place_geometry $acell $afo {} 0 edge 1 0] met1 1]
set rc [catch {route_cell $acell [place_pads $ap] 8 0} ar]
check "atleast_2of5: the chain order routes in [dict get $ap sites] sites ($ar)" {$rc == 0 && [llength [dict keys [cell_pins $acell $ar]]] == 6}
unit_done stages
