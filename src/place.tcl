# Stage 4: place.  Turns an order (columns of p/n device entries sharing a
# gate) into geometry on the node grid: gate columns, diffusion slots,
# diffusion rectangles, contacts with their li1 strips, and the rows where
# each gate may take its poly contact.
#
# Node grid: x node k at 0.045 + 0.215 k um, y row j at 0.17 j um.  Slots
# (source/drain contacts) and gates alternate on consecutive nodes, which
# gives the contacted poly pitch of 0.43 um (tech::x_pitch).  A diffusion
# break puts the next slot three nodes on (difftap.3 between the two
# diffusions).

proc rect {x1 y1 x2 y2} {
    return [list [tech::snap $x1] [tech::snap $y1] [tech::snap $x2] [tech::snap $y2]]
}

# Largest of the x and y gaps between two rectangles (0 when they overlap);
# requiring it to be at least a spacing implies the Euclidean spacing too.
proc rect_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    return [expr {max($dx, $dy)}]
}

# y extent of a device of width w in a row (p row mirrored about mid-height).
proc diff_span {row w} {
    if {$row eq "n"} {
        return [list $::tech::ndiff_bot [tech::snap [expr {$::tech::ndiff_bot + $w}]]]
    }
    return [list [tech::snap [expr {$::tech::pdiff_top - $w}]] $::tech::pdiff_top]
}

proc mirror_row {row j} {
    return [expr {$row eq "n" ? $j : $::tech::rows - $j}]
}

# Contact cuts of a slot of width w: returns {licon_y_list strip_lo strip_hi}
# in rows, computed for the n row and mirrored for the p row.  SHORT keeps
# every strip one row further from the channel (fewer cuts in a wide
# diffusion), which frees channel rows for routes beside the strip.
proc slot_contact {row w power {short 0}} {
    set lo [expr {$::tech::ndiff_bot + [tech::r licon.5c]}]
    set hi [expr {$::tech::ndiff_bot + $w - [tech::r licon.5c]}]
    # a signal strip starts at row 2: row 1 touches the rail (li.3)
    set base [expr {$power ? 0 : 2}]
    set strip_bot [expr {[tech::row_y $base] - [tech::r li.1] / 2.0}]
    set lo [expr {max($lo, $strip_bot + [tech::r li.5])}]
    set c [tech::r licon.1]
    # cuts stop where the strip would leave the diffusion's own rows and
    # enter the channel kept free for poly contacts and crossing routes
    set cap [expr {[dict get $::tech::strip_max_row $row] - ($short ? 1 : 0)}]
    set cuts {}
    for {set y $lo} {$y + $c <= $hi + 1e-9} {set y [expr {$y + $c + [tech::r licon.2]}]} {
        if {[strip_top_row [expr {$y + $c}]] > $cap} break
        lappend cuts [tech::snap $y]
    }
    if {![llength $cuts]} { error "slot of width $w has no room for a contact" }
    set hirow [strip_top_row [expr {[lindex $cuts end] + $c}]]
    set rows [list $base $hirow]
    if {$row eq "p"} {
        set m {}
        foreach y $cuts { lappend m [tech::snap [expr {$::tech::cell_h - $y - $c}]] }
        set cuts $m
        set rows [list [mirror_row p $hirow] [mirror_row p $base]]
    }
    return [list $cuts {*}$rows]
}

# Top row of an li1 strip enclosing a cut whose top is at y (li.5).
proc strip_top_row {y} {
    set top [expr {$y + [tech::r li.5]}]
    return [expr {int(ceil(($top - [tech::r li.1] / 2.0) / $::tech::y_pitch - 1e-9))}]
}

# Which signal nets need a contact at a slot: nets seen at more than one
# slot or gate, and ports.  A net at one slot only is a series node inside
# shared diffusion and needs none.
proc nets_needing_contact {cell slots gates} {
    set count {}
    dict for {key s} $slots { dict incr count [dict get $s net] }
    foreach g $gates { dict incr count [dict get $g net] }
    set need {}
    dict for {net n} $count {
        if {$n > 1 || $net in [dict get $cell ports]} { lappend need $net }
    }
    return $need
}

# Gate length of a column: the longest of its devices.
proc column_length {col devs} {
    set L [tech::r poly.1a]
    foreach row {p n} {
        set e [dict get $col $row]
        if {$e ne ""} { set L [expr {max($L, [dict get $devs [dict get $e dev] l])}] }
    }
    return $L
}

