# Fault geometry: reads a Magic .mag (plain text, never written here) and
# prints the edit that makes a fault, as a Tcl dict
#   ops  {op ...}   for faults/apply.tcl (Magic internal units = .mag units)
#   what TEXT       one line for the report
# Usage: tclsh faults/geom.tcl KIND CELL.mag ?ARG?
#   li3      two li1 shapes of different nets: an edge of one is moved to
#            ARG internal units (default 32 = 0.16 um) from the other
#   li_width a new li1 sliver ARG internal units wide (default 33), alone
#   contact  the only poly contact (licon) of input ARG (default A)
#   cut      inner series node: the middle of the first uncontacted
#            n-diffusion strip between two series gates is erased
#   finger   the n-diffusion contact of the last fold finger (end of row)
#   swap     labels ARG (default "A B") exchanged
#   gate_l   the first pfet's gate (scpmoshvt) shortened to L = ARG um
#            (default 0.30): the gate's right edge moves left, pdiff in
#            its place, so only that device's L changes
# Exit 1 with "FAIL: ..." when the layout has no such place.
set um 0.005   ;# one internal unit
proc fail {msg} { puts "FAIL: $msg"; exit 1 }
proc um {x} { format %.3f [expr {$x * $::um}] }

# rects: list of {type x1 y1 x2 y2}; labels: list of {name layer x1 y1 x2 y2}
proc read_mag {path} {
    set f [open $path]; set t [read $f]; close $f
    set rects {}; set labels {}; set sec ""
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $sec $a $b $c $d]
        } elseif {[regexp {^[fr]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l a b c d n]} {
            lappend labels [list $n $l $a $b $c $d]
        }
    }
    list $rects $labels
}
# planes a type conducts on (for connectivity)
array set planes {
    locali li viali {li m1} ndiffc {li diff} pdiffc {li diff} polycont {li poly}
    nsubdiffcont {li tap} psubdiffcont {li tap} poly poly scnmos poly scpmoshvt poly
}
proc on {type plane} { expr {[info exists ::planes($type)] && $plane in $::planes($type)} }
# boxes share area or an edge of positive length
proc touch {a b} {
    lassign $a - ax1 ay1 ax2 ay2; lassign $b - bx1 by1 bx2 by2
    set ox [expr {min($ax2,$bx2) - max($ax1,$bx1)}]
    set oy [expr {min($ay2,$by2) - max($ay1,$by1)}]
    expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}
}
proc inside {x y r} { lassign $r - x1 y1 x2 y2; expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} }
# connected components on PLANE: dict index -> component id (indices into rects)
proc components {rects plane} {
    set idx {}
    set i 0
    foreach r $rects { if {[on [lindex $r 0] $plane]} { lappend idx $i }; incr i }
    foreach i $idx { set p($i) $i }
    proc find {arr i} { upvar 1 $arr p; while {$p($i) != $i} { set i $p($i) }; return $i }
    foreach i $idx {
        foreach j $idx {
            if {$j <= $i} continue
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set a [find p $i]; set b [find p $j]
                if {$a != $b} { set p($a) $b }
            }
        }
    }
    set comp [dict create]
    foreach i $idx { dict set comp $i [find p $i] }
    return $comp
}
# name of an li component: its labels, or VPWR/VGND when it holds a rail mcon
proc comp_name {rects labels comp c} {
    set names {}
    dict for {i k} $comp {
        if {$k != $c} continue
        lassign [lindex $rects $i] t x1 y1 x2 y2
        foreach l $labels {
            lassign $l n layer lx1 ly1 lx2 ly2
            if {$layer eq "locali" && [inside [expr {($lx1+$lx2)/2}] [expr {($ly1+$ly2)/2}] [lindex $rects $i]]} { lappend names $n }
        }
        if {$t eq "viali"} { lappend names [expr {$y1 < 272 ? "VGND" : "VPWR"}] }
    }
    set names [lsort -unique $names]
    expr {[llength $names] ? [join $names /] : "unlabelled"}
}
proc label_of {labels name} {
    foreach l $labels { if {[lindex $l 0] eq $name} { return $l } }
    fail "no label $name"
}

