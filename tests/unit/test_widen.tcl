# Unit tests of rip-up and widen (specification S14.4), without Magic: th3of4's
# placement with no boundary widened does not route (li1 and met1), its
# failure says where the negotiation got stuck, and pnr_widen widens only
# the column boundaries beside those conflicts until it routes, narrower
# than every boundary widened.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] src ilsynth.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
# boundaries beside a node: between the gates around it, both on a gate
check "boundaries_at between gates" {[boundaries_at {2 4 7 9} 5] eq {1}}
check "boundaries_at on a gate" {[boundaries_at {2 4 7 9} 4] eq {0 1}}
check "boundaries_at outside the gates" {[boundaries_at {2 4 7 9} 1] eq {0} && [boundaries_at {2 4 7 9} 11] eq {2}}
declare_cell ils_hd__th3of4_1 X {$A + $B + $C + $D >= 3} maj3_1
set f [open [file join $::ilsynth_root tests cases th3of4_netlist.spice]]; set spice [read $f]; close $f
set cell [fold_devices [check_cell [parse_spice $spice ils_hd__th3of4_1] [cell_function ils_hd__th3of4_1]]]
set order [cell_order [dict get $cell devices]]
set nb [expr {[llength [dict get $order columns]] - 1}]
set try {0 {} 0 0 0}
set p [dict replace [place_geometry $cell $order {} 0 0 0 0] met1 1]
check "gate nodes per column" {[llength [dict get $p gate_ks]] == $nb + 1}
set rc [catch {route_cell $cell [place_pads $p] 8 1} msg opts]
check "unwidened placement does not route ($msg)" {$rc == 1 && [string match {*cannot be routed*} $msg]}
set code [dict get $opts -errorcode]
check "its failure carries where it got stuck" {[lrange $code 0 1] eq {ILSYNTH UNROUTED} && [llength [dict get [lindex $code 2] conflicts]] > 0}
set stuck [lindex $code 2]
set load [boundary_load $p $stuck]
check "a load per boundary ($load)" {[llength $load] == $nb && [tcl::mathfunc::max {*}$load] > 0}
# a net left unrouted loads the boundaries beside its terminals
set l2 [boundary_load $p [dict create conflicts {} unrouted X]]
check "an unrouted net loads the boundary beside its terminals ($l2)" {[lindex $l2 end] > 0 && [lindex $l2 0] == 0}
# rip-up and widen from that failure
set ctx [dict create tried {} stuck [dict create 1 $stuck] why "" t_place 0 t_route 0 \
    name ils_hd__th3of4_1 budget 0 total 1 narrowest [dict get $p sites] next 1]
set seed [list [dict get $p sites] 1 0 0 0 1 1 $p $order 1 $try]
set r [pnr_widen $seed $cell 0 0 ctx]
check "widened placement routes" {$r ne ""}
lassign $r wp wr
set sp [dict get $wp spread]
set all [dict get [place_geometry $cell $order [lrepeat $nb 2] 0 0 0 0] sites]
check "only some boundaries widened ($sp)" {[llength [lsearch -all -exact $sp 0]] > 0 && [tcl::mathfunc::max {*}$sp] > 0}
check "the first widening is where the load is" {[apply {{load sp} {
    set top [tcl::mathfunc::max {*}$load]
    foreach l $load s $sp { if {3 * $l >= $top && $l > 0 && $s == 0} { return 0 } }
    return 1 }} $load $sp]}
check "wider than the failed placement, narrower than all widened ([dict get $p sites] < [dict get $wp sites] < $all)" \
    {[dict get $wp sites] > [dict get $p sites] && [dict get $wp sites] < $all}