# Nodes between a slot and a gate of length L: licon.11 from the contact.
proc gate_offset {L} {
    for {set d 1} {$d <= 3} {incr d} {
        set room [expr {$d * $::tech::x_pitch - [tech::r licon.1] / 2 - [tech::r licon.11]}]
        if {$L / 2 <= $room + 1e-9} { return $d }
    }
    error "gate length $L is too long for the template"
}

# Is the boundary after column c shared diffusion in every row that has a
# device on either side?  Otherwise it is a break (or a row ends there).
proc boundary_tight {a b} {
    foreach row {p n} {
        set ea [dict get $a $row]; set eb [dict get $b $row]
        if {$ea eq "" && $eb eq ""} continue
        if {$ea eq "" || $eb eq "" || [dict get $ea right] ne [dict get $eb left]} { return 0 }
    }
    return 1
}

# Slots shared by devices of different widths: a dict "c,row" -> {a b},
# the devices (dicts) left and right of the boundary after column c.
proc mixed_slots {cols devs} {
    set out {}
    for {set c 0} {$c + 1 < [llength $cols]} {incr c} {
        set a [lindex $cols $c]; set b [lindex $cols [expr {$c + 1}]]
        if {[dict get $a rlo] != [dict get $b llo]} continue
        foreach row {p n} {
            set ea [dict get [dict get $a col] $row]; set eb [dict get [dict get $b col] $row]
            if {$ea eq "" || $eb eq ""} continue
            set da [dict get $devs [dict get $ea dev]]; set db [dict get $devs [dict get $eb dev]]
            if {abs([dict get $da w] - [dict get $db w]) < 1e-9} continue
            dict set out $c,$row [list $da $db]
        }
    }
    return $out
}

