# CMOS stages of a cell: the channel-connected components of its devices.
# Two devices are in one stage when a source or drain net other than a
# rail joins them; a stage drives its output nets through its own pull-up
# and pull-down networks, and stages meet only at gates and rails.  A
# multi-stage cell (a buffer, the full adder) is a sequence of stages.

# Stages of a device list: a list of lists of device names, in the order
# of each stage's first device in the list.
proc cell_stages {devices} {
    set parent {}
    foreach d $devices { dict set parent [dict get $d name] [dict get $d name] }
    # the first device seen on each non-rail diffusion net
    set on {}
    foreach d $devices {
        foreach t {d s} {
            set net [dict get $d $t]
            if {$net in {VPWR VGND}} continue
            if {[dict exists $on $net]} {
                set a [stages_root $parent [dict get $on $net]]
                set b [stages_root $parent [dict get $d name]]
                if {$a ne $b} { dict set parent $b $a }
            } else {
                dict set on $net [dict get $d name]
            }
        }
    }
    # a component of one device type (a tie cell's lone nfet) joins a
    # component of the other type that shares a gate net with it: the two
    # are one stage whose networks share a gate column (the pfet driving
    # HI and the diode nfet holding its gate low)
    set types {}; set gates {}
    foreach d $devices {
        set r [stages_root $parent [dict get $d name]]
        dict set types $r [dict get $d type] 1
        dict set gates $r [dict get $d g] 1
    }
    dict for {a ta} $types {
        if {[dict size $ta] != 1} continue
        dict for {b tb} $types {
            if {$b eq $a || [dict size $tb] != 1 || [dict keys $ta] eq [dict keys $tb]} continue
            if {[stages_root $parent $a] eq [stages_root $parent $b]} continue
            set shared 0
            foreach g [dict keys [dict get $gates $a]] {
                if {$g ni {VPWR VGND} && [dict exists $gates $b $g]} { set shared 1 }
            }
            if {$shared} { dict set parent [stages_root $parent $b] [stages_root $parent $a] }
        }
    }
    set index {}
    set out {}
    foreach d $devices {
        set r [stages_root $parent [dict get $d name]]
        if {![dict exists $index $r]} {
            dict set index $r [llength $out]
            lappend out {}
        }
        set i [dict get $index $r]
        lset out $i [concat [lindex $out $i] [list [dict get $d name]]]
    }
    return $out
}

proc stages_root {parent x} {
    while {[dict get $parent $x] ne $x} { set x [dict get $parent $x] }
    return $x
}

# Order of a cell's columns, stage by stage.  One stage: the Euler order of
# its networks.  Several: each stage ordered on its own (euler_order), the
# stages in signal order (a stage before those whose gates its outputs
# drive, so internal nets stay short), and each stage turned round where
# that lets it share the slot at the join with the one before (a rail slot
# shared by both rows costs no break).  The search grows with the stages,
# not with the whole cell.
proc stage_order {devices} {
    set stages [cell_stages $devices]
    if {[llength $stages] < 2} { return [euler_order $devices] }
    set orders [lmap s [stage_sequence $devices $stages] {
        euler_order [lmap d $devices {expr {[dict get $d name] in $s ? $d : [continue]}}]
    }]
    set columns [stage_join {} $orders]
    return [dict create columns $columns breaks [count_breaks $columns] method stages]
}

# The stages (lists of device names) in signal order: a stage comes after
# every stage that drives one of its gates; ties keep schematic order.
proc stage_sequence {devices stages} {
    set drives {}; set gates {}
    set i 0
    foreach s $stages {
        foreach d $devices {
            if {[dict get $d name] ni $s} continue
            foreach t {d s} {
                set net [dict get $d $t]
                if {$net ni {VPWR VGND}} { dict set drives $net $i }
            }
            dict lappend gates $i [dict get $d g]
        }
        incr i
    }
    set after {}
    for {set i 0} {$i < [llength $stages]} {incr i} {
        dict set after $i {}
        foreach g [lsort -unique [dict get $gates $i]] {
            if {[dict exists $drives $g] && [dict get $drives $g] != $i} {
                dict lappend after $i [dict get $drives $g]
            }
        }
    }
    set done {}; set out {}
    while {[llength $out] < [llength $stages]} {
        set next ""
        for {set i 0} {$i < [llength $stages]} {incr i} {
            if {[dict exists $done $i]} continue
            set ready 1
            foreach j [dict get $after $i] { if {![dict exists $done $j]} { set ready 0 } }
            if {$ready} { set next $i; break }
        }
        # a loop through gates (a latch) has no signal order: take the
        # first stage left
        if {$next eq ""} {
            for {set i 0} {[dict exists $done $i]} {incr i} {}
            set next $i
        }
        dict set done $next 1
        lappend out [lindex $stages $next]
    }
    return $out
}

