# openroad -no_init -exit -no_splash checks/block_bias.tcl (env ILS_ODB, ILS_NET)
# The routed block's bias net (specification S10.3, flow/common/ils_bias.tcl): every
# wire and via of it, routed or special, in 6_final.odb, the layer of its
# port and of its instances' pins.  Passes only when all of them are met2
# (no via at all) and the wire overlaps every instance's pin and the port.
# Prints one line per layer found and "BIAS NET: ..." last.
set odb $::env(ILS_ODB); set name $::env(ILS_NET)
read_db $odb
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set net [$block findNet $name]
if {$net eq "NULL" || $net eq ""} { puts "BIAS $name: FAIL (no such net in $odb)"; exit 1 }
set want met2
set used [dict create]; set vias 0; set boxes {}
# special wiring
foreach sw [$net getSWires] {
    foreach sb [$sw getWires] {
        if {[$sb isVia]} { incr vias; dict incr used via; continue }
        set l [[$sb getTechLayer] getName]
        dict incr used $l
        lappend boxes [list $l [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]
    }
}
# routed wiring (what the detailed router may have added)
set w [$net getWire]
if {$w ne "NULL" && $w ne ""} {
    set dec [odb::dbWireDecoder]
    $dec begin $w
    set last ""
    while {1} {
        set op [$dec next]
        if {$op == $odb::dbWireDecoder_END_DECODE} break
        if {$op == $odb::dbWireDecoder_VIA || $op == $odb::dbWireDecoder_TECH_VIA} { incr vias; dict incr used via; set last ""; continue }
        if {$op in [list $odb::dbWireDecoder_PATH $odb::dbWireDecoder_JUNCTION $odb::dbWireDecoder_SHORT $odb::dbWireDecoder_VWIRE]} { set last ""; continue }
        # a path's points and patches are on the decoder's current layer;
        # two points of a path make a segment of the layer's width
        if {$op in [list $odb::dbWireDecoder_POINT $odb::dbWireDecoder_POINT_EXT $odb::dbWireDecoder_RECT]} {
            set tl [$dec getLayer]
            set l [$tl getName]
            if {$op == $odb::dbWireDecoder_RECT} { dict incr used $l } else {
                lassign [$dec getPoint] px py
                if {$last ne ""} {
                    lassign $last qx qy
                    set hw [expr {[$tl getWidth] / 2}]
                    lappend boxes [list $l [expr {min($px, $qx) - $hw}] [expr {min($py, $qy) - $hw}] [expr {max($px, $qx) + $hw}] [expr {max($py, $qy) + $hw}]]
                    dict incr used $l
                }
                set last [list $px $py]
            }
        }
    }
}
dict for {l n} $used { puts "  $name: $n [expr {$l eq "via" ? "vias" : "wire segments or patches on $l"}]" }
set fails {}
dict for {l n} $used { if {$l ne $want} { lappend fails "$n shapes on $l" } }
if {![dict size $used]} { lappend fails "no wiring" }
# every pin (instances' and the port's) on met2 and under a met2 box
proc covered {boxes l x1 y1 x2 y2} {
    foreach b $boxes {
        lassign $b bl bx1 by1 bx2 by2
        if {$bl eq $l && $bx1 < $x2 && $bx2 > $x1 && $by1 < $y2 && $by2 > $y1} { return 1 }
    }
    return 0
}
set npin 0
foreach it [$net getITerms] {
    incr npin
    set inst [$it getInst]
    set ok 0
    foreach mpin [[$it getMTerm] getMPins] {
        foreach g [$mpin getGeometry] {
            set l [[$g getTechLayer] getName]
            if {$l ne $want} { lappend fails "[$inst getName]/[[$it getMTerm] getName] pin on $l"; continue }
            # (one shape: the terminal's box where the instance is placed)
            set r [$it getBBox]
            if {[covered $boxes $l [$r xMin] [$r yMin] [$r xMax] [$r yMax]]} { set ok 1 }
        }
    }
    if {!$ok} { lappend fails "[$inst getName] pin not under the net's met2" }
}
set nport 0
foreach bt [$net getBTerms] {
    foreach bp [$bt getBPins] {
        foreach b [$bp getBoxes] {
            incr nport
            set l [[$b getTechLayer] getName]
            if {$l ne $want} { lappend fails "port [$bt getName] on $l"
            } elseif {![covered $boxes $l [$b xMin] [$b yMin] [$b xMax] [$b yMax]]} { lappend fails "port [$bt getName] not under the net's met2" }
        }
    }
}
if {!$nport} { lappend fails "no port" }
set summary "[join [lmap {l n} $used {string cat "$n on $l"}] {, }]; $npin instance pins and $nport port shapes on met2"
if {[llength $fails]} { puts "BIAS $name: FAIL ([join $fails {; }]; $summary)"; exit 1 }
puts "BIAS $name: met2 only, $vias vias ($summary)"
