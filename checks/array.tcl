# Abutment array of our cells, checked with Magic drc(full), written to GDS.
# Env: ILS_BUILD, ILS_CELLS (space-separated cell names).
# Top cell ils_hd_array is a stack of row pairs: the lower row N, the upper
# row the same segments mirrored in Y (shares VPWR with the lower row; the
# next pair shares VGND with it), as placed rows do.
#   pair 0:    tap c tap        for every cell c, in N and X-flip
#   pair 1..:  tap a b tap      for one ordered pair (a,b) (a==b included),
#              in every combination of N / X-flip for a and b that is not
#              the mirror image of one already placed: DRC rules do not
#              change under reflection, and mirroring a row in X turns
#              [a o1][b o2] into [b !o2][a !o1]; so a b both flipped is b a
#              both N (placed with the pair (b,a)), and a N b flipped or a
#              flipped b N is placed for a <= b only (for b < a it is the
#              mirror of the same combination of (b,a)); 2n^2 + n
#              placements of n cells instead of 4n^2
# ILS_PART k of ILS_PARTS (default 0 of 1): only the ordered pairs whose
# index is k modulo ILS_PARTS, the single cells with part 0, so that parts
# run at once cover the array between them; written to ILS_ARRAY_GDS
# (default BUILD/gds/ils_hd_array.gds).
# Exit 1 on DRC errors, 2 on setup failure.
#
# A pair wider than twice the reach of its segment's taps (tech LU.2, LU.3:
# 15 um from the tap diffusion, which sits 0.145 um inside the tap cell:
# 29.71 um, 64 sites) leaves diffusion in its middle out of reach of the
# segment's taps; a row reaches it with the taps of the rows above and below
# (ORFS sky130hd puts taps 14 um apart in a checkerboard, so no row holds
# such a pair between two taps of its own).  Such a pair's row, and its
# Y-mirrored row, are each placed between rows of taps (tap strips) of the
# same width.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. src tech.tcl]
ils_setup
set cells $env(ILS_CELLS)
set T [list $ils_tap ""]
load ils_hd_array -silent

# Y-mirrored orientation of a row orientation (getcell names).
array set ymir {"" v h 180}

# Place one row pair at y: each segment (list of {cell orient}) between two
# taps; lower row as given, upper row everything (taps too) mirrored in Y.
proc pair_rows {segs y} {
    global T ymir ils_rowh
    set xl 0
    set xu 0
    foreach seg $segs {
        set seg [concat [list $T] $seg [list $T]]
        set m {}
        foreach it $seg {lappend m [list [lindex $it 0] $ymir([lindex $it 1])]}
        set xl [ils_row $seg $xl $y]
        set xu [ils_row $m $xu [expr {$y + $ils_rowh}]]
    }
}

