# Drive sizing bench (release 2's drives, specification S6): the characteriser's own code
# (scripts/liberty/characterise.tcl, unchanged: same decks, models,
# windows and thresholds) run at ONE point, the middle slew and load of
# the kit cell's tables, the point the targets drive_delay and
# drive_transition read from the Liberty.  For each of our cells it also
# runs the kit cell's own layout, extracted exactly as ours
# (BUILD/kit/rc, `make kit-rc`), so a miss against the kit's Liberty
# splits into what the cell does differently from the kit's (ours vs the
# extracted kit cell on this bench) and the characteriser's own error on
# the kit's cells (the extracted kit cell vs the kit's Liberty;
# reports/characterisation.md).
#
#   tclsh scripts/study/drive_bench.tcl BUILD WORK ?--corner C? ?--net CELL=FILE ...? CELL...
#
# CELL: one of our cells (declared in cells/cells.tcl); its netlist
# BUILD/rc/CELL.spice unless --net gives another (a resized variant's
# extraction).  Prints one line per arc and output edge:
#   cell arc edge  delay ours/kitx/kitlib  transition ours/kitx/kitlib
# and a summary line per cell: the worst delay ratio and transition error
# against the kit's Liberty (what the targets read) and against the
# extracted kit cell.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set argv0_saved $argv0
set argv0 {}
source [file join $root scripts liberty characterise.tcl]
set argv0 $argv0_saved
source [file join $root scripts sim kitmap.tcl]

set corner tt_025C_1v80
set nets [dict create]
set args [lassign $argv build work]
set cells {}
for {set k 0} {$k < [llength $args]} {incr k} {
    set a [lindex $args $k]
    switch -- $a {
        --corner { set corner [lindex $args [incr k]] }
        --net    { lassign [split [lindex $args [incr k]] =] c f; dict set nets $c $f }
        default  { lappend cells $a }
    }
}
if {$build eq "" || $work eq "" || ![llength $cells]} {
    puts stderr "usage: drive_bench.tcl BUILD WORK ?--corner C? ?--net CELL=FILE ...? CELL..."
    exit 2
}
source [file join $root cells cells.tcl]

# the middle point only: the kit cell's index_1 and index_2, element n/2
# (as scripts/unmet.tcl's drive_vs_kit reads the tables)
rename sim_kit_indices sim_kit_indices_full
proc sim_kit_indices {kit} {
    lassign [sim_kit_indices_full $kit] i1 i2
    return [list [list [lindex $i1 [expr {[llength $i1] / 2}]]] [list [lindex $i2 [expr {[llength $i2] / 2}]]]]
}

# each kit cell declared under its own name with the kit's pin names
set kitof [dict create]
foreach c $cells {
    set d [dict get $::declared $c]
    set kit [dict get $d kit]
    set kc sky130_fd_sc_hd__$kit
    dict set kitof $c $kc
    if {[dict exists $::declared $kc]} continue
    set map [expr {[dict exists $::kit_pinmap $c pins] ? [dict get $::kit_pinmap $c pins] : {}}]
    set inv [expr {[dict exists $::kit_pinmap $c inverted] && [dict get $::kit_pinmap $c inverted]}]
    set outs {}; set fns {}
    dict for {o f} [dict get $d outputs] {
        foreach {p kp} $map { regsub -all "\\\$$p\\y" $f "\$@$kp" f }
        set f [string map {$@ $} $f]
        if {$inv} { set f "!($f)" }
        lappend outs [expr {[dict exists $map $o] ? [dict get $map $o] : $o}]
        lappend fns $f
    }
    if {[llength $outs] == 1} {
        declare_cell $kc [lindex $outs 0] [lindex $fns 0] $kit
    } else {
        declare_cell $kc $outs $fns $kit
    }
}
foreach c $cells {
    if {![dict exists $nets $c]} { dict set nets $c [file join $build rc $c.spice] }
    set kc [dict get $kitof $c]
    dict set nets $kc [file join $build kit rc $kc.spice]
}
set all [lsort -unique [concat $cells [dict values $kitof]]]
foreach c $all {
    set ::char_area($c) 1.0
    if {![file readable [dict get $nets $c]]} { puts stderr "drive_bench: no netlist [dict get $nets $c]"; exit 1 }
}
file mkdir $work
set r [char_library $corner $all $nets {} $work drive_bench 2]
set got [dict create]
foreach cd [dict get $r lib cells] { dict set got [dict get $cd name] $cd }

