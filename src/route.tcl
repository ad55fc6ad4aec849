# Stage 5: route every signal on li1, on the node grid of place.tcl.
#
# A node is a 0.17 um li1 square at (x node k, row j).  Two nets never own
# 8-neighbouring nodes: at a 0.23 x 0.17 pitch that keeps li.3 (0.17) between
# them; nodes of one net that touch are drawn merged.  Poly contacts (one per
# gate column) sit at rows chosen among place's pad_rows so that neighbouring
# pads keep poly.2; the router tries pad assignments and net orders until all
# nets connect, or says the cell cannot be routed.

proc route_node_key {k j} { return "$k,$j" }

# Poly contact choices, one per gate group, that keep poly.2 between every
# group's bar and the other nets' poly; at most $limit of them.
# An assignment is a flat list: k r yc net ks, one group after another.
proc pad_assignments {place limit} {
    set out {}
    pad_assign_rec $place [dict get $place groups] 0 {} out $limit
    return $out
}
proc pad_assign_rec {place groups i chosen outVar limit} {
    upvar 1 $outVar out
    if {[llength $out] >= $limit} return
    if {$i == [llength $groups]} { lappend out $chosen; return }
    set grp [lindex $groups $i]
    set net [dict get $grp net]
    set ks [dict get $grp ks]
    set mid [expr {$::tech::rows / 2}]
    set cands [lsort -command [list apply {{m a b} {expr {abs([lindex $a 1]-$m) - abs([lindex $b 1]-$m)}}} $mid] [dict get $grp cands]]
    set half [expr {[tech::r poly.1a] / 2}]
    set y1 [expr {$::tech::ndiff_bot - [tech::r poly.8]}]
    set y2 [expr {$::tech::pdiff_top + [tech::r poly.8]}]
    foreach cand $cands {
        lassign $cand k j yc
        set bar [group_bar $ks $k $yc]
        set ok 1
        foreach other $groups {
            if {$other eq $grp} continue
            foreach kk [dict get $other ks] {
                set x [tech::node_x $kk]
                if {[rect_gap $bar [rect [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]] < [tech::r poly.2] - 1e-9} { set ok 0 }
            }
        }
        foreach row {p n} {
            foreach d [dict get $place diff $row] {
                if {[rect_gap $bar $d] < [tech::r poly.4] - 1e-9} { set ok 0 }
            }
        }
        # jumper columns may carry a contact anywhere along them
        foreach kj [dict get $place jumpers] {
            set x [tech::node_x $kj]
            set hx [expr {[tech::r licon.1] / 2 + [tech::r licon.8]}]
            if {[rect_gap $bar [rect [expr {$x - $hx}] $y1 [expr {$x + $hx}] $y2]] < [tech::r poly.2] - 1e-9} { set ok 0 }
        }
        foreach {kk jj yy nn kss} $chosen {
            if {[rect_gap $bar [group_bar $kss $kk $yy]] < [tech::r poly.2] - 1e-9} { set ok 0 }
        }
        if {$ok} {
            pad_assign_rec $place $groups [expr {$i + 1}] [concat $chosen [list $k $j $yc $net $ks]] out $limit
        }
    }
}

# The grid: dict key "k,j" -> net.  Returns "" if the fixed shapes clash.
proc route_fixed_grid {place pads} {
    set grid {}
    set n [dict get $place nodes]
    for {set k 0} {$k < $n} {incr k} {
        dict set grid [route_node_key $k 0] VGND
        dict set grid [route_node_key $k $::tech::rows] VPWR
    }
    set terms {}
    foreach c [dict get $place contacts] {
        set nodes {}
        for {set j [dict get $c rowlo]} {$j <= [dict get $c rowhi]} {incr j} {
            lappend nodes [list [dict get $c k] $j]
        }
        lappend terms [dict get $c net] $nodes
    }
    foreach {k j yc net ks} $pads {
        lappend terms $net [list [list $k [expr {$j - 1}]] [list $k $j] [list $k [expr {$j + 1}]]]
    }
    foreach {net nodes} $terms {
        foreach nd $nodes {
            lassign $nd k j
            set key [route_node_key $k $j]
            if {[dict exists $grid $key] && [dict get $grid $key] ne $net} { return "" }
            dict set grid $key $net
        }
    }
    dict for {key net} $grid {
        lassign [split $key ,] k j
        if {![route_free $grid $k $j $net $n]} { return "" }
    }
    return [list $grid $terms]
}

# May net own node (k,j)?  Inside the grid, and no other net on it or on
# any of its eight neighbours.
proc route_free {grid k j net n} {
    if {$k < 0 || $k >= $n || $j < 0 || $j > $::tech::rows} { return 0 }
    for {set dk -1} {$dk <= 1} {incr dk} {
        for {set dj -1} {$dj <= 1} {incr dj} {
            set key [route_node_key [expr {$k + $dk}] [expr {$j + $dj}]]
            if {[dict exists $grid $key] && [dict get $grid $key] ne $net} { return 0 }
        }
    }
    return 1
}

# Breadth-first search from the net's tree to any node of `targets` (a dict
# key -> 1).  Returns the path (list of keys) or "" if none.  Besides li1
# nodes "k,j" the search may use poly jumpers: "k,j,p" on a jumper column
# (a poly wire over no diffusion) that no other net owns, entered and left
# through a poly contact whose li1 pad is the nodes j-1..j+1.
proc route_search {grid tree targets net n {jumpers {}} {poly {}}} {
    set prev {}
    set queue {}
    foreach key $tree { dict set prev $key ""; lappend queue $key }
    while {[llength $queue]} {
        set next {}
        foreach key $queue {
            if {[dict exists $targets $key]} {
                set path {}
                while {$key ne ""} { lappend path $key; set key [dict get $prev $key] }
                return $path
            }
            lassign [split $key ,] k j layer
            set moves {}
            if {$layer eq "p"} {
                foreach dj {1 -1} {
                    set j2 [expr {$j + $dj}]
                    if {$j2 >= 3 && $j2 <= $::tech::rows - 3} { lappend moves "$k,$j2,p" }
                }
                if {[route_via_free $grid $k $j $net $n]} { lappend moves "$k,$j" }
            } else {
                foreach {dk dj} {1 0 -1 0 0 1 0 -1} {
                    set k2 [expr {$k + $dk}]; set j2 [expr {$j + $dj}]
                    if {[route_free $grid $k2 $j2 $net $n]} { lappend moves [route_node_key $k2 $j2] }
                }
                if {$k in $jumpers && (![dict exists $poly $k] || [dict get $poly $k] eq $net)
                    && $j >= 3 && $j <= $::tech::rows - 3 && [route_via_free $grid $k $j $net $n]} {
                    lappend moves "$k,$j,p"
                }
            }
            foreach key2 $moves {
                if {[dict exists $prev $key2]} continue
                dict set prev $key2 $key
                lappend next $key2
            }
        }
        set queue $next
    }
    return ""
}

# A poly contact at (k,j) needs the li1 pad nodes j-1..j+1 (li.5).
proc route_via_free {grid k j net n} {
    foreach dj {-1 0 1} {
        if {![route_free $grid $k [expr {$j + $dj}] $net $n]} { return 0 }
    }
    return 1
}

# Claim a found path: li1 nodes into the grid, poly nodes and contacts into
# the jumper record (dict: poly k -> net, vias and wire lists of k j net).
proc route_claim {gridVar jumpVar path net} {
    upvar 1 $gridVar grid $jumpVar jump
    set last ""
    foreach key $path {
        lassign [split $key ,] k j layer
        if {$layer eq "p"} {
            dict set jump poly $k $net
            dict lappend jump wire $k $j $net
        } else {
            dict set grid [route_node_key $k $j] $net
        }
        if {$last ne ""} {
            lassign [split $last ,] - - llayer
            if {$llayer ne $layer} {
                # a layer change: the contact sits on this column and row
                dict lappend jump vias $k $j $net
                foreach dj {-1 1} { dict set grid [route_node_key $k [expr {$j + $dj}]] $net }
            }
        }
        set last $key
    }
}

# Route all signal nets once, in the given order.  Returns {grid jump} or "".
proc route_once {place grid terms order ports} {
    set n [dict get $place nodes]
    set jumpers [dict get $place jumpers]
    set jump [dict create poly {} vias {} wire {}]
    foreach net $order {
        set groups {}
        foreach {tn nodes} $terms {
            if {$tn ne $net} continue
            set keys {}
            foreach nd $nodes { lappend keys [route_node_key {*}$nd] }
            lappend groups $keys
        }
        set tree [lindex $groups 0]
        foreach g [lrange $groups 1 end] {
            set inside 0
            foreach key $g { if {$key in $tree} { set inside 1 } }
            if {$inside} continue
            set targets {}
            foreach key $g { dict set targets $key 1 }
            set path [route_search $grid $tree $targets $net $n $jumpers [dict get $jump poly]]
            if {$path eq ""} { return "" }
            route_claim grid jump $path $net
            foreach key [concat $path $g] { if {$key ni $tree} { lappend tree $key } }
        }
        # a port needs a pin on an hd track: x node even, row odd
        if {$net in $ports} {
            set has 0
            foreach key $tree {
                lassign [split $key ,] k j layer
                if {$layer eq "" && $k % 2 == 0 && $j % 2 == 1} { set has 1 }
            }
            if {!$has} {
                set targets {}
                for {set k 0} {$k < $n} {incr k 2} {
                    for {set j 1} {$j < $::tech::rows} {incr j 2} {
                        if {[route_free $grid $k $j $net $n]} { dict set targets [route_node_key $k $j] 1 }
                    }
                }
                set path [route_search $grid $tree $targets $net $n]
                if {$path eq ""} { return "" }
                route_claim grid jump $path $net
            }
        }
    }
    set grid [route_fill_corners $grid $n]
    if {$grid eq ""} { return "" }
    return [list $grid $jump]
}

# Nodes of one net touching only at a corner would be 0.06 um apart:
# fill a corner node so the shapes merge, or give up on this attempt.
proc route_fill_corners {grid n} {
    dict for {key net} $grid {
        lassign [split $key ,] k j
        foreach {dk dj} {1 1 1 -1} {
            set k2 [expr {$k + $dk}]; set j2 [expr {$j + $dj}]
            set key2 [route_node_key $k2 $j2]
            if {![dict exists $grid $key2] || [dict get $grid $key2] ne $net} continue
            set a [route_node_key $k2 $j]; set b [route_node_key $k $j2]
            if {([dict exists $grid $a] && [dict get $grid $a] eq $net) ||
                ([dict exists $grid $b] && [dict get $grid $b] eq $net)} continue
            if {[route_free $grid $k2 $j $net $n]} {
                dict set grid $a $net
            } elseif {[route_free $grid $k $j2 $net $n]} {
                dict set grid $b $net
            } else { return "" }
        }
    }
    return $grid
}

# Signal nets to route, in a first order: most terminals first.
proc route_nets {terms} {
    set count {}
    foreach {net nodes} $terms {
        if {$net in {VPWR VGND}} continue
        dict incr count $net
    }
    return [lsort -command [list apply {{c a b} {expr {[dict get $c $b] - [dict get $c $a]}}} $count] [dict keys $count]]
}

# Deterministic permutations for retries (a fixed-seed shuffle).
proc route_shuffle {list seed} {
    set out $list
    for {set i [expr {[llength $out] - 1}]} {$i > 0} {incr i -1} {
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        set r [expr {$seed % ($i + 1)}]
        set t [lindex $out $i]; lset out $i [lindex $out $r]; lset out $r $t
    }
    return $out
}

proc route_cell {cell place {tries 12} {pad_limit 40}} {
    set ports {}
    foreach p [dict get $cell ports] { if {$p ni $::tech::ports_power} { lappend ports $p } }
    set attempts 0
    foreach pads [pad_assignments $place $pad_limit] {
        set fixed [route_fixed_grid $place $pads]
        if {$fixed eq ""} continue
        lassign $fixed grid terms
        set nets [route_nets $terms]
        foreach p $ports { if {$p ni $nets} { lappend nets $p } }
        for {set t 0} {$t < $tries} {incr t} {
            incr attempts
            set order [expr {$t == 0 ? $nets : [route_shuffle $nets $t]}]
            set result [route_once $place $grid $terms $order $ports]
            if {$result ne ""} {
                lassign $result g jump
                return [dict create grid $g jump $jump pads $pads attempts $attempts]
            }
        }
    }
    error "[dict get $cell name]: cannot be routed on li1 in [dict get $place sites] sites ($attempts attempts)"
}