# A cell's width (internal units) from its FIXED_BBOX, in the first .mag of
# Magic's search path (ours ahead of the kit's, as getcell finds them).
proc cell_width {c} {
    global cell_w
    if {[info exists cell_w($c)]} { return $cell_w($c) }
    foreach d [path search] {
        set f [file join $d $c.mag]
        if {![file readable $f]} continue
        set h [open $f]; set t [read $h]; close $h
        if {[regexp {string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+} $t -> x1 x2]} { return [set cell_w($c) [expr {$x2 - $x1}]] }
    }
    puts "FAIL: no FIXED_BBOX of $c on the search path"
    exit 2
}
# latch-up reach in internal units (5 nm)
set lu_reach [expr {round(min($tech::rule(LU.2), $tech::rule(LU.3)) / 0.005)}]
# How far the tap cell's own tap diffusion (psubdiff, nsubdiff) sits inside
# its edges (internal units, from its .mag as cell_width reads it; the
# kit's tapvpwrvgnd_1: 0.145 um of its 0.46): the reach of a segment's
# taps into the cells beside them is the latch-up distance less this.
proc tap_inset {c} {
    foreach d [path search] {
        set f [file join $d $c.mag]
        if {![file readable $f]} continue
        set h [open $f]; set t [read $h]; close $h
        regexp {string FIXED_BBOX (-?\d+) -?\d+ (-?\d+) -?\d+} $t -> x1 x2
        set in {}
        foreach {- layer body} [regexp -all -inline {<< (\w+) >>\n((?:rect [^\n]*\n)*)} $t] {
            if {$layer ni {psubdiff nsubdiff}} continue
            foreach {- a b} [regexp -all -inline {rect (-?\d+) -?\d+ (-?\d+) -?\d+} $body] {
                lappend in [expr {$a - $x1}] [expr {$x2 - $b}]
            }
        }
        if {[llength $in]} { return [tcl::mathfunc::min {*}$in] }
    }
    puts "FAIL: no tap diffusion in $c.mag on the search path"
    exit 2
}
set tap_reach [expr {$lu_reach - [tap_inset [lindex $T 0]]}]
set nlong 0
# A row of taps as wide as the segments SEGS with their taps
proc tap_strip {segs} {
    global T
    set w 0
    foreach seg $segs { foreach it [concat [list $T] $seg [list $T]] { incr w [cell_width [lindex $it 0]] } }
    return [list [lrepeat [expr {$w / [cell_width [lindex $T 0]]}] $T]]
}
# Rows of the long pair SEGS from y: taps / taps, pair / taps, taps / pair
# mirrored, taps / taps (each "lower / upper" a row pair); returns the y of
# the last row pair
proc long_pair_rows {segs y} {
    global ils_rowh
    set strip [tap_strip $segs]
    # a row pair whose lower or upper row is the strip: pair_rows places
    # each given segment between taps, so the strip is one segment without
    # its own taps
    foreach {lower upper} [list $strip $strip $segs $strip $strip $segs $strip $strip] {
        rows_of $lower $upper $y
        incr y [expr {2 * $ils_rowh}]
    }
    return [expr {$y - 2 * $ils_rowh}]
}
# One row pair from two row contents (each a segment list placed between
# taps, or a strip): the lower row N, the upper row Y-mirrored.
proc rows_of {lower upper y} {
    global T ymir ils_rowh
    foreach segs [list $lower $upper] yy [list $y [expr {$y + $ils_rowh}]] mir {0 1} {
        set x 0
        foreach seg $segs {
            set items [expr {[lindex $seg 0] eq $T ? $seg : [concat [list $T] $seg [list $T]]}]
            if {$mir} { set items [lmap it $items {list [lindex $it 0] $ymir([lindex $it 1])}] }
            set x [ils_row $items $x $yy]
        }
    }
}

set part [expr {[info exists env(ILS_PART)] ? $env(ILS_PART) : 0}]
set parts [expr {[info exists env(ILS_PARTS)] ? $env(ILS_PARTS) : 1}]
set gds [expr {[info exists env(ILS_ARRAY_GDS)] ? $env(ILS_ARRAY_GDS) : "$env(ILS_BUILD)/gds/ils_hd_array.gds"}]
puts "\[array\] [llength $cells] cells, part $part of $parts: placing ..."
set y 0
if {$part == 0} {
    set segs {}
    foreach c $cells {lappend segs [list [list $c ""]] [list [list $c h]]}
    pair_rows $segs $y
}
set i -1
set ia -1
foreach a $cells {
    incr ia
    set ib -1
    foreach b $cells {
        incr ib
        if {[incr i] % $parts != $part} continue
        set segs [list [list [list $a ""] [list $b ""]]]
        if {$ia <= $ib} {
            lappend segs [list [list $a ""] [list $b h]] [list [list $a h] [list $b ""]]
        }
        incr y [expr {2 * $ils_rowh}]
        if {[cell_width $a] + [cell_width $b] > 2 * $tap_reach} {
            set y [long_pair_rows $segs $y]
            incr nlong
        } else {
            pair_rows $segs $y
        }
    }
}
puts "\[array\] [expr {$y / $ils_rowh + 2}] rows ($nlong pairs wider than twice the reach of their taps between tap strips); DRC ..."
set n [ils_drc array]
file mkdir [file dirname $gds]
gds write $gds
puts "\[array\] wrote $gds"
exit [expr {$n > 0}]
