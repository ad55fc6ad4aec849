# tclsh checks/views_lef_compare.tcl OURS.lef MAGICDIR CELL...
# Compares our LEF with Magic's `lef write -toplayer` of each cell: SIZE,
# pin names, pin layers, the bounding box of each pin's shapes on each
# layer and the shape itself (the area covered by one side's rectangles and
# not the other's must be 0).  Prints one line per mismatch and "LEF vs
# Magic: N mismatches"; exit 1 if N > 0.  The same shape split into other
# rectangles is counted apart, as information.
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts lef.tcl]
set cells [lassign $argv ours magicdir]
if {[catch {lef_read $ours} ol]} { puts "LEF vs Magic: FAIL ($ol)"; exit 1 }
set bad 0; set rectdiff 0; set npins 0
foreach c $cells {
    if {![dict exists $ol $c]} { puts "MISMATCH $c: no MACRO in $ours"; incr bad; continue }
    set f [file join $magicdir $c.lef]
    if {![file exists $f]} { puts "MISMATCH $c: Magic wrote no LEF"; incr bad; continue }
    if {[catch {lef_read $f} ml]} { puts "MISMATCH $c: Magic's LEF: $ml"; incr bad; continue }
    if {![dict exists $ml $c]} { puts "MISMATCH $c: no MACRO $c in Magic's LEF"; incr bad; continue }
    set ml [dict get $ml $c]
    set om [dict get $ol $c]
    if {[dict get $om size] ne [dict get $ml size]} {
        puts "MISMATCH $c: SIZE [dict get $om size] vs Magic [dict get $ml size]"; incr bad
    }
    set op [lsort [dict keys [dict get $om pins]]]; set mp [lsort [dict keys [dict get $ml pins]]]
    if {$op ne $mp} { puts "MISMATCH $c: pins {$op} vs Magic {$mp}"; incr bad }
    foreach p $op {
        if {$p ni $mp} continue
        incr npins
        set a [dict get $om pins $p layers]; set b [dict get $ml pins $p layers]
        if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
            puts "MISMATCH $c/$p: layers {[dict keys $a]} vs Magic {[dict keys $b]}"; incr bad; continue
        }
        foreach {layer rects} $a {
            set ba [lef_bbox $rects]; set bb [lef_bbox [dict get $b $layer]]
            if {$ba ne $bb} {
                puts "MISMATCH $c/$p $layer: bbox {$ba} vs Magic {$bb}"; incr bad
            } elseif {[set xa [lef_xor_area $rects [dict get $b $layer]]] > 1e-6} {
                # the same bounding box, another shape: a rectangle moved
                # or missing inside it
                puts [format "MISMATCH %s/%s %s: same bbox, shapes differ by %.4f um^2" $c $p $layer $xa]; incr bad
            } elseif {[lsort $rects] ne [lsort [dict get $b $layer]]} {
                incr rectdiff
                puts "info $c/$p $layer: the same shape, split into other rectangles"
            }
        }
        foreach k {dir use} {
            if {[dict get $om pins $p $k] ne [dict get $ml pins $p $k]} {
                puts "MISMATCH $c/$p: $k [dict get $om pins $p $k] vs Magic [dict get $ml pins $p $k]"; incr bad
            }
        }
    }
}
if {!$npins} { puts "LEF vs Magic: FAIL (no pin compared)"; exit 1 }
puts "LEF vs Magic: $bad mismatches ([llength $cells] cells, $npins pins; $rectdiff pins with the same shape in other rectangles)"
exit [expr {$bad > 0}]