# the widened route keeps the router's rules: no two nets on neighbouring
# li1 nodes, every port with a pin
tech::use_place $wp
set clash 0
dict for {key net} [dict get $wr grid] {
    lassign [split $key ,] k j
    foreach {dk dj} {1 0 0 1 1 1 1 -1} {
        set k2 [expr {$k+$dk}],[expr {$j+$dj}]
        if {[dict exists [dict get $wr grid] $k2] && [dict get [dict get $wr grid] $k2] ne $net} { incr clash }
    }
}
check "widened route: no two nets on neighbouring li1 nodes" {$clash == 0}
check "widened route: every signal port has a pin" {[llength [dict keys [cell_pins $cell $wr]]] == 5}
# deterministic: the same failure widens the same way
set ctx2 [dict create tried {} stuck [dict create 1 $stuck] why "" t_place 0 t_route 0 \
    name ils_hd__th3of4_1 budget 0 total 1 narrowest [dict get $p sites] next 1]
check "the same widening again" {[dict get [lindex [pnr_widen $seed $cell 0 0 ctx2] 0] spread] eq $sp}
# probes where a placement came close: tw22111_1's 13-site placement
# (met1, an li1 node at the left edge, short strips) ends 11 conflict
# nodes short; widening every loaded boundary takes 17 sites, one
# boundary alone routes in 14
declare_cell ils_hd__tw22111_1 X {2*$A + 2*$B + $C + $D + $E >= 4} maj3_1
set f [open [file join $::ilsynth_root tests cases tw22111_netlist.spice]]; set spice [read $f]; close $f
set tcell [fold_devices [check_cell [parse_spice $spice ils_hd__tw22111_1] [cell_function ils_hd__tw22111_1]]]
set torder [cell_order [dict get $tcell devices]]
set ttry {0 {} edge 1 0}
set tp [dict replace [place_geometry $tcell $torder {} 0 edge 1 0] met1 1]
set rc [catch {route_cell $tcell [place_pads $tp] 8 1} msg opts]
set tstuck [lindex [dict get $opts -errorcode] 2]
check "tw22111: 13 sites do not route, close ([dict get $tp sites] sites, [expr {$tstuck eq "" ? "-" : [pnr_stuck_size $tstuck]}] conflict nodes)" \
    {$rc == 1 && [dict get $tp sites] == 13 && $tstuck ne "" && [pnr_stuck_size $tstuck] <= $::widen_close}
set tload [boundary_load $tp $tstuck]
set tnb [expr {[llength [dict get $tp gate_ks]] - 1}]
set tall [lmap l $tload {expr {$l > 0 && $::widen_div * $l >= [tcl::mathfunc::max {*}$tload] ? 1 : 0}}]
set wall [dict get [place_geometry $tcell $torder $tall 0 edge 1 0] sites]
set tctx [dict create tried {} stuck [dict create 1 $tstuck] why "" t_place 0 t_route 0 \
    name ils_hd__tw22111_1 budget 0 total 1 narrowest 13 next 1]
set tseed [list 13 1 0 0 0 1 1 $tp $torder 1 $ttry]
set r [pnr_widen $tseed $tcell 0 0 tctx]
check "tw22111: rip-up and widen alone: [expr {$r eq "" ? "-" : [dict get [lindex $r 0] sites]}] sites" {$r ne "" && [dict get [lindex $r 0] sites] == $wall}
set r [pnr_widen_probe $tseed $tcell [expr {$wall - 1}] 0 0 tctx]
check "tw22111: a probe routes" {$r ne ""}
set tsp [dict get [lindex $r 0] spread]
check "tw22111: one boundary widened ($tsp), [dict get [lindex $r 0] sites] sites, narrower than every loaded boundary widened ($wall)" \
    {[llength [lsearch -all -exact $tsp 0]] == $tnb - 1 && [dict get [lindex $r 0] sites] < $wall && [dict get [lindex $r 0] sites] <= 14}
check "tw22111: no probe wider than asked" {[pnr_widen_probe $tseed $tcell 13 0 0 tctx] eq ""}
tech::use_place [lindex $r 0]
check "tw22111: every signal port has a pin" {[llength [dict keys [cell_pins $tcell [lindex $r 1]]]] == 6}
unit_done "unit widen"
