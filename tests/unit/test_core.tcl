# Unit tests of the core stages on plain data, without Magic.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] src ilsynth.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set spice {
.subckt t_inv A Y VGND VNB VPB VPWR
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2 nf=1 m=1
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 m=1
.ends
}
declare_cell t_inv Y {!$A} inv_2
set cell [parse_spice $spice t_inv]
check "parse ports" {[dict get $cell ports] eq {A Y VGND VNB VPB VPWR}}
check "parse devices" {[llength [dict get $cell devices]] == 2}
set cell [check_cell $cell [cell_function t_inv]]
set folded [fold_devices $cell]
set ws [lmap d [dict get $folded devices] {dict get $d w}]
check "fold: 2 p fingers of 1.0 and 2 n fingers of 0.65" {[lsort -real $ws] eq {0.65 0.65 1.0 1.0}}
check "fold keeps total width" {abs([tcl::mathop::+ {*}$ws] - 3.3) < 1e-9}
# declared function
check "eval maj" {[eval_function [dict create name m output X inputs {A B C} expr {($A&&$B)||($A&&$C)||($B&&$C)}] {A 1 B 0 C 1}] == 1}
check "eval tw211 B alone is 0" {[eval_function [dict create inputs {A B C} expr {2*$A + $B + $C >= 1.5}] {A 0 B 1 C 0}] == 0}
# bad input
fails "unknown device" {check_cell [parse_spice [string map {nfet_01v8 nfet_01v8_lvt} $spice] t_inv] [cell_function t_inv]} {*outside the template*}
fails "port missing from function" {
    declare_cell t_inv Y {!$B} inv_1
    check_cell [parse_spice $spice t_inv] [cell_function t_inv]} {*port A is missing from the declared function*}
declare_cell t_inv Y {!$A} inv_2
fails "no subckt" {parse_spice $spice nosuch} {no .subckt nosuch*}
# place + route of the folded inverter: width, contacts, li1 spacing
set order [euler_order [dict get $folded devices]]
lassign [place_and_route $folded $order 0] place routed
# 3 sites, as the kit inv_2: 0.43 contacted pitch, the poly contact beside the edge
check "inv_2 fits 3 sites" {[dict get $place sites] == 3}
check "no two nets on neighbouring li1 nodes" {[grid_clashes [dict get $routed grid]] == 0}
check "every port has a pin on an hd track" {[llength [dict keys [cell_pins $folded $routed]]] == 2}
fails "width limit" {place_and_route $folded $order 2} {*over the limit of 2*}
# a buffer: a narrow first stage sharing its power slot with a wider second
# stage.  The wider diffusion steps back beside the narrow gate: it keeps
# poly.4 from that gate's poly where it reaches past the narrow device, and
# still overhangs its own gate by poly.7.
set bspice {
.subckt t_buf A X VGND VNB VPB VPWR
XM1 Ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM2 Ab A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM3 X Ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM4 X Ab VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
}
declare_cell t_buf X {$A} buf_1
set bcell [fold_devices [check_cell [parse_spice $bspice t_buf] [cell_function t_buf]]]
set bplace [place_cell $bcell [euler_order [dict get $bcell devices]]]
set worst_overhang 9; set worst_poly4 9
foreach f [dict get $bplace fets] {
    lassign [dict get $f rect] fx1 fy1 fx2 fy2
    foreach d [dict get $bplace diff [dict get $f row]] {
        lassign $d dx1 dy1 dx2 dy2
        # diffusion over the device's full width, beside its gate
        if {$dy1 <= $fy1 + 1e-9 && $dy2 >= $fy2 - 1e-9 && $dx1 <= $fx1 + 1e-9 && $dx2 >= $fx2 - 1e-9} {
            set worst_overhang [expr {min($worst_overhang, $fx1 - $dx1, $dx2 - $fx2)}]
        }
        # diffusion reaching past the device in y, beside its gate poly
        if {$dy2 > $fy2 + 1e-9 || $dy1 < $fy1 - 1e-9} {
            if {$dx2 <= $fx1 + 1e-9 || $dx1 >= $fx2 - 1e-9} {
                set worst_poly4 [expr {min($worst_poly4, max($fx1 - $dx2, $dx1 - $fx2))}]
            }
        }
    }
}
check "mixed widths: diffusion overhangs each gate by poly.7 ($worst_overhang)" {$worst_overhang >= [tech::r poly.7] - 1e-9}
check "mixed widths: wider diffusion keeps poly.4 from the narrow gate ($worst_poly4)" {$worst_poly4 >= [tech::r poly.4] - 1e-9 && $worst_poly4 < 1}
# ... and the two gates sit far enough apart for their poly contacts side
# by side (poly.2): beside the wide diffusion the channel has room for
# poly contacts at one height only
set bgates [lsort -real [lmap g [dict get $bplace gates] {tech::node_x [dict get $g k]}]]
check "mixed widths: gates keep room for two pads side by side" {[lindex $bgates 1] - [lindex $bgates 0] >= [tech::r licon.1] + 2 * [tech::r licon.8] + [tech::r poly.2] - 1e-9}
# short strips: one row fewer, fewer cuts in a wide diffusion
lassign [slot_contact p 1.0 0] cuts0 lo0 hi0
lassign [slot_contact p 1.0 0 1] cuts1 lo1 hi1
check "short strip stays further from the channel" {$lo1 > $lo0 && $hi1 == $hi0 && [llength $cuts1] < [llength $cuts0]}
# a break costs 0.52 um between slot centres (difftap.3), not three full steps
set bxs [dict get $bplace xs]
check "node steps keep li.3 two nodes apart" {[apply {{xs} {
    for {set k 2} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] - [lindex $xs [expr {$k - 2}]] < [tech::r li.1] + [tech::r li.3] - 1e-9} { return 0 }
    }
    return 1 }} $bxs]}
