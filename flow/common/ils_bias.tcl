# A bias net on met2 (specification S10.3): a design whose config.mk sets
# ILS_BIAS_NET (the current-summing gates' VGG) gets that net brought from
# its top-level port to every instance's pin on met2 alone, the layer the
# cells' LEF gives the pin.  The router has no per-net layer range, so the
# net is drawn here, before detailed routing, as the net's fixed wiring (a
# met2 trunk), which the detailed router leaves as it is:
#   ils_bias_place   (PRE_GLOBAL_PLACE): the instances on the net stacked
#                    in one column of neighbouring rows, their pins on one
#                    met2 track, the column clear of the taps already placed
#                    and of the power grid's met4 straps (whose via stacks
#                    carry met2 pads over the rails); FIRM, so placement
#                    leaves them; the port on met2 at the bottom edge below
#                    the column
#   ils_bias_route   (PRE_DETAIL_ROUTE): one met2 wire along that track from
#                    the port to the top instance's pin strip, the net's
#                    own wiring, FIXED
# checks/block_bias.tcl then checks the routed net holds met2 alone.

proc ils_bias_net {} {
    if {![info exists ::env(ILS_BIAS_NET)] || $::env(ILS_BIAS_NET) eq ""} { return "" }
    set net [[ord::get_db_block] findNet $::env(ILS_BIAS_NET)]
    if {$net eq "NULL" || $net eq ""} { utl::error ORD 9001 "ils bias: no net $::env(ILS_BIAS_NET)" }
    return $net
}

# the pin shape of an instance terminal in its master: {layer x1 y1 x2 y2}
# (dbu, master coordinates), one shape, on the layer every box shares
proc ils_bias_mpin {iterm} {
    set boxes {}
    foreach mpin [[$iterm getMTerm] getMPins] {
        foreach b [$mpin getGeometry] {
            lappend boxes [list [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
        }
    }
    set layers [lsort -unique [lmap b $boxes {lindex $b 0}]]
    if {[llength $boxes] != 1} {
        utl::error ORD 9002 "ils bias: [[$iterm getInst] getName]/[[$iterm getMTerm] getName]: [llength $boxes] pin shapes on {$layers}, one wanted"
    }
    return [lindex $boxes 0]
}

proc ils_bias_place {} {
    set net [ils_bias_net]
    if {$net eq ""} return
    set block [ord::get_db_block]
    set iterms [$net getITerms]
    if {![llength $iterms]} { utl::error ORD 9003 "ils bias: net [$net getName] reaches no instance" }
    set its [lsort -command {apply {{a b} {string compare [[$a getInst] getName] [[$b getInst] getName]}}} $iterms]
    lassign [ils_bias_mpin [lindex $its 0]] layer px1 py1 px2 py2
    set w 0
    foreach it $its {
        set m [[$it getInst] getMaster]
        set w [expr {max($w, [$m getWidth])}]
        if {[lindex [ils_bias_mpin $it] 0] ne $layer} { utl::error ORD 9004 "ils bias: pins on more than one layer" }
    }
    set pinx [expr {($px1 + $px2) / 2}]
    # rows bottom up
    set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
    set n [llength $its]
    # what the column must keep clear of: placed (fixed) instances, and the
    # met4 straps' x ranges widened by 2 um (their via stacks' met2 pads)
    set fixed {}
    foreach inst [$block getInsts] {
        if {[$inst isFixed]} { set bb [$inst getBBox]; lappend fixed [list [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax]] }
    }
    set straps {}
    set m4 [[ord::get_db_tech] findLayer met4]
    set margin [expr {2 * [$block getDbUnitsPerMicron]}]
    foreach pn [$block getNets] {
        if {![$pn isSpecial]} continue
        foreach sw [$pn getSWires] {
            foreach sb [$sw getWires] {
                if {[$sb getTechLayer] eq $m4} { lappend straps [list [expr {[$sb xMin] - $margin}] [expr {[$sb xMax] + $margin}]] }
            }
        }
    }
    set r0 [lindex $rows 0]
    set site [[$r0 getSite] getWidth]
    set x0 [[$r0 getBBox] xMin]; set xend [[$r0 getBBox] xMax]
    set found ""
    for {set x $x0} {$x + $w <= $xend && $found eq ""} {incr x $site} {
        set tx [expr {$x + $pinx}]
        set ok 1
        foreach s $straps { if {$tx >= [lindex $s 0] && $tx <= [lindex $s 1]} { set ok 0; break } }
        if {!$ok} continue
        for {set r 0} {$r < $n && $ok} {incr r} {
            set bb [[lindex $rows $r] getBBox]
            foreach f $fixed {
                lassign $f fx1 fy1 fx2 fy2
                if {$fx1 < $x + $w && $fx2 > $x && $fy1 < [$bb yMax] && $fy2 > [$bb yMin]} { set ok 0; break }
            }
        }
        if {$ok} { set found $x }
    }
    if {$found eq ""} { utl::error ORD 9005 "ils bias: no column of $n rows clear of taps and straps" }
    set r 0
    foreach it $its {
        set row [lindex $rows $r]
        set inst [$it getInst]
        $inst setOrient [$row getOrient]
        $inst setLocation $found [[$row getBBox] yMin]
        $inst setPlacementStatus FIRM
        incr r
    }
    # the port on the bottom edge, on the pins' layer, on their track
    set tx [expr {$found + $pinx}]
    set dbu [$block getDbUnitsPerMicron]
    place_pin -pin_name [$net getName] -layer $layer \
        -location [list [expr {double($tx) / $dbu}] 0] -pin_size [list [expr {double($px2 - $px1) / $dbu}] 1.0] \
        -force_to_die_boundary
    puts "ils bias: [$net getName]: $n instances in one column at x [expr {double($found) / $dbu}] um, track x [expr {double($tx) / $dbu}] um on $layer; port at the bottom edge"
}

proc ils_bias_route {} {
    set net [ils_bias_net]
    if {$net eq ""} return
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    set top 0; set xs {}; set layer ""; set hw 0
    foreach it [$net getITerms] {
        lassign [ils_bias_mpin $it] layer
        # the pin's one shape where the instance is placed
        set r [$it getBBox]
        lappend xs [expr {([$r xMin] + [$r xMax]) / 2}]
        set hw [expr {([$r xMax] - [$r xMin]) / 2}]
        set top [expr {max($top, [$r yMax])}]
    }
    if {[llength [lsort -unique $xs]] != 1} { utl::error ORD 9006 "ils bias: pins not on one track ({$xs}): ils_bias_place first" }
    set x [lindex $xs 0]
    set tl [[ord::get_db_tech] findLayer $layer]
    # a FIXED wire of the net itself (not a special net: the placement
    # checks count a special wire over a cell with a pin on that layer as
    # a blocked layer), which the detailed router keeps
    set wire [$net getWire]
    if {$wire ne "NULL" && $wire ne ""} { odb::dbWire_destroy $wire }
    set wire [odb::dbWire_create $net]
    set enc [odb::dbWireEncoder]
    $enc begin $wire
    $enc newPath $tl FIXED
    $enc addPoint $x 0
    $enc addPoint $x $top
    $enc end
    puts "ils bias: [$net getName]: one $layer wire x [expr {double($x) / $dbu}] um from the port to y [expr {double($top) / $dbu}] um, [llength [$net getITerms]] pins; fixed wiring"
}
