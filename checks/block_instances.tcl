# tclsh checks/block_instances.tcl INSTANCES.txt ROUTED.v LIBERTY DESIGN
# The hand-written ils_hd instances of a block (INSTANCES.txt) against the
# routed netlist (ROUTED.v, ORFS's 6_final.v).  A line "NAME CELL" must be
# in the routed netlist as written.  A line "NAME CELL sized" is one the
# resizer is let size (specification S3.10): it must be there as another cell of the
# same family, i.e. an ils_hd cell of LIBERTY with CELL's cell_footprint
# (never CELL itself, a kit cell or another family).  No other ils_hd
# instance may be in the routed netlist.  Prints each swap, then one result
# line; exit 0 only when all of that holds, else 1 with the reasons.
proc read_file {f} {
    if {![file readable $f]} { puts "instances: FAIL (cannot read $f)"; exit 1 }
    set h [open $f]; set t [read $h]; close $h; return $t
}
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh checks/block_instances.tcl INSTANCES.txt ROUTED.v LIBERTY DESIGN"; exit 2
}
lassign $argv want_file routed_file lib_file design

# the written instances: NAME -> {cell C sized 0|1}, in file order
set want [dict create]
set n 0
foreach line [split [read_file $want_file] \n] {
    incr n
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    set f [regexp -all -inline {\S+} $line]
    if {!([llength $f] == 2 || ([llength $f] == 3 && [lindex $f 2] eq "sized"))
        || ![string match ils_hd__* [lindex $f 1]]} {
        puts "instances: FAIL ($want_file line $n: want 'NAME ils_hd__CELL' or 'NAME ils_hd__CELL sized', got '$line')"; exit 1
    }
    if {[dict exists $want [lindex $f 0]]} { puts "instances: FAIL ($want_file line $n: [lindex $f 0] twice)"; exit 1 }
    dict set want [lindex $f 0] [dict create cell [lindex $f 1] sized [expr {[llength $f] == 3}]]
}
if {[dict size $want] == 0} { puts "instances: FAIL (no instance in $want_file)"; exit 1 }

# the routed netlist's cell instances: "CELL NAME (" (kit and ours)
set routed [dict create]
foreach line [split [read_file $routed_file] \n] {
    if {[regexp {^\s*((?:ils_hd|sky130_fd_sc_hd)__\w+)\s+(\S+)\s*\(} $line -> cell name]} {
        dict set routed [string trimleft $name \\] $cell
    }
}

# each ils_hd cell's cell_footprint (its swap family) from the Liberty
set footprint [dict create]
set cell ""
foreach line [split [read_file $lib_file] \n] {
    if {[regexp {^\s*cell \("([^"]+)"\)} $line -> cell]} continue
    if {[string match ils_hd__* $cell] && [regexp {^\s*cell_footprint : "([^"]+)"} $line -> fp]} {
        dict set footprint $cell $fp
    }
}
if {[dict size $footprint] == 0} { puts "instances: FAIL (no ils_hd cell_footprint in $lib_file)"; exit 1 }

set errors {}; set swaps {}; set same 0
dict for {name w} $want {
    set cell [dict get $w cell]
    if {![dict exists $routed $name]} { lappend errors "$name ($cell) missing"; continue }
    set got [dict get $routed $name]
    if {![dict get $w sized]} {
        if {$got eq $cell} { incr same } else { lappend errors "$name written $cell, routed $got" }
        continue
    }
    # sized: another drive of the same ils_hd family, and only that
    if {![dict exists $footprint $cell]} { lappend errors "$name: $cell has no cell_footprint in $lib_file"; continue }
    set fam [dict get $footprint $cell]
    if {$got eq $cell} {
        lappend errors "$name ($cell) was to be sized by the resizer within $fam and was not"
    } elseif {![dict exists $footprint $got]} {
        lappend errors "$name sized from $cell to $got, not an ils_hd cell of $fam"
    } elseif {[dict get $footprint $got] ne $fam} {
        lappend errors "$name sized from $cell ($fam) to $got, another family ([dict get $footprint $got])"
    } else {
        lappend swaps "$name $cell -> $got"
        puts "swap $name: $cell -> $got (cell_footprint $fam, the resizer)"
    }
}
dict for {name cell} $routed {
    if {[string match ils_hd__* $cell] && ![dict exists $want $name]} { lappend errors "$name ($cell) added" }
}
if {[llength $errors]} {
    foreach e $errors { puts "  $e" }
    puts "instances: FAIL ([llength $errors] of [dict size $want] hand-written ils_hd instances wrong: [join $errors {; }])"
    exit 1
}
set cells [llength [lsort -unique [lmap {n w} $want {dict get $w cell}]]]
set nsized [llength [lsearch -all -index 1 [lmap {n w} $want {list $n [dict get $w sized]}] 1]]
set msg "instances $design: [dict size $want] of [dict size $want] hand-written ils_hd instances in the routed netlist, $same as written ($cells cell types written)"
if {$nsized} { append msg ", $nsized sized by the resizer within its family as expected ([join $swaps {, }])" }
puts "$msg, none added"