# place_cell CELL ORDER ?SPREAD? ?JUMPERS?: SPREAD lists, per boundary
# between columns, extra nodes that widen it (room for routes between poly
# contacts).  JUMPERS adds that many poly jumper columns after the last slot:
# poly wires over no diffusion, which let one net cross li1 routes.
# SHIFT moves every node right (a number, or "edge", see below); SHORT
# gives every contact strip one row fewer (slot_contact).
proc place_cell {cell order {spread {}} {jumpers 0} {shift 0} {short 0}} {
    set name [dict get $cell name]
    set columns [dict get $order columns]
    set devs {}
    foreach d [dict get $cell devices] { dict set devs [dict get $d name] $d }
    set ncol [llength $columns]

    # 1. node positions.  Each column: left slot range, gate, right slot range.
    set cols {}
    set lo 1; set hi 1
    # x steps that differ from x_pitch: node -> step from the node before
    set steps {}
    for {set c 0} {$c < $ncol} {incr c} {
        set col [lindex $columns $c]
        # a long gate sits two nodes from its slots (licon.11)
        set d [gate_offset [column_length $col $devs]]
        set g [expr {$hi + $d}]
        set extra [expr {$c < [llength $spread] ? [lindex $spread $c] : 0}]
        set rlo [expr {$g + $d}]
        set item [dict create llo $lo lhi $hi gate $g col $col]
        if {$c + 1 < $ncol && [boundary_tight $col [lindex $columns [expr {$c + 1}]]]} {
            set rhi [expr {$rlo + $extra}]
            set lo $rlo; set hi $rhi
        } else {
            # a break: difftap.3 between the two diffusions needs 3 nodes
            set rhi $rlo
            set lo [expr {$rlo + 3 + $extra}]; set hi $lo
            foreach st $::tech::break_steps i {1 2 3} { dict set steps [expr {$rlo + $i}] $st }
        }
        dict set item rlo $rlo
        dict set item rhi $rhi
        lappend cols $item
    }
    # devices of different widths sharing a slot: the wider diffusion steps
    # back to poly.4 from the narrower device's gate and must still overhang
    # its own gate by poly.7, which may need the two gates further apart
    set mixed [mixed_slots $cols $devs]
    dict for {key pair} $mixed {
        lassign [split $key ,] c row
        lassign $pair da db
        set ga [dict get [lindex $cols $c] gate]; set gb [dict get [lindex $cols [expr {$c + 1}]] gate]
        set need [expr {([dict get $da l] + [dict get $db l]) / 2 + [tech::r poly.4] + [tech::r poly.7]}]
        # the wider diffusion leaves room for poly contacts at one
        # height only: the two gates' pads side by side keep poly.2
        set need [expr {max($need, [tech::r licon.1] + 2 * [tech::r licon.8] + [tech::r poly.2])}]
        set have 0
        for {set k [expr {$ga + 1}]} {$k <= $gb} {incr k} {
            set have [expr {$have + ([dict exists $steps $k] ? [dict get $steps $k] : $::tech::x_pitch)}]
        }
        if {$have < $need - 1e-9} {
            set st [expr {[dict exists $steps $gb] ? [dict get $steps $gb] : $::tech::x_pitch}]
            dict set steps $gb [tech::snap [expr {$st + $need - $have}]]
        }
    }
    set last [dict get [lindex $cols end] rhi]
    # SHIFT moves every node right, which may make room for an li1 node
    # between the first slot and the cell edge (tech::kmin)
    # ("edge": just enough for that node)
    set edge [tech::edge_node_x]
    set xs [list [tech::snap $::tech::x_origin]]
    for {set k 1} {$k <= $last} {incr k} {
        set st [expr {[dict exists $steps $k] ? [dict get $steps $k] : $::tech::x_pitch}]
        lappend xs [tech::snap [expr {[lindex $xs end] + $st}]]
    }
    if {$shift eq "edge"} {
        set shift [expr {max(0, $edge + [tech::r li.1] + [tech::r li.3] - [lindex $xs 2])}]
    }
    set xs [lmap x $xs {tech::snap [expr {$x + $shift}]}]
    if {[lindex $xs 2] - $edge >= [tech::r li.1] + [tech::r li.3] - 1e-9} { lset xs 0 $edge }
    tech::set_nodes $xs
    # boundary: diffusion edge plus half of difftap.3 from the cell edge
    set need_x [expr {[tech::node_x $last] + [tech::r licon.1] / 2 + [tech::r licon.5a] + [tech::r difftap.3] / 2}]
    # jumper columns: two nodes from the diffusion (poly.4, licon.14 and
    # licon.9 for their contacts), three apart (poly.2 between contacts);
    # their contacts' npc keeps npc.2 from the cell edge
    set jks {}
    for {set i 0} {$i < $jumpers} {incr i} {
        set kj [expr {$last + 2 + 3 * $i}]
        lappend jks $kj
        set need_x [expr {max($need_x, [tech::node_x $kj] + [tech::r licon.1] / 2 + [tech::r npc.enc] + [tech::r npc.2])}]
    }
    set sites [expr {int(ceil($need_x / [tech::r site_w] - 1e-9))}]
    set width [tech::snap [expr {$sites * [tech::r site_w]}]]
    # usable nodes keep li1 half of li.3 inside the boundary
    set nodes 1
    while {[tech::node_x $nodes] + [tech::r li.1] / 2 + [tech::r li.3] / 2 <= $width + 1e-9} { incr nodes }
    # the nodes past the last slot, and one more at the edge where it keeps
    # li.3 to the node two before it
    while {[llength $xs] < $nodes} { lappend xs [tech::node_x [llength $xs]] }
    set xe [tech::snap [expr {$width - $edge}]]
    if {$xe > [lindex $xs end] + 1e-9 && $xe - [lindex $xs end-1] >= [tech::r li.1] + [tech::r li.3] - 1e-9} {
        lappend xs $xe
        incr nodes
    }
    tech::set_nodes $xs

    # 2. diffusion, transistors, slots (a slot: row, node range, net, width)
    set half_c [expr {[tech::r licon.1] / 2 + [tech::r licon.5a]}]
    set diff {p {} n {}}
    set fets {}
    set gates {}
    set slots {}
    set ci -1
    foreach pc $cols {
        incr ci
        set col [dict get $pc col]
        set xg [tech::node_x [dict get $pc gate]]
        set L [tech::r poly.1a]
        foreach row {p n} {
            set e [dict get $col $row]
            if {$e eq ""} continue
            set d [dict get $devs [dict get $e dev]]
            set w [dict get $d w]
            set L [dict get $d l]
            lassign [diff_span $row $w] y1 y2
            set x1 [expr {[tech::node_x [dict get $pc lhi]] - $half_c}]
            set x2 [expr {[tech::node_x [dict get $pc rlo]] + $half_c}]
            # beside a narrower device sharing the slot, the wider diffusion
            # steps back to poly.4 from that device's gate (its poly runs
            # on past its own diffusion); the contacts sit in the common width
            foreach side {l r} nb [list [expr {$ci - 1}] [expr {$ci + 1}]] {
                set key [expr {$side eq "l" ? $ci - 1 : $ci}],$row
                if {![dict exists $mixed $key]} continue
                set nd [lindex [dict get $mixed $key] [expr {$side eq "l" ? 0 : 1}]]
                if {[dict get $nd w] >= $w - 1e-9} continue
                set xn [tech::node_x [dict get [lindex $cols $nb] gate]]
                set reach [expr {[dict get $nd l] / 2 + [tech::r poly.4]}]
                if {$side eq "l"} { set x1 [expr {max($x1, $xn + $reach)}] } else { set x2 [expr {min($x2, $xn - $reach)}] }
            }
            dict lappend diff $row [rect $x1 $y1 $x2 $y2]
            lappend fets [dict create row $row dev [dict get $e dev] net [dict get $col gate] \
                rect [rect [expr {$xg - $L / 2}] $y1 [expr {$xg + $L / 2}] $y2]]
            foreach side {l r} net [list [dict get $e left] [dict get $e right]] {
                set key $row,[dict get $pc ${side}lo]
                if {[dict exists $slots $key]} {
                    set s [dict get $slots $key]
                    if {[dict get $s net] ne $net} { error "$name: slot $key has two nets" }
                    dict set slots $key w [expr {min([dict get $s w], $w)}]
                } else {
                    dict set slots $key [dict create row $row lo [dict get $pc ${side}lo] \
                        hi [dict get $pc ${side}hi] net $net w $w]
                }
            }
        }
        set Lcol [column_length $col $devs]
        set Lrow {}
        foreach row {p n} {
            set e [dict get $col $row]
            dict set Lrow $row [expr {$e eq "" ? $Lcol : [dict get $devs [dict get $e dev] l]}]
        }
        lappend gates [dict create k [dict get $pc gate] net [dict get $col gate] L $Lcol \
            Lp [dict get $Lrow p] Ln [dict get $Lrow n]]
    }
    # 3. slot diffusion bridges and contacts (at the middle of a slot)
    set need [nets_needing_contact $cell $slots $gates]
    set shortened 0
    set contacts {}
    dict for {key s} $slots {
        set row [dict get $s row]
        set net [dict get $s net]
        if {[dict get $s hi] > [dict get $s lo]} {
            lassign [diff_span $row [dict get $s w]] y1 y2
            dict lappend diff $row [rect [expr {[tech::node_x [dict get $s lo]] - $half_c}] $y1 \
                [expr {[tech::node_x [dict get $s hi]] + $half_c}] $y2]
        }
        set power [expr {$net in {VPWR VGND}}]
        if {$power} {
            set want [expr {$row eq "p" ? "VPWR" : "VGND"}]
            if {$net ne $want} { error "$name: $net in the $row row (static CMOS only)" }
        } elseif {$net ni $need} continue
        lassign [slot_contact $row [dict get $s w] $power $short] cuts rlo rhi
        if {$short && $cuts ne [lindex [slot_contact $row [dict get $s w] $power] 0]} { set shortened 1 }
        set k [expr {([dict get $s lo] + [dict get $s hi]) / 2}]
        lappend contacts [dict create row $row k $k net $net cuts $cuts rowlo $rlo rowhi $rhi]
    }

    set place [dict create name $name sites $sites width $width nodes $nodes xs $xs shift $shift shortened $shortened \
        diff $diff fets $fets gates $gates contacts $contacts spread $spread jumpers $jks]
    # 4. gate groups: neighbouring columns of one gate net share a poly bar
    # and one poly contact, which may sit on a gate or on a slot beside it
    set groups {}
    foreach g [lsort -command {apply {{a b} {expr {[dict get $a k] - [dict get $b k]}}}} $gates] {
        set last [lindex $groups end]
        # consecutive gates of one net (no gate between them) share a bar
        if {$last ne "" && [dict get $last net] eq [dict get $g net]} {
            dict lappend last ks [dict get $g k]
            dict set last L [expr {max([dict get $last L], [dict get $g L])}]
            lset groups end $last
        } else {
            lappend groups [dict create net [dict get $g net] ks [list [dict get $g k]] L [dict get $g L]]
        }
    }
    set out {}
    foreach grp $groups {
        set ks [dict get $grp ks]
        set cands {}
        for {set k [expr {[lindex $ks 0] - 1}]} {$k <= [lindex $ks end] + 1} {incr k} {
            if {$k < 0 || $k >= $nodes} continue
            foreach rc [pad_rows $place $k [dict get $grp net]] {
                lappend cands [list $k {*}$rc]
            }
        }
        lappend out [dict replace $grp cands $cands]
    }
    dict set place groups $out
    return $place
}