# negotiated routing: tw211 (netlist of cells/ils_hd__tw211_1.sch, kept as a
# case) fits its kit cell's 6 sites; some 6-site placements route only when
# the greedy router gives way to negotiation, and the result keeps every
# net off the others' neighbours
source [file join $::ilsynth_root cells cells.tcl]
set f [open [file join $::ilsynth_root tests cases tw211_netlist.spice]]; set tspice [read $f]; close $f
set tcell [fold_devices [check_cell [parse_spice $tspice ils_hd__tw211_1] [cell_function ils_hd__tw211_1]]]
lassign [place_and_route $tcell [euler_order [dict get $tcell devices]] 6] tplace trouted
check "tw211 fits 6 sites" {[dict get $tplace sites] == 6}
# a 6-site placement of one of its orders that the greedy router alone
# cannot route, and negotiation can
set tneg ""
foreach v [order_variants [dict get $tcell devices] [cell_order [dict get $tcell devices]] 240] {
    foreach short {0 1} {
        set tp [place_cell $tcell $v {} 0 0 $short]
        if {[dict get $tp sites] != 6 || ![catch {route_cell $tcell $tp 8 0}]} continue
        if {![catch {route_cell $tcell $tp 8 1} r]} { set tneg $r; break }
    }
    if {$tneg ne ""} break
}
check "tw211: a 6-site placement routed only by negotiation" {$tneg ne "" && [dict exists $tneg negotiated]}
check "tw211 negotiated: no two nets on neighbouring li1 nodes" {$tneg ne "" && [grid_clashes [dict get $tneg grid]] == 0}
tech::use_place $tplace
set txs [dict get $tplace xs]
check "tw211: nodes two apart keep li.3, the last keeps li.3/2 from the edge" {[apply {{xs w} {
    for {set k 2} {$k < [llength $xs]} {incr k} {
        if {[lindex $xs $k] - [lindex $xs [expr {$k - 2}]] < 0.34 - 1e-9} { return 0 }
    }
    return [expr {[lindex $xs end] <= $w - 0.17 + 1e-9}] }} $txs [dict get $tplace width]]}
