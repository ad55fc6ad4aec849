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
source [file join [file dirname [info script]] common.tcl]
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
        pair_rows $segs $y
    }
}
puts "\[array\] [expr {$y / $ils_rowh + 2}] rows; DRC ..."
set n [ils_drc array]
file mkdir [file dirname $gds]
gds write $gds
puts "\[array\] wrote $gds"
exit [expr {$n > 0}]