# An order read from the other end: columns reversed, devices turned round.
proc stage_turned {order} {
    set cols {}
    foreach col [lreverse [dict get $order columns]] {
        foreach row {p n} {
            if {[dict get $col $row] ne ""} { dict set col $row [order_turn [dict get $col $row]] }
        }
        lappend cols $col
    }
    return [dict replace $order columns $cols]
}

# Columns followed by the orders' columns, each order as it stands or
# turned round: the orientations with the fewest breaks at the joins (a
# Viterbi pass over the stages; a join's cost is the breaks the two
# neighbours add when put side by side); on a tie, as they stand.
proc stage_join {columns orders} {
    # a state per form of the last stage: {cost columns-so-far}
    set states [list [list 0 $columns]]
    foreach o $orders {
        # each stage as it stands and turned round, each with any device
        # alone in its diffusion turned on its own (an inverter's p and n
        # rows may face either way)
        set forms {}
        foreach base [list [dict get $o columns] [dict get [stage_turned $o] columns]] {
            foreach f [order_flip_lone $base] { if {$f ni $forms} { lappend forms $f } }
        }
        set next {}
        foreach form $forms {
            set best ""
            foreach st $states {
                lassign $st cost cols
                set join 0
                if {[llength $cols]} {
                    set join [expr {[count_breaks [concat [lrange $cols end end] $form]] - [count_breaks $form]}]
                }
                set c [expr {$cost + $join}]
                if {$best eq "" || $c < [lindex $best 0]} { set best [list $c [concat $cols $form]] }
            }
            lappend next $best
        }
        set states $next
    }
    set best [lindex $states 0]
    foreach st [lrange $states 1 end] { if {[lindex $st 0] < [lindex $best 0]} { set best $st } }
    return [lindex $best 1]
}

# The order ilsynth places first: the stage order (one stage: its Euler
# order), unless the exhaustive search (cells of up to 16 devices, cheap
# there) finds fewer breaks: stages in signal order are not always the best
# sequence (ha_1: the COUT inverter before the NAND2 driving it, 1 break
# instead of 3; with 3 the narrowest routing ran met1 straps either side of
# pin B and left the block router no access point to it).
proc cell_order {devices} {
    set o [stage_order $devices]
    if {[llength $devices] <= 16 && [dict get $o breaks] > 0} {
        set x [exhaustive_order $devices 16]
        if {[dict get $x breaks] < [dict get $o breaks]} { return $x }
    }
    return $o
}

# A multi-stage cell's order in signal flow: the stages in signal order,
# each turned so that its inputs from the stages before it sit on its left
# and its outputs on its right.  It may have more breaks than stage_order
# (a stage's output slot faces the next stage's rail slot), but every
# internal net runs forward over at most a break, where a shared rail slot
# can leave two gates wanting their contacts in one column.  "" for a
# single stage.
proc flow_order {devices} {
    set stages [cell_stages $devices]
    if {[llength $stages] < 2} { return "" }
    set seq [stage_sequence $devices $stages]
    set driven {}
    set columns {}
    foreach s $seq {
        set sdevs [lmap d $devices {expr {[dict get $d name] in $s ? $d : [continue]}}]
        set o [euler_order $sdevs]
        set outs {}
        foreach d $sdevs { foreach t {d s} { if {[dict get $d $t] ni {VPWR VGND}} { dict set outs [dict get $d $t] 1 } } }
        set best ""
        foreach base [list [dict get $o columns] [dict get [stage_turned $o] columns]] {
            foreach f [order_flip_lone $base] {
                # inputs from earlier stages left, own outputs right
                set score 0; set c 0
                foreach col $f {
                    if {[dict exists $driven [dict get $col gate]]} { incr score $c }
                    foreach row {p n} {
                        set e [dict get $col $row]
                        if {$e ne "" && [dict exists $outs [dict get $e right]]} { incr score -$c }
                        if {$e ne "" && [dict exists $outs [dict get $e left]]} { incr score [expr {1 - $c}] }
                    }
                    incr c
                }
                set join [expr {[llength $columns] ? [count_breaks [concat [lrange $columns end end] $f]] - [count_breaks $f] : 0}]
                if {$best eq "" || $score < [lindex $best 0] || ($score == [lindex $best 0] && $join < [lindex $best 1])} {
                    set best [list $score $join $f]
                }
            }
        }
        lappend columns {*}[lindex $best 2]
        set driven [dict merge $driven $outs]
    }
    return [dict create columns $columns breaks [count_breaks $columns] method flow]
}