# an li1 node between the first slot and the edge only where node 2 keeps li.3
tech::set_nodes {0.17 0.295 0.51 0.725}
check "edge node usable" {$::tech::kmin == 0}
tech::set_nodes {0.17 0.26 0.475 0.69}
check "edge node too close to node 2" {$::tech::kmin == 1}
tech::set_nodes $txs
check "tw211: no two nets on neighbouring li1 nodes" {[grid_clashes [dict get $trouted grid]] == 0}
check "tw211: every port has a pin" {[llength [dict keys [cell_pins $tcell $trouted]]] == 4}
# maj3 (netlist of cells/ils_hd__maj3_1.sch, kept as a case) fits its kit
# cell's 8 sites only with short contact strips: the output inverter's
# wide pfet strip otherwise blocks the channel row beside it
set f [open [file join $::ilsynth_root tests cases maj3_netlist.spice]]; set mspice [read $f]; close $f
set mcell [fold_devices [check_cell [parse_spice $mspice ils_hd__maj3_1] [cell_function ils_hd__maj3_1]]]
set mvar ""
foreach v [order_variants [dict get $mcell devices] [euler_order [dict get $mcell devices]] 240] {
    if {[lmap c [dict get $v columns] {dict get $c gate}] eq "B A A C C B Xb"} { set mvar $v }
}
check "maj3: the variant B A A C C B Xb is among the orderings" {$mvar ne ""}
set mplace [place_cell $mcell $mvar {} 0 edge 1]
check "maj3: 8 sites with short strips" {[dict get $mplace sites] == 8 && [dict get $mplace shortened]}
set mrouted [route_cell $mcell $mplace 8 1]
check "maj3: no two nets on neighbouring li1 nodes" {[grid_clashes [dict get $mrouted grid]] == 0}
check "maj3: every port has a pin" {[llength [dict keys [cell_pins $mcell $mrouted]]] == 4}
fails "maj3 in 8 sites without short strips" {route_cell $mcell [place_cell $mcell $mvar {} 0 edge 0] 8 1} {*cannot be routed*}
# buf_1 (netlist of cells/ils_hd__buf_1.sch, kept as a case) fits its kit
# cell's 3 sites only as a fine placement: rows where the template needs
# them, flat power strips, the output's poly contact moved toward the power
# slot so the output X passes at the right edge, and the input's gate
# bending away from that contact in the channel
set f [open [file join $::ilsynth_root tests cases buf_netlist.spice]]; set uspice [read $f]; close $f
set ucell [fold_devices [check_cell [parse_spice $uspice ils_hd__buf_1] [cell_function ils_hd__buf_1]]]
set uvar [lindex [order_variants [dict get $ucell devices] [euler_order [dict get $ucell devices]] 240] 0]
set uplace [place_cell $ucell $uvar {} 0 0 0 1]
check "buf: fine placement in 3 sites" {[dict get $uplace sites] == 3}
set uys [dict get $uplace ys]
check "fine rows: neighbours at least y_pitch apart" {[apply {{ys} {
    for {set j 1} {$j < [llength $ys]} {incr j} {
        if {[lindex $ys $j] - [lindex $ys [expr {$j - 1}]] < $::tech::y_pitch - 1e-9} { return 0 }
    }
    return 1 }} $uys]}
check "fine rows: two rows around the kit's edge npc band centre" {1.075 in $uys && 1.245 in $uys}
check "buf: flat power strips" {[llength [lsearch -all -exact [lmap c [dict get $uplace contacts] {expr {[dict get $c net] in {VPWR VGND} && [dict get $c flat]}}] 1]] == 2}
set ujogs [lmap g [dict get $uplace gates] {dict get $g jog}]
check "buf: the input gate jogs left, the output gate stays straight ($ujogs)" {[lindex $ujogs 0] < 0 && [lindex $ujogs 0] >= -$::tech::max_jog && [lindex $ujogs 1] == 0}
set jg [lindex [dict get $uplace gates] 0]
set step [lindex [dict get $jg poly] 1]
check "jog: poly.1a across the step ([jog_step 0.15 [dict get $jg jog]])" {
    hypot(0.15 - abs([dict get $jg jog]), [lindex $step 3] - [lindex $step 1]) >= [tech::r poly.1a] - 1e-9}
set urouted [route_cell $ucell $uplace 8 1]
# li1 of two nets: node squares keep li.3 in real coordinates
proc real_clashes {grid} {
    set keys [dict keys $grid]
    set n 0
    foreach a $keys {
        lassign [split $a ,] ka ja
        foreach b $keys {
            if {[dict get $grid $a] eq [dict get $grid $b]} continue
            lassign [split $b ,] kb jb
            set d [expr {max(abs([tech::node_x $ka] - [tech::node_x $kb]), abs([tech::row_y $ja] - [tech::row_y $jb]))}]
            if {$d < [tech::r li.1] + [tech::r li.3] - 1e-9} { incr n }
        }
    }
    return $n
}
check "buf: no two nets' li1 closer than li.3" {[real_clashes [dict get $urouted grid]] == 0}
check "buf: both ports have a pin" {[llength [dict keys [cell_pins $ucell $urouted]]] == 2}
set worst 9
foreach {k nodes yc net ks bar} [dict get $urouted pads] {
    foreach g [dict get $uplace gates] {
        if {[dict get $g net] eq $net} continue
        foreach r [dict get $g poly] { set worst [expr {min($worst, [rect_dist [pad_poly $k $yc] $r], [rect_dist $bar $r])}] }
    }
}
check "buf: poly contacts keep poly.2 from the other gate as drawn ($worst)" {$worst >= [tech::r poly.2] - 1e-9}
fails "buf in 3 sites without a fine placement" {route_cell $ucell [place_cell $ucell $uvar {} 0 0 0 0] 8 1} {*cannot be routed*}
# long-L option: only the selected devices change; the written netlist
# parses back to the same devices
set long [lengthen_l $cell 0.5 nfet]
check "long-L nfet only" {[lmap d [dict get $long devices] {dict get $d l}] eq {0.15 0.5}}
set long [lengthen_l $cell 0.5 XM1]
check "long-L by name" {[lmap d [dict get $long devices] {dict get $d l}] eq {0.5 0.15}}
fails "long-L selector matching nothing" {lengthen_l $cell 0.5 XM9} {*matches no device*}
fails "long-L below the minimum" {lengthen_l $cell 0.1 all} {*not a length of at least*}
set back [parse_spice [write_spice [dict replace $long source t_inv]] t_inv]
check "write_spice round trip" {[lmap d [dict get $back devices] {list [dict get $d l] [dict get $d w] [dict get $d g]}] eq {{0.5 2 A} {0.15 1.3 A}}}
# the build applies the option to the parsed schematic, before check_cell
# types the devices: nfet and pfet selectors work on it too
check "long-L pfet on parsed devices" {![dict exists [lindex [dict get $back devices] 0] type] &&
    [lmap d [dict get [lengthen_l $back 0.3 pfet] devices] {dict get $d l}] eq {0.3 0.15}}