# Poly contact at gate node k with its licon centred at yc: the li1 pad is
# the three nodes of rows r-1..r+1, which enclose the licon by li.5 when yc
# is within 0.09 of row r.  Poly pad: licon.8 on the sides, licon.8a above
# and below.
proc pad_licon {k yc} {
    set x [tech::node_x $k]; set h [expr {[tech::r licon.1] / 2}]
    return [rect [expr {$x - $h}] [expr {$yc - $h}] [expr {$x + $h}] [expr {$yc + $h}]]
}
proc pad_poly {k yc} {
    set x [tech::node_x $k]
    set hx [expr {[tech::r licon.1] / 2 + [tech::r licon.8]}]
    set hy [expr {[tech::r licon.1] / 2 + [tech::r licon.8a]}]
    return [rect [expr {$x - $hx}] [expr {$yc - $hy}] [expr {$x + $hx}] [expr {$yc + $hy}]]
}

# Candidate poly contacts at node k: list of {nodes yc}, nodes being the li1
# pad's grid nodes.  li.5 asks 0.08 of li1 beyond the licon on two opposite
# sides, which three pad shapes give: three nodes tall (rows r-1..r+1, licon
# centre within 0.09 of row r), two nodes tall (licon centred between rows r
# and r+1), or one row three nodes wide (licon on row r, li1 beyond it on
# the left and right).
proc pad_rows {place k net} {
    set ok {}
    set slack [expr {$::tech::y_pitch + [tech::r li.1] / 2 - [tech::r li.5] - [tech::r licon.1] / 2}]
    set dys {0 -0.01 0.01 -0.02 0.02 -0.03 0.03 -0.04 0.04 -0.05 0.05 -0.06 0.06 -0.07 0.07 -0.08 0.08 -0.09 0.09}
    set n [dict get $place nodes]
    # other nets' contact strips, as grid nodes
    set strips {}
    foreach c [dict get $place contacts] {
        if {[dict get $c net] eq $net} continue
        for {set j [dict get $c rowlo]} {$j <= [dict get $c rowhi]} {incr j} { dict set strips [dict get $c k],$j 1 }
    }
    # npc (Magic draws it npc.enc around the licon) stays npc.2 inside the
    # cell edge, or runs to the edge in the kit's edge band (pad_edge_npc);
    # poly keeps half of poly.2 from the edge
    set x [tech::node_x $k]
    set W [dict get $place width]
    set hx [expr {[tech::r licon.1] / 2 + [tech::r licon.8]}]
    if {$x - $hx < [tech::r poly.2] / 2 - 1e-9 || $x + $hx > $W - [tech::r poly.2] / 2 + 1e-9} { return {} }
    foreach shape {wide 2 3} {
        for {set r 2} {$r <= $::tech::rows - 2} {incr r} {
            switch $shape {
                3 {
                    set nodes [list [list $k [expr {$r - 1}]] [list $k $r] [list $k [expr {$r + 1}]]]
                    set y0 [tech::row_y $r]; set tries $dys
                }
                2 {
                    set nodes [list [list $k $r] [list $k [expr {$r + 1}]]]
                    set y0 [expr {[tech::row_y $r] + $::tech::y_pitch / 2}]; set tries {0 -0.005 0.005}
                }
                wide {
                    set nodes [list [list [expr {$k - 1}] $r] [list $k $r] [list [expr {$k + 1}] $r]]
                    set y0 [tech::row_y $r]; set tries {0}
                }
            }
            set clash 0
            foreach nd $nodes {
                lassign $nd kk jj
                if {$jj < 2 || $jj > $::tech::rows - 2 || $kk < 0 || $kk >= $n} { set clash 1; break }
                foreach dk {-1 0 1} {
                    foreach dj {-1 0 1} {
                        if {[dict exists $strips [expr {$kk + $dk}],[expr {$jj + $dj}]]} { set clash 1 }
                    }
                }
            }
            if {$clash} continue
            foreach dy $tries {
                if {abs($dy) > $slack + 1e-9} continue
                set yc [tech::snap [expr {$y0 + $dy}]]
                set lic [pad_licon $k $yc]
                set pad [pad_poly $k $yc]
                set fine 1
                foreach row {p n} {
                    foreach d [dict get $place diff $row] {
                        set space [tech::r [expr {$row eq "p" ? "licon.9" : "licon.14"}]]
                        if {[rect_gap $lic $d] < $space - 1e-9 ||
                            [rect_gap $pad $d] < [tech::r poly.4] - 1e-9} { set fine 0 }
                    }
                }
                if {$fine && ![pad_edge_ok $place $k $yc]} { set fine 0 }
                if {$fine} { lappend ok [list $nodes $yc]; break }
            }
        }
    }
    return $ok
}

