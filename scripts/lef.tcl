#!/usr/bin/env tclsh
# LEF writer for the ilsynth library, from the Magic .mag files alone.
#
#   tclsh scripts/lef.tcl OUT.lef MAGDIR CELL...
#
# One MACRO per cell: CLASS CORE, FOREIGN, ORIGIN 0 0, SIZE from the
# FIXED_BBOX, SYMMETRY X Y, SITE unithd.  A pin is the geometry connected
# to its port label: signal pins the li1 shapes (locali and the contacts
# that carry li1) connected to the label through li1, poly or diffusion, or
# the met1 shapes where the net has a met1 strap (its top layer, as Magic's
# `lef write -toplayer` and the kit's fa_1);
# VPWR/VGND the met1 rails (SHAPE ABUTMENT); VPB/VNB the nwell/pwell
# shapes under their labels.  ANTENNAGATEAREA is the gate area (transistor
# tiles) and ANTENNADIFFAREA the diffusion area connected to the pin.
# Everything else on li1 and met1 goes to OBS.  Shapes are the union of the
# tiles as maximal horizontal strips (the decomposition Magic uses).
# Also a small LEF reader (lef_read) for the checks.

# Magic types (sky130A tech) and the planes of a LEF layer they carry.
array set ::lef_planes {
    locali li  viali {li m1}  ndiffc {li diff}  pdiffc {li diff}
    nsubdiffcont {li tap}  psubdiffcont {li tap}  polycont {li poly}
    metal1 m1  via1 {m1 m2}  metal2 m2
    poly poly  scnmos {poly gate}  scpmoshvt {poly gate}  scpmos {poly gate}
    nmos {poly gate}  pmos {poly gate}  pmoshvt {poly gate}
    ndiff diff  pdiff diff  nsubdiff tap  psubdiff tap
    nwell nwell  pwell pwell
}
# LEF layer of a plane
array set ::lef_layer {li li1 m1 met1 m2 met2 nwell nwell pwell pwell}

# Parse a .mag: dict scale bbox {x1 y1 x2 y2} rects {type {x1 y1 x2 y2}...}
#   labels {name layer box class dir abutment} props dict
proc lef_read_mag {path} {
    set f [open $path]; set text [read $f]; close $f
    set scale 0.01
    set rects {}; set labels {}; set props [dict create]
    set type ""; set section ""
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> n d]} { set scale [expr {0.01 * $n / $d}] }
        if {[regexp {^<< (\S+) >>} $line -> section]} { set type $section; continue }
        if {$section eq "labels"} {
            if {[regexp {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]
                || [regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
                lappend labels [dict create name $name layer $layer box [list $x1 $y1 $x2 $y2] \
                    class signal dir inout abutment 0]
            } elseif {[regexp {^port \d+ \S+ ?(.*)$} $line -> rest] && [llength $labels]} {
                set l [lindex $labels end]
                foreach w $rest {
                    if {$w in {signal power ground clock analog}} { dict set l class $w }
                    if {$w in {input output bidirectional inout tristate}} { dict set l dir $w }
                    if {$w eq "abutment"} { dict set l abutment 1 }
                }
                dict set l port 1
                lset labels end $l
            }
        } elseif {$section eq "properties"} {
            if {[regexp {^string (\S+) (.*)$} $line -> k v]} { dict set props $k $v }
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects $type [list $x1 $y1 $x2 $y2]
        }
    }
    if {![dict exists $props FIXED_BBOX]} { error "$path: no FIXED_BBOX property" }
    return [dict create scale $scale bbox [dict get $props FIXED_BBOX] rects $rects \
        labels $labels props $props]
}

# Boxes touch (share area or an edge of positive length)
proc lef_touch {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

# Connected components of the tiles (union-find): list of component ids,
# one per tile.  Tiles connect when they share a conducting plane and touch.
proc lef_components {tiles} {
    set n [llength $tiles]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    set find {{i} {
        upvar 1 up up
        while {$up($i) != $i} { set up($i) $up($up($i)); set i $up($i) }
        return $i
    }}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $tiles $i] ti bi
        set pi $::lef_planes($ti)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $tiles $j] tj bj
            set shared 0
            foreach p $::lef_planes($tj) {
                if {$p in $pi && $p ni {gate}} { set shared 1; break }
            }
            if {$shared && [lef_touch $bi $bj]} {
                set a [apply $find $i]; set b [apply $find $j]
                if {$a != $b} { set up($a) $b }
            }
        }
    }
    set comp {}
    for {set i 0} {$i < $n} {incr i} { lappend comp [apply $find $i] }
    return $comp
}