check "long-L nfet on parsed devices" {[lmap d [dict get [lengthen_l $back 0.3 nfet] devices] {dict get $d l}] eq {0.5 0.3}}
check "a long gate sits one node from its slots, licon.11 from them" {[gate_step 0.15] == 0.215 && abs([gate_step 0.25] - 0.265) < 1e-9 && abs([gate_step 0.18] - 0.23) < 1e-9}
# the size option (the lp variants, specification S3.9): per device type, in order, the
# later pair overriding; w, l and m; what a pair leaves out stays
set sized [resize_devices $back {all {l 0.18} pfet {w 1.0 l 0.25}}]
check "size option: pfet W and L, nfet L" {[lmap d [dict get $sized devices] {list [dict get $d l] [dict get $d w]}] eq {{0.25 1.0} {0.18 1.3}}}
set sized [resize_devices $back {nfet {w 0.42 m 2}}]
check "size option: nfet W and m" {[lmap d [dict get $sized devices] {list [dict get $d w] [dict get $d mult]}] eq {{2 1} {0.42 2}}}
fails "size option: a width below the template's" {resize_devices $back {pfet {w 0.3}}} {*not a width of at least*}
fails "size option: an unknown key" {resize_devices $back {pfet {x 0.3}}} {*none of l, w, m*}
fails "size option: a selector matching nothing" {resize_devices $back {XM7 {l 0.3}}} {*matches no device*}
fails "size option: an odd list" {resize_devices $back {pfet}} {*SELECTOR SIZE pairs*}
# stack: each picked device as N in series on its gate, drain to source,
# each of the pair's size; the written netlist parses back to the same
set sized [resize_devices $back {nfet {w 0.42 stack 2}}]
check "size option: nfet stack of 2" {[lmap d [dict get $sized devices] {list [dict get $d name] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d w]}] eq
    {{XM1 Y A VPWR 2} {XM2 Y A xm2_s1 0.42} {XM2_2 xm2_s1 A VGND 0.42}}}
set sback [parse_spice [write_spice [dict replace $sized source t_inv]] t_inv]
check "size option: a stack round trip" {[lmap d [dict get $sback devices] {list [dict get $d d] [dict get $d s]}] eq {{Y VPWR} {Y xm2_s1} {xm2_s1 VGND}}}
check "size option: stack 1 is the device" {[dict get [resize_devices $back {nfet {stack 1}}] devices] eq [dict get $back devices]}
check "size option: a later pair resizes every device of a stack" {[lmap d [dict get [resize_devices $back {nfet {stack 3} nfet {l 0.18}}] devices] {dict get $d l}] eq {0.5 0.18 0.18 0.18}}
fails "size option: a stack of 0" {resize_devices $back {nfet {stack 0}}} {*not a count of at least 1*}
# a pin pad keeps li.3 from a flat power strip, whose li1 reaches li.5
# beyond its cut (maj3_2 had its X pad, on the track at 3.45, 0.09 um from
# the VGND strip of the output stage at 3.79): nodes 0.215 um apart
set xs {}; for {set i 0} {$i < 12} {incr i} { lappend xs [tech::snap [expr {2.5 + 0.215 * $i}]] }
set ys {}; for {set j 0} {$j <= 16} {incr j} { lappend ys [tech::snap [expr {0.17 * $j}]] }
tech::use_place [dict create xs $xs ys $ys contacts {}]
check "pin pad: node 3.36 reaches the track at 3.45" {[tech::pin_x 4 0.51] == 3.45}
tech::use_place [dict create xs $xs ys $ys contacts [list [dict create row n k 6 net VGND cuts {0.295} rowlo 1 rowhi 2 flat 1]]]
check "pin pad: not beside a flat strip two nodes on" {[tech::pin_x 4 0.51] eq ""}
check "pin pad: beside the strip's end, li.3 above it, it may" {[tech::pin_x 4 0.85] == 3.45}
unit_done core
