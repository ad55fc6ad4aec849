# Shared Magic procs for ilsynth sign-off checks (sourced by drc_tapped.tcl,
# array.tcl, extract.tcl).  Env: ILS_BUILD = build dir (cells in ILS_BUILD/mag).
# All coordinates are Magic internal units (5 nm); hd row height = 544.

set ils_tap sky130_fd_sc_hd__tapvpwrvgnd_1
set ils_rowh 544

proc ils_setup {} {
    global env
    # Our cells first, ahead of the kit's libraries on the search path.
    path search "[file normalize $env(ILS_BUILD)/mag] [path search]"
    units internal
    snap internal
    drc off          ;# no background DRC while building
    # no file locks: Magic opens every .mag it loads read-write to lock it
    # (the kit's tap cell, our cells), so two checks at once would both
    # open one file for writing; these checks never save a loaded cell
    locking disable
}

# Place CELL with its FIXED_BBOX lower-left at (x,y) in orientation ORIENT
# (Magic getcell: "" = N, h = X-flip, v = Y-flip, 180 = both).
# Returns the placed width (from the abutment box = FIXED_BBOX).
proc ils_place {cell x y {orient ""}} {
    box values $x $y $x $y
    if {$orient eq ""} {set u [getcell $cell]} else {set u [getcell $cell $orient]}
    set ab [instance list abutment $u]
    lassign $ab x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    # Template check: FIXED_BBOX at (x,y), 2.72 um high, width k*0.46 um.
    if {[llength $ab] != 4 || $x1 != $x || $y1 != $y || $y2 - $y1 != 544
            || $w <= 0 || $w % 92 != 0} {
        puts "FAIL: $cell abutment box '$ab' (placed at $x $y) is not\
              FIXED_BBOX 0 0 k*92 544"
        exit 2
    }
    return $w
}

# The proof that a DRC ran on something: drc(full) in force and the top
# cell's bounding box not empty (exits 1 with a FAIL line otherwise).
proc ils_drc_ran {label} {
    set style [drc list style]
    if {$style ne "drc(full)"} { puts "DRC $label: FAIL (style in force '$style', not drc(full))"; exit 1 }
    select top cell
    set b [box values]
    # (an empty cell, one Magic made anew for a name it could not read, has
    # the box 0 0 1 1)
    if {[llength $b] != 4 || [lindex $b 2] <= [lindex $b 0] || [lindex $b 3] <= [lindex $b 1] || $b eq {0 0 1 1}} {
        puts "DRC $label: FAIL (the checked area is empty: top cell box '$b')"; exit 1
    }
    puts "DRC $label: style drc(full), area [lindex $b 0] [lindex $b 1] [lindex $b 2] [lindex $b 3]"
}

# Magic's count of error tiles after a DRC, which must be a whole number
# (exits 1 with a FAIL line otherwise)
proc ils_drc_count {label} {
    set n [drc list count total]
    if {![string is integer -strict $n]} { puts "DRC $label: FAIL (Magic's error count is '$n', not a number)"; exit 1 }
    return $n
}

# Place a row segment: list of {cell orient} pairs, left to right from x.
# Returns the x after the last cell.
proc ils_row {items x y} {
    foreach it $items {
        set x [expr {$x + [ils_place [lindex $it 0] $x $y [lindex $it 1]]}]
    }
    return $x
}

# Full DRC of the current (top) cell.  Prints "DRC LABEL: N errors" and
# one line per distinct rule message with its count; returns N.  It proves
# that it ran: the style in force must be drc(full), the checked area (the
# top cell's bounding box) not empty, and Magic's count a whole number;
# otherwise it prints "DRC LABEL: FAIL (why)" and exits 1.
proc ils_drc {label} {
    select top cell
    expand
    drc on
    drc style drc(full)
    drc check
    drc catchup
    ils_drc_ran $label
    # "drc list count total" counts merged error tiles, and "drc listall why"
    # may repeat a box (once per hierarchy level): count distinct boxes per
    # rule and report the larger of the two numbers.
    set tiles [ils_drc_count $label]
    set n 0
    set lines {}
    foreach {why boxes} [drc listall why] {
        set k [llength [lsort -unique $boxes]]
        incr n $k
        lappend lines [format "  %5d  %s" $k $why]
    }
    if {$tiles > $n} {set n $tiles}
    puts "DRC $label: $n errors"
    foreach l [lsort -unique $lines] {puts $l}
    return $n
}