# Union of boxes as maximal horizontal strips, merged vertically when the
# x-span is equal.  Sorted top to bottom, then left to right.
proc lef_strips {boxes} {
    if {![llength $boxes]} { return {} }
    set ys {}
    foreach b $boxes { lappend ys [lindex $b 1] [lindex $b 3] }
    set ys [lsort -integer -unique $ys]
    set open [dict create]; set done {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set y1 [lindex $ys $k]; set y2 [lindex $ys [expr {$k + 1}]]
        set iv {}
        foreach b $boxes {
            lassign $b x1 by1 x2 by2
            if {$by1 <= $y1 && $by2 >= $y2} { lappend iv [list $x1 $x2] }
        }
        set merged {}
        foreach i [lsort -integer -index 0 $iv] {
            if {[llength $merged] && [lindex $i 0] <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max([lindex $merged end 1], [lindex $i 1])}]
            } else { lappend merged $i }
        }
        set nopen [dict create]
        foreach i $merged {
            if {[dict exists $open $i]} {
                dict set nopen $i [dict get $open $i]
                dict unset open $i
            } else { dict set nopen $i $y1 }
        }
        dict for {i ys1} $open { lappend done [list [lindex $i 0] $ys1 [lindex $i 1] $y1] }
        set open $nopen
    }
    dict for {i ys1} $open { lappend done [list [lindex $i 0] $ys1 [lindex $i 1] [lindex $ys end]] }
    return [lsort -command {apply {{a b} {
        if {[lindex $a 3] != [lindex $b 3]} { return [expr {[lindex $b 3] - [lindex $a 3]}] }
        expr {[lindex $a 0] - [lindex $b 0]}}}} $done]
}