lassign $argv kind mag arg
lassign [read_mag $mag] rects labels
switch -- $kind {
    li3 {
        set want [expr {$arg eq "" ? 32 : $arg}]
        set comp [components $rects li]
        # prefer a shape of the output's net; output = the label whose port
        # class is output is not in the rect data, so take every signal label
        set best ""
        # facing edges of each li component: rects on the li plane (contacts
        # too) merged along x = const into maximal y spans
        set edges {}
        foreach side {r l} {
            set spans [dict create]
            dict for {i c} $comp {
                lassign [lindex $rects $i] - x1 y1 x2 y2
                set x [expr {$side eq "r" ? $x2 : $x1}]
                dict lappend spans "$c $x" [list $y1 $y2]
            }
            dict for {key ivs} $spans {
                lassign $key c x
                set cur ""
                foreach iv [lsort -integer -index 0 $ivs] {
                    lassign $iv a b
                    if {$cur ne "" && $a <= [lindex $cur 1]} {
                        lset cur 1 [expr {max([lindex $cur 1], $b)}]
                    } else {
                        if {$cur ne ""} { lappend edges [list $side $c $x {*}$cur] }
                        set cur [list $a $b]
                    }
                }
                lappend edges [list $side $c $x {*}$cur]
            }
        }
        foreach ea $edges {
            lassign $ea sa ci ax2 ay1 ay2
            if {$sa ne "r"} continue
            foreach eb $edges {
                lassign $eb sb cj bx1 by1 by2
                if {$sb ne "l" || $cj == $ci} continue
                set gap [expr {$bx1 - $ax2}]
                set oy1 [expr {max($ay1,$by1)}]; set oy2 [expr {min($ay2,$by2)}]
                if {$gap <= $want || $oy2 - $oy1 < 34} continue
                # the new piece [ax2, bx1-want] x [oy1, oy2] must keep >= 0.17
                # um from every other li shape (and not cut through B's
                # component), so li.3 is the only new error
                set new [list locali $ax2 $oy1 [expr {$bx1 - $want}] $oy2]
                set clash 0
                set k 0
                foreach r $rects {
                    if {[on [lindex $r 0] li] && [dict get $comp $k] != $ci} {
                        lassign $r - x1 y1 x2 y2
                        set dx [expr {max($x1 - [lindex $new 3], [lindex $new 1] - $x2, 0)}]
                        set dy [expr {max($y1 - $oy2, $oy1 - $y2, 0)}]
                        set lim [expr {[dict get $comp $k] == $cj ? $want : 34}]
                        if {$dx < $lim && $dy < $lim} { set clash 1; break }
                    }
                    incr k
                }
                if {$clash} continue
                set na [comp_name $rects $labels $comp $ci]; set nb [comp_name $rects $labels $comp $cj]
                if {$na eq $nb || $na eq "unlabelled" || $nb eq "unlabelled"} continue
                # smallest move first
                set score [expr {$gap - $want}]
                if {$best eq "" || $score < [lindex $best 0]} {
                    set best [list $score $new $na $nb $gap]
                }
            }
        }
        if {$best eq ""} { fail "no pair of li1 shapes of different nets to move" }
        lassign $best - new na nb gap
        lassign $new - x1 y1 x2 y2
        puts [dict create ops [list [list paint locali $x1 $y1 $x2 $y2]] \
            what "li1 edge of $na moved [um [expr {$x2 - $x1}]] um towards $nb: spacing [um $gap] -> [um $want] um at x=[um $x2] y=[um $y1]..[um $y2]"]
    }
    li_width {
        # a new li1 sliver ARG internal units wide (default 33 = 0.165 um,
        # one grid step under li.1's 0.17 um) and 0.5 um long, in free
        # space: at least 0.17 um (34) from every li1 shape and from the
        # cell's edges, so li.1 is the only rule it can break
        set w [expr {$arg eq "" ? 33 : $arg}]
        set h 100
        # inside the cell's abutment box (FIXED_BBOX)
        set f [open $mag]; set t [read $f]; close $f
        if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $t -> a b c d]} { fail "no FIXED_BBOX in $mag" }
        set bb [list $a $b $c $d]
        set li [lmap r $rects {expr {[on [lindex $r 0] li] ? $r : [continue]}}]
        set found ""
        for {set y [expr {[lindex $bb 1] + 34}]} {$y + $h <= [lindex $bb 3] - 34 && $found eq ""} {incr y 2} {
            for {set x [expr {[lindex $bb 0] + 34}]} {$x + $w <= [lindex $bb 2] - 34} {incr x 2} {
                set ok 1
                foreach r $li {
                    lassign $r - x1 y1 x2 y2
                    set dx [expr {max($x1 - ($x + $w), $x - $x2, 0)}]
                    set dy [expr {max($y1 - ($y + $h), $y - $y2, 0)}]
                    if {$dx < 34 && $dy < 34} { set ok 0; break }
                }
                if {$ok} { set found [list $x $y]; break }
            }
        }
        if {$found eq ""} { fail "no free space for an li1 sliver" }
        lassign $found x y
        puts [dict create ops [list [list paint locali $x $y [expr {$x + $w}] [expr {$y + $h}]]] \
            what "li1 sliver [um $w] um wide, [um $h] um long, alone at x=[um $x] y=[um $y]"]
    }
    contact {
        set pin [expr {$arg eq "" ? "A" : $arg}]
        lassign [label_of $labels $pin] - - lx1 ly1 lx2 ly2
        set comp [components $rects li]
        set lc ""
        dict for {i c} $comp { if {[inside [expr {($lx1+$lx2)/2}] [expr {($ly1+$ly2)/2}] [lindex $rects $i]]} { set lc $c } }
        if {$lc eq ""} { fail "label $pin is on no li1 shape" }
        set pcs {}
        dict for {i c} $comp { if {$c == $lc && [lindex $rects $i 0] eq "polycont"} { lappend pcs $i } }
        if {[llength $pcs] != 1} { fail "input $pin has [llength $pcs] poly contacts, want exactly 1" }
        set i [lindex $pcs 0]
        # and its gate poly has no other contact
        set pcomp [components $rects poly]
        set n 0
        dict for {k c} $pcomp { if {$c == [dict get $pcomp $i] && [lindex $rects $k 0] eq "polycont"} { incr n } }
        if {$n != 1} { fail "the gate poly of $pin has $n contacts" }
        lassign [lindex $rects $i] - x1 y1 x2 y2
        puts [dict create ops [list [list erase polycont $x1 $y1 $x2 $y2] \
            [list paint poly $x1 $y1 $x2 $y2] [list paint locali $x1 $y1 $x2 $y2]] \
            what "the only poly contact (licon) of input $pin removed at ([um $x1],[um $y1]) ([um $x2],[um $y2]); poly and li1 left in place"]
    }
    cut {
        set gates {}; set conts {}
        foreach r $rects {
            if {[lindex $r 0] eq "scnmos"} { lappend gates $r }
            if {[lindex $r 0] eq "ndiffc"} { lappend conts $r }
        }
        foreach r [lsort -integer -index 1 $rects] {
            lassign $r t x1 y1 x2 y2
            if {$t ne "ndiff"} continue
            set l 0; set rr 0
            foreach g $gates {
                lassign $g - gx1 gy1 gx2 gy2
                if {$gy1 <= $y1 && $gy2 >= $y2} {
                    if {$gx2 == $x1} { set l 1 }
                    if {$gx1 == $x2} { set rr 1 }
                }
            }
            if {!($l && $rr)} continue
            set c 0
            foreach k $conts { if {[touch $k $r]} { set c 1 } }
            if {$c} continue
            # keep 0.085 um of diffusion on each gate's side
            set ex1 [expr {$x1 + 17}]; set ex2 [expr {$x2 - 17}]
            if {$ex2 <= $ex1} continue
            puts [dict create ops [list [list erase ndiff $ex1 $y1 $ex2 $y2]] \
                what "inner series node cut: n-diffusion erased ([um $ex1],[um $y1]) ([um $ex2],[um $y2]) between the gates at x=[um [expr {$x1-15}]] and x=[um [expr {$x2+15}]] um"]
            exit 0
        }
        fail "no uncontacted n-diffusion between two series gates"
    }
    finger {
        set best ""
        foreach r $rects { if {[lindex $r 0] eq "ndiffc" && ($best eq "" || [lindex $r 1] > [lindex $best 1])} { set best $r } }
        if {$best eq ""} { fail "no n-diffusion contact" }
        lassign $best - x1 y1 x2 y2
        puts [dict create ops [list [list erase ndiffc $x1 $y1 $x2 $y2] \
            [list paint ndiff $x1 $y1 $x2 $y2] [list paint locali $x1 $y1 $x2 $y2]] \
            what "n-diffusion contact of the last nfet finger removed at ([um $x1],[um $y1]) ([um $x2],[um $y2]); diffusion and li1 left"]
    }
    swap {
        set pair [expr {$arg eq "" ? {A B} : $arg}]
        lassign $pair a b
        label_of $labels $a; label_of $labels $b
        puts [dict create ops [list [list relabel $a $b] [list relabel $b $a]] \
            what "port labels $a and $b exchanged"]
    }
    gate_l {
        set want [expr {$arg eq "" ? 0.30 : $arg}]
        set gates [lsearch -all -inline -index 0 $rects scpmoshvt]
        if {![llength $gates]} { fail "no pfet gate (scpmoshvt)" }
        lassign [lindex [lsort -integer -index 1 $gates] 0] - gx1 - gx2 -
        # every rect of that gate column (a gate may be stored in pieces)
        set col [lsearch -all -inline -regexp $gates "^scpmoshvt $gx1 -?\\d+ $gx2 "]
        set l [expr {$gx2 - $gx1}]
        set new [expr {round($want / $um)}]
        if {$new <= 0 || $new >= $l} { fail "pfet gate at x=[um $gx1] has L [um $l] um: cannot shorten it to $want um" }
        set ops {}
        foreach r $col {
            lassign $r - x1 y1 x2 y2
            lappend ops [list erase scpmoshvt [expr {$x1 + $new}] $y1 $x2 $y2] [list paint pdiff [expr {$x1 + $new}] $y1 $x2 $y2]
        }
        puts [dict create ops $ops \
            what "pfet gate at x=[um $gx1]..[um $gx2] um ([llength $col] rects): L [um $l] -> [um $new] um, its right edge moved left, pdiff in its place"]
    }
    default { fail "unknown fault kind $kind" }
}