# our arc's table entry (1x1)
proc entry {cd pin out key} {
    foreach a [dict get $cd arcs] {
        if {[dict get $a pin] eq $pin && [dict get $a out] eq $out} {
            return [lindex [dict get $a tables $key] 0 0]
        }
    }
    error "[dict get $cd name]: no arc $pin->$out"
}
set kitlib [lib_parse_file $::sim_kitlib]
set ktext [read [set f [open $::sim_kitlib]]]; close $f
foreach c $cells {
    set kc [dict get $kitof $c]
    set map [expr {[dict exists $::kit_pinmap $c pins] ? [dict get $::kit_pinmap $c pins] : {}}]
    set theirs [lib_body [lindex [lib_parse_text [lib_cell_text $ktext $kc]] 0]]
    set wd 0; set wt 0; set wdx 0; set wtx 0
    foreach a [dict get $got $c arcs] {
        set pin [dict get $a pin]; set out [dict get $a out]
        set kp [expr {[dict exists $map $pin] ? [dict get $map $pin] : $pin}]
        set ko [expr {[dict exists $map $out] ? [dict get $map $out] : $out}]
        # every timing group of the kit's arc (a non-unate arc is two):
        # the worse of them, as scripts/unmet.tcl
        set kas {}
        foreach b [lib_cell_arcs $theirs] {
            if {[dict get $b pin] eq $ko && [dict get $b related] eq $kp} { lappend kas $b }
        }
        foreach {dk tk edge} {cell_rise rise_transition rise cell_fall fall_transition fall} {
            set kt [dict get [lindex $kas 0] tables $dk]
            set x1 [lindex [dict get $kt index_1] [expr {[llength [dict get $kt index_1]] / 2}]]
            set x2 [lindex [dict get $kt index_2] [expr {[llength [dict get $kt index_2]] / 2}]]
            set dl [tcl::mathfunc::max {*}[lmap ka $kas {lib_lookup [dict get $ka tables $dk] $x1 $x2}]]
            set tl [tcl::mathfunc::max {*}[lmap ka $kas {lib_lookup [dict get $ka tables $tk] $x1 $x2}]]
            set d [entry [dict get $got $c] $pin $out $dk]; set t [entry [dict get $got $c] $pin $out $tk]
            set dx [entry [dict get $got $kc] $kp $ko $dk]; set tx [entry [dict get $got $kc] $kp $ko $tk]
            puts [format "%-16s %3s->%-4s %-4s delay %.4f kitx %.4f lib %.4f (%.3fx lib, %.3fx kitx)  tran %.4f kitx %.4f lib %.4f (%+.1f %% lib, %+.1f %% kitx)" \
                [regsub ils_hd__ $c {}] $pin $out $edge $d $dx $dl [expr {$d/$dl}] [expr {$d/$dx}] \
                $t $tx $tl [expr {100*($t/$tl-1)}] [expr {100*($t/$tx-1)}]]
            set wd [expr {max($wd, $d/$dl)}]; set wdx [expr {max($wdx, $d/$dx)}]
            if {abs($t/$tl-1) > abs($wt)} { set wt [expr {$t/$tl-1}] }
            if {abs($t/$tx-1) > abs($wtx)} { set wtx [expr {$t/$tx-1}] }
        }
    }
    puts [format "SUMMARY %-14s delay %.3fx lib %.3fx kitx  transition %+.1f %% lib %+.1f %% kitx" \
        [regsub ils_hd__ $c {}] $wd $wdx [expr {100*$wt}] [expr {100*$wtx}]]
}