proc lef_area {boxes} {
    set s 0
    foreach b [lef_strips $boxes] {
        lassign $b x1 y1 x2 y2
        incr s [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    return $s
}

# Macro data of one cell: dict name size pins obs; pin: name dir use shape
# antgate antdiff layers (dict layer -> boxes, in mag units) ; scale
proc lef_macro {magfile} {
    set cell [file rootname [file tail $magfile]]
    set m [lef_read_mag $magfile]
    set tiles {}
    foreach {t b} [dict get $m rects] {
        if {$t in {checkpaint}} continue
        if {![info exists ::lef_planes($t)]} {
            error "$cell: layer $t is not known to the LEF writer"
        }
        lappend tiles [list $t $b]
    }
    set comp [lef_components $tiles]
    set pins {}
    set used [dict create]
    foreach l [dict get $m labels] {
        if {![dict exists $l port]} continue
        set name [dict get $l name]
        set lplanes $::lef_planes([dict get $l layer])
        set lplane [lindex $lplanes 0]
        # components under the label on its own plane
        set cs {}
        set k 0
        foreach tile $tiles {
            lassign $tile t b
            if {$lplane in $::lef_planes($t) && [lef_touch $b [dict get $l box]]} {
                lappend cs [lindex $comp $k]
            }
            incr k
        }
        if {![llength $cs]} { error "$cell: port $name has no [dict get $l layer] under its label" }
        set class [dict get $l class]
        # the pin's LEF layer: the label's plane for power; for a signal its
        # top layer, as Magic's `lef write -toplayer` and the kit's LEF
        # (fa_1's A and B): met1 where the net climbs onto a met1 strap
        # (its li1 then goes to OBS), li1 otherwise
        # (a bias pin declared on met2, class analog, is met2: its li1 and
        # the via stack's met1 pad go to OBS)
        set layer $lplane
        if {$class in {signal analog}} {
            set layer li
            set k 0
            foreach tile $tiles {
                if {[lindex $comp $k] in $cs} {
                    set pl $::lef_planes([lindex $tile 0])
                    if {"m2" in $pl} { set layer m2; break }
                    if {"m1" in $pl} { set layer m1 }
                }
                incr k
            }
        }
        set shapes {}; set gate 0; set diff 0
        set k 0
        foreach tile $tiles {
            lassign $tile t b
            if {[lindex $comp $k] in $cs} {
                if {$layer in $::lef_planes($t)} { lappend shapes $b; dict set used $k,$layer 1 }
                if {"gate" in $::lef_planes($t)} { lappend gates $b }
                if {"diff" in $::lef_planes($t)} { lappend diffs $b }
            }
            incr k
        }
        if {![llength $shapes]} { error "$cell: port $name has no $::lef_layer($layer) geometry" }
        set p [dict create name $name layer $::lef_layer($layer) boxes [lef_strips $shapes] \
            dir [dict get {input INPUT output OUTPUT bidirectional INOUT inout INOUT tristate OUTPUT} [dict get $l dir]] \
            use [dict get {signal SIGNAL power POWER ground GROUND clock CLOCK analog ANALOG} $class] \
            abutment [dict get $l abutment] antgate 0 antdiff 0]
        if {$class in {signal analog}} {
            if {[info exists gates]} { dict set p antgate [lef_area $gates] }
            if {[info exists diffs]} { dict set p antdiff [lef_area $diffs] }
        }
        unset -nocomplain gates diffs
        if {$class ni {signal analog}} { dict set p dir INOUT }
        lappend pins $p
    }
    # OBS: li1 and met1 not in a pin
    set obs [dict create]
    foreach pl {li m1} {
        set bx {}
        set k 0
        foreach tile $tiles {
            lassign $tile t b
            if {$pl in $::lef_planes($t) && ![dict exists $used $k,$pl]} { lappend bx $b }
            incr k
        }
        if {[llength $bx]} { dict set obs $::lef_layer($pl) [lef_strips $bx] }
    }
    return [dict create name $cell bbox [dict get $m bbox] scale [dict get $m scale] \
        pins [lsort -command {apply {{a b} {string compare [dict get $a name] [dict get $b name]}}} $pins] \
        obs $obs]
}

proc lef_um {x scale} { format %.3f [expr {$x * $scale}] }
proc lef_rect {b scale ox oy} {
    lassign $b x1 y1 x2 y2
    return "RECT [lef_um [expr {$x1 - $ox}] $scale] [lef_um [expr {$y1 - $oy}] $scale]\
            [lef_um [expr {$x2 - $ox}] $scale] [lef_um [expr {$y2 - $oy}] $scale] ;"
}

proc lef_macro_text {m} {
    set s [dict get $m scale]
    lassign [dict get $m bbox] bx1 by1 bx2 by2
    set name [dict get $m name]
    set t "MACRO $name\n  CLASS CORE ;\n  FOREIGN $name ;\n  ORIGIN 0.000 0.000 ;\n"
    append t "  SIZE [lef_um [expr {$bx2 - $bx1}] $s] BY [lef_um [expr {$by2 - $by1}] $s] ;\n"
    append t "  SYMMETRY X Y ;\n  SITE unithd ;\n"
    foreach p [dict get $m pins] {
        append t "  PIN [dict get $p name]\n"
        append t "    DIRECTION [dict get $p dir] ;\n    USE [dict get $p use] ;\n"
        if {[dict get $p abutment]} { append t "    SHAPE ABUTMENT ;\n" }
        if {[dict get $p antgate] > 0} {
            append t "    ANTENNAGATEAREA [format %.6f [expr {[dict get $p antgate] * $s * $s}]] ;\n"
        }
        if {[dict get $p antdiff] > 0} {
            append t "    ANTENNADIFFAREA [format %.6f [expr {[dict get $p antdiff] * $s * $s}]] ;\n"
        }
        append t "    PORT\n      LAYER [dict get $p layer] ;\n"
        foreach b [dict get $p boxes] { append t "        [lef_rect $b $s $bx1 $by1]\n" }
        append t "    END\n  END [dict get $p name]\n"
    }
    if {[dict size [dict get $m obs]]} {
        append t "  OBS\n"
        dict for {layer boxes} [dict get $m obs] {
            append t "      LAYER $layer ;\n"
            foreach b $boxes { append t "        [lef_rect $b $s $bx1 $by1]\n" }
        }
        append t "  END\n"
    }
    append t "END $name\n"
    return $t
}

proc lef_library_text {magdir cells} {
    set t "VERSION 5.7 ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n"
    foreach c $cells {
        set f [file join $magdir $c.mag]
        if {![file readable $f]} { error "$c: no layout $f" }
        append t [lef_macro_text [lef_macro $f]]
    }
    append t "END LIBRARY\n"
    return $t
}

# LEF reader (macros only): dict macro -> dict size {w h} pins (dict pin ->
# dict layers (dict layer -> list of rects in um) dir use) obs (layer -> rects)
# A line whose first word is no LEF statement this reader knows, or a file
# that does not end with END LIBRARY, is an error: a LEF cut short or
# garbled is never read as far as it goes.
set ::lef_known {VERSION BUSBITCHARS DIVIDERCHAR NOWIREEXTENSIONATPIN NAMESCASESENSITIVE UNITS DATABASE
    MANUFACTURINGGRID PROPERTYDEFINITIONS PROPERTY MACRO CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE PIN
    DIRECTION USE SHAPE ANTENNAGATEAREA ANTENNADIFFAREA ANTENNAPARTIALMETALAREA ANTENNAMODEL PORT LAYER
    RECT POLYGON OBS END}
proc lef_read {path} {
    set f [open $path]; set text [read $f]; close $f
    set macros [dict create]
    set macro ""; set pin ""; set layer ""; set inobs 0; set n 0; set ended 0
    foreach line [split $text \n] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || [string index [lindex $w 0] 0] eq "#"} continue
        if {[lindex $w 0] ni $::lef_known} { error "$path line $n: not a LEF statement this reader knows: [string range $line 0 60]" }
        if {$w eq {END LIBRARY}} { set ended 1 }
        switch -- [lindex $w 0] {
            MACRO { set macro [lindex $w 1]; dict set macros $macro [dict create size {} pins {} obs {}] }
            SIZE  { if {$macro ne ""} { dict set macros $macro size [list [lindex $w 1] [lindex $w 3]] } }
            PIN   { set pin [lindex $w 1]; set inobs 0; dict set macros $macro pins $pin [dict create layers {} dir "" use ""] }
            DIRECTION { if {$pin ne ""} { dict set macros $macro pins $pin dir [lindex $w 1] } }
            USE   { if {$pin ne ""} { dict set macros $macro pins $pin use [lindex $w 1] } }
            OBS   { set inobs 1; set pin "" }
            LAYER { set layer [lindex $w 1] }
            RECT  {
                set r [lrange $w 1 4]
                if {$inobs} {
                    set ob [dict get $macros $macro obs]
                    dict lappend ob $layer $r
                    dict set macros $macro obs $ob
                } elseif {$pin ne ""} {
                    set ls [dict get $macros $macro pins $pin layers]
                    dict lappend ls $layer $r
                    dict set macros $macro pins $pin layers $ls
                }
            }
            END {
                if {[lindex $w 1] eq $pin && $pin ne ""} { set pin "" }
                if {[lindex $w 1] eq $macro} { set macro ""; set inobs 0 }
                if {[llength $w] == 1 && $inobs} { set inobs 0 }
            }
        }
    }
    if {!$ended} { error "$path: no END LIBRARY (cut short?)" }
    return $macros
}

