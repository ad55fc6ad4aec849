# Unit tests of met1 straps in the router (specification S2.4), without Magic:
# maj3's order B A A C C B Xb in 8 sites without short strips routes only
# with met1, and the straps keep the met1 and mcon rules in real
# coordinates.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] src ilsynth.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $::ilsynth_root cells cells.tcl]
set f [open [file join $::ilsynth_root tests cases maj3_netlist.spice]]; set mspice [read $f]; close $f
set mcell [fold_devices [check_cell [parse_spice $mspice ils_hd__maj3_1] [cell_function ils_hd__maj3_1]]]
set mvar ""
foreach v [order_variants [dict get $mcell devices] [cell_order [dict get $mcell devices]] 240] {
    if {[lmap c [dict get $v columns] {dict get $c gate}] eq "B A A C C B Xb"} { set mvar $v }
}
set p [place_cell $mcell $mvar {} 0 0 0]
fails "maj3, no short strips, li1 only" {route_cell $mcell $p 8 1} {*cannot be routed*}
dict set p met1 1
set r [route_cell $mcell $p 8 1]
set m1 [dict get $r jump m1]
set vias [dict get $r jump m1vias]
check "met1: routed with straps" {[dict size $vias] >= 2 && [dict size $m1] >= 2}
tech::use_place $p
set W [dict get $p width]
# every mcon sits on an li1 node of its net and a met1 node of its net
check "met1: mcons on li1 and met1 of their net" {[apply {{vias m1 grid} {
    dict for {kj net} $vias {
        if {![dict exists $grid $kj] || [dict get $grid $kj] ne $net} { return 0 }
        if {![dict exists $m1 $kj] || [dict get $m1 $kj] ne $net} { return 0 }
    }
    return 1 }} $vias $m1 [dict get $r grid]]}
