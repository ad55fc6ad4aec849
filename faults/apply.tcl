# Magic Tcl (batch): apply a fault to a COPY of a cell and write it back.
# Env: FAULT_DIR  copy build dir (FAULT_DIR/mag/CELL.mag is read and
#                 overwritten; FAULT_DIR/gds/CELL.gds is written)
#      FAULT_CELL cell name
#      FAULT_OPS  Tcl list of operations, in Magic internal units (= .mag
#                 coordinates, 5 nm), applied in order:
#        {paint TYPE x1 y1 x2 y2}  {erase TYPE x1 y1 x2 y2}
#        {relabel OLD NEW}         (text of the label OLD becomes NEW; the
#                                   port number stays with the shape)
#      An empty FAULT_OPS gives the undamaged control copy, written through
#      the same Magic load/save/GDS path as the damaged one.
# Prints "FAULT CELL: N ops applied" or "FAIL: ..." (exit 1).
set dir  [file normalize $env(FAULT_DIR)]
set cell $env(FAULT_CELL)
set ops  $env(FAULT_OPS)
path search "$dir/mag [path search]"
units internal
snap internal
drc off
load $cell -silent
if {[cellname list self] ne $cell} { puts "FAIL: loaded [cellname list self], not $cell"; exit 1 }
tech unlock scnfet
tech unlock scpfethvt
select top cell
edit
# label name -> box, from the .mag text (Magic has no label query by name)
proc label_box {magfile name} {
    set f [open $magfile]; set t [read $f]; close $f
    foreach line [split $t \n] {
        if {[regexp {^[fr]label\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} $line -> x1 y1 x2 y2 n]
                && $n eq $name} { return [list $x1 $y1 $x2 $y2] }
    }
    return ""
}
set magfile $dir/mag/$cell.mag
set n 0
foreach op $ops {
    set args [lassign $op kind]
    switch -- $kind {
        paint - erase {
            lassign $args type x1 y1 x2 y2
            box values $x1 $y1 $x2 $y2
            $kind $type
        }
        relabel {
            lassign $args old new
            # positions come from the file as loaded; labels renamed by an
            # earlier op are looked up under their original name
            set b [label_box $magfile $old]
            if {$b eq ""} { puts "FAIL: no label $old in $magfile"; exit 1 }
            box values {*}$b
            select clear
            select area label
            set got [lsort -unique [setlabel text]]
            if {$got ne [list $old]} { puts "FAIL: labels under $old's box: {$got}"; exit 1 }
            setlabel text $new
            select clear
        }
        default { puts "FAIL: unknown fault op '$op'"; exit 1 }
    }
    incr n
}
select top cell
file mkdir $dir/gds
# GDS first: "save PATH" renames the cell to PATH, and the GDS top cell
# must stay CELL for the KLayout deck's top_cell
gds write $dir/gds/$cell.gds
save $magfile
puts "FAULT $cell: $n ops applied"
quit -noprompt