# npc of a poly contact at node k, centre yc, that must run to a cell edge
# (it would come closer than npc.2 to it): the rectangle from the edge to the
# far side of the contact's own npc, or "" when the contact keeps npc.2.
proc pad_edge_npc {width k yc} {
    set x [tech::node_x $k]
    set e [expr {[tech::r licon.1] / 2 + [tech::r npc.enc]}]
    set x1 [expr {$x - $e}]; set x2 [expr {$x + $e}]
    set near 0
    if {$x1 < [tech::r npc.2] - 1e-9} { set x1 0; set near 1 }
    if {$x2 > $width - [tech::r npc.2] + 1e-9} { set x2 $width; set near 1 }
    if {!$near} { return "" }
    lassign $::tech::edge_npc_band lo hi
    return [rect $x1 [expr {min($lo, $yc - $e)}] $x2 [expr {max($hi, $yc + $e)}]]
}

# May a poly contact at node k, centre yc, take its place: one that keeps
# npc.2 from the edges always may; one whose npc runs to an edge only with
# its npc exactly the kit's edge band (licon centred in it) and licon.4
# from every diffusion contact.
proc pad_edge_ok {place k yc} {
    set band [pad_edge_npc [dict get $place width] $k $yc]
    if {$band eq ""} { return 1 }
    lassign $::tech::edge_npc_band lo hi
    if {abs($yc - ($lo + $hi) / 2) > 1e-9} { return 0 }
    set h [expr {[tech::r licon.1] / 2}]
    foreach c [dict get $place contacts] {
        set x [tech::node_x [dict get $c k]]
        foreach y [dict get $c cuts] {
            set cut [rect [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y + [tech::r licon.1]}]]
            if {[rect_gap $band $cut] < [tech::r licon.4] - 1e-9} { return 0 }
        }
    }
    return 1
}