# mcons as drawn: ct.2 between any two (corners measured as drawn)
proc mcon_rect {kj} {
    lassign [split $kj ,] k j
    set x [tech::node_x $k]; set y [tech::row_y $j]; set h [expr {[tech::r ct.1] / 2}]
    return [rect [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}
proc pad_rect {kj} {
    lassign [split $kj ,] k j
    set x [tech::node_x $k]; set y [tech::row_y $j]
    set ex [expr {[tech::r ct.1] / 2 + [tech::r m1.5]}]; set ey [expr {[tech::r ct.1] / 2 + [tech::r m1.4]}]
    return [rect [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]]
}
set worst_ct 9; set worst_pad 9
foreach {a na} $vias {
    foreach {b nb} $vias {
        if {$a eq $b} continue
        set worst_ct [expr {min($worst_ct, [rect_dist [mcon_rect $a] [mcon_rect $b]])}]
        if {$na ne $nb} { set worst_pad [expr {min($worst_pad, [rect_dist [pad_rect $a] [pad_rect $b]])}] }
    }
}
check "met1: mcons keep ct.2 ($worst_ct)" {$worst_ct >= [tech::r ct.2] - 1e-9}
check "met1: pads of two nets keep m1.2 ($worst_pad)" {$worst_pad >= [tech::r m1.2] - 1e-9}
# met1 of two nets on one row keeps m1.2 as drawn (pad widths)
set worst_row 9
dict for {a na} $m1 {
    dict for {b nb} $m1 {
        lassign [split $a ,] ka ja; lassign [split $b ,] kb jb
        if {$na eq $nb || $ja != $jb} continue
        set worst_row [expr {min($worst_row, [rect_dist [pad_rect $a] [pad_rect $b]])}]
    }
}
check "met1: two nets on a row keep m1.2 ($worst_row)" {$worst_row >= [tech::r m1.2] - 1e-9}
check "met1: pads keep m1.2/2 inside the cell" {[apply {{vias W} {
    dict for {kj -} $vias {
        lassign [pad_rect $kj] x1 - x2 -
        if {$x1 < [tech::r m1.2] / 2 - 1e-9 || $x2 > $W - [tech::r m1.2] / 2 + 1e-9} { return 0 }
    }
    return 1 }} $vias $W]}
check "met1: only on the met1 tracks" {[apply {{m1} {
    dict for {kj -} $m1 {
        set y [tech::row_y [lindex [split $kj ,] 1]]
        if {[lsearch -real $::tech::m1_tracks $y] < 0} { return 0 }
    }
    return 1 }} $m1]}
check "met1: no two nets on neighbouring li1 nodes" {[apply {{grid} {
    dict for {key net} $grid {
        lassign [split $key ,] k j
        foreach {dk dj} {1 0 0 1 1 1 1 -1} {
            set k2 [expr {$k+$dk}],[expr {$j+$dj}]
            if {[dict exists $grid $k2] && [dict get $grid $k2] ne $net} { return 0 }
        }
    }
    return 1 }} [dict get $r grid]]}
# the mcon rules themselves
set st [dict create rows {3 5 7} next {3 5 5 {3 7} 7 5} own {} vias {5,5 X} xlo 0 xhi 99]
# node 6 is 0.30 from node 5: over mcon_diag, under m1_stagger and ct.1 + ct.2
tech::set_nodes {0.045 0.26 0.475 0.69 0.905 1.12 1.42 1.635 1.85 2.065}
check "mcon: ct.2 on a row" {![route_mcon_free $st 6 5 "" X] && [route_mcon_free $st 7 5 "" X]}
check "mcon: another net's pad on the next track staggered" {![route_mcon_free $st 6 7 "" Y] && [route_mcon_free $st 7 7 "" Y]}
check "mcon: own net on the next track, ct.2 at the corners" {![route_mcon_free $st 5 7 "" X] && [route_mcon_free $st 6 7 "" X]}
check "mcon: the strap's own entry" {![route_mcon_free $st 2 3 1 X] && [route_mcon_free $st 3 3 1 X]}
# a path's own mcons, not yet in the vias (maj5_1 had a net leave met1 at
# x 9.935 on one track and climb onto the next track at the same x: 0.17
# apart, mcon.2 in Magic drc(full)): route_own_mcons_ok against the path's
# mcons (PATHV)
set st0 [dict replace $st vias {}]
check "mcon: not above the path's own mcon on the next track" {![route_own_mcons_ok $st0 5 5 X {5,3}]}
check "mcon: staggered from it, it may" {[route_own_mcons_ok $st0 6 5 X {5,3}]}
check "mcon: down from a strap, ct.2 from its own entry" {![route_own_mcons_ok $st0 5 3 X {4,3}] &&
    [route_own_mcons_ok $st0 6 3 X {4,3}]}
# a pin of a cell with met1 straps stays reachable from the block's met1
# (th3of4_1's B was walled in by two other nets' straps, maj5_1's B lay
# under another net's strap: DRT-0073): OpenROAD puts an mcon with an
# L1M1 pad on some li1 node of the net and runs a met1 wire m1_escape out
# of it east, west, north or south; both keep m1.2 from other met1
set xs {}; for {set k 0} {$k < 30} {incr k} { lappend xs [expr {0.045 + 0.215 * $k}] }
tech::use_place [dict create xs $xs ys [tech::grid_rows] width 6.44]
set n 30
# row 5 is y 0.85 (a met1 track), rows 3 and 7 the tracks below and above
proc m1_row {net j ks} { set d {}; foreach k $ks { dict set d $k,$j $net }; return $d }
set full [dict merge [m1_row A 3 [lsearch -all [lrepeat 30 x] x]] [m1_row A 7 [lsearch -all [lrepeat 30 x] x]]]
check "pin access: alone" {[pin_access_node {10,5} B {} {} $n] ne ""}
check "pin access: not on the rail's row" {[pin_access_zone 10 1 PR E $n] eq "none"}
check "pin access: another net's strap over the node" {[pin_access_node {10,5} B [m1_row A 5 {9 10 11}] {} $n] eq ""}
check "pin access: its own strap there" {[pin_access_node {10,5} B [m1_row B 5 {9 10 11}] {} $n] ne ""}
check "pin access: walled in on its track 0.645 either side, straps on both next tracks" {
    [pin_access_node {10,5} B [dict merge $full [m1_row A 5 {6 7 13 14}]] {} $n] eq ""}
check "pin access: 0.86 on one side, it leaves that way" {
    [lindex [pin_access_node {10,5} B [dict merge $full [m1_row A 5 {6 7 14 15}]] {} $n] 3] eq "E"}
check "pin access: with the next tracks free it leaves north or south" {
    [lindex [pin_access_node {10,5} B [m1_row A 5 {6 7 13 14}] {} $n] 3] in {N S}}
check "pin access: another net's mcon pad on the next track above it" {
    [pin_access_node {10,5} B [dict merge $full [m1_row A 5 {6 7 14 15}]] [dict create 10,7 A] $n] eq "" &&
    [pin_access_zone 10 5 PR E $n] ne "none" && "10,7" in [lindex [pin_access_zone 10 5 PR E $n] 1]}
check "pin access: another node of the net has room" {
    [lrange [pin_access_node {10,5 20,5} B [dict merge $full [m1_row A 5 {6 7 13 14}]] {} $n] 0 1] eq {20 5}}
unit_done met1