# Bounding box of a list of rects {x1 y1 x2 y2}
proc lef_bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]
}

# The area (um^2) covered by one set of rectangles and not the other:
# 0 when the two sets cover the same shape however they split it.  The
# coordinates are compressed to the edges of both sets, each cell of that
# grid tested once.
proc lef_xor_area {ra rb} {
    set xs {}; set ys {}
    foreach r [concat $ra $rb] {
        lassign $r a b c d
        lappend xs [format %.4f $a] [format %.4f $c]; lappend ys [format %.4f $b] [format %.4f $d]
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]; set xm [expr {($x0 + $x1) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j + 1}]]; set ym [expr {($y0 + $y1) / 2.0}]
            set in {}
            foreach rs [list $ra $rb] {
                set hit 0
                foreach r $rs {
                    lassign $r a b c d
                    if {$xm > $a && $xm < $c && $ym > $b && $ym < $d} { set hit 1; break }
                }
                lappend in $hit
            }
            if {[lindex $in 0] != [lindex $in 1]} { set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}] }
        }
    }
    return $area
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: lef.tcl OUT.lef MAGDIR CELL..."; exit 2
    }
    set cells [lassign $argv out magdir]
    if {[catch {lef_library_text $magdir $cells} text]} {
        puts stderr "lef: error: $text"
        exit 1
    }
    file mkdir [file dirname $out]
    set tmp $out.tmp[pid]
    set f [open $tmp w]; puts -nonewline $f $text; close $f
    file rename -force $tmp $out
    puts "LEF: ok $out ([llength $cells] macros)"
}