# Poly of a gate group with its contact at node k, centre yc: the bar that
# joins its columns and reaches the pad, as one rectangle (no notches).
proc group_bar {ks k yc {L 0.15}} {
    set hx [expr {[tech::r licon.1] / 2 + [tech::r licon.8]}]
    set hy [expr {[tech::r licon.1] / 2 + [tech::r licon.8a]}]
    set half [expr {$L / 2}]
    set x1 [expr {min([tech::node_x $k] - $hx, [tech::node_x [lindex $ks 0]] - $half)}]
    set x2 [expr {max([tech::node_x $k] + $hx, [tech::node_x [lindex $ks end]] + $half)}]
    return [rect $x1 [expr {$yc - $hy}] $x2 [expr {$yc + $hy}]]
}

# Two poly pads may sit on neighbouring gates only if they can be merged
# (same net, same row) or are far enough apart for poly.2.
proc pads_compatible {k1 y1 net1 k2 y2 net2} {
    set a [pad_poly $k1 $y1]; set b [pad_poly $k2 $y2]
    if {$net1 eq $net2 && $y1 == $y2} { return 1 }
    # the other pad against this gate's plain poly column is always clear at
    # one site; only pad-to-pad needs checking
    return [expr {[rect_gap $a $b] >= [tech::r poly.2] - 1e-9}]
}
