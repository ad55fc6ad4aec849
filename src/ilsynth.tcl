# ilsynth core: sources every stage.  Each stage is a proc on plain data;
# only netlist_xschem and run_magic call tools.
set ::ilsynth_src [file dirname [file normalize [info script]]]
set ::ilsynth_root [file dirname $::ilsynth_src]
foreach f {tech function netlist variant fold order place route layout} {
    source [file join $::ilsynth_src $f.tcl]
}

proc progress {msg} { puts $msg; flush stdout }

proc run_magic {script_file logfile} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script_file >& $logfile} msg]} {
        # magic returns non-zero on some harmless warnings; outputs are checked
    }
}

# Place and route.  Orders with the fewest breaks can differ in whether li1
# alone can connect them (a net split to both sides of an output that
# crosses the cell cannot be joined on one layer), so every such order is
# tried; boundaries between columns are widened when routing needs room:
# first none, then each single one, then every boundary; and only then with
# a poly jumper column for a net that must cross another.
proc place_and_route {cell order max_sites} {
    set variants [order_variants [dict get $cell devices] $order 240]
    set nb [expr {[llength [dict get $order columns]] - 1}]
    set spreads [list {}]
    if {$nb > 1} {
        for {set b 0} {$b < $nb} {incr b} {
            set s [lrepeat $nb 0]; lset s $b 2; lappend spreads $s
        }
    }
    if {$nb > 0} { lappend spreads [lrepeat $nb 2] }
    set why "no placement"
    # Tiers of tries {jumpers spread shift short fine}.  The first holds
    # the narrowest placements: as they are, shifted right just enough for
    # an li1 node between the first slot and the cell edge, both with
    # contact strips one row shorter (more channel rows for routes), and
    # fine placements (place_cell); its placements are routed from the
    # narrowest up, in this order where equally wide.  Then one try per tier.
    set tiers [list {{0 {} 0 0 0} {0 {} edge 0 0} {0 {} 0 1 0} {0 {} edge 1 0} {0 {} 0 0 1} {0 {} 0 1 1}}]
    foreach sp [lrange $spreads 1 end] { lappend tiers [list [list 0 $sp 0 0 0]] }
    foreach sp $spreads { lappend tiers [list [list 1 $sp 0 0 0]] }
    foreach tier $tiers {
        set cands {}
        foreach try $tier {
            lassign $try jumpers spread shift short fine
            foreach variant $variants {
                set place [place_cell $cell $variant $spread $jumpers $shift $short $fine]
                if {$shift eq "edge" && [dict get $place shift] == 0} continue
                if {$short && ![dict get $place shortened]} continue
                if {$max_sites > 0 && [dict get $place sites] > $max_sites} {
                    set why "needs [dict get $place sites] sites, over the limit of $max_sites"
                    continue
                }
                # negotiation (slower) only where it can save width: the
                # placements with no boundary widened and no jumper
                set negotiate [expr {$jumpers == 0 && ![llength $spread]}]
                lappend cands [list [dict get $place sites] $place $variant $negotiate]
            }
        }
        foreach c [lsort -integer -index 0 $cands] {
            lassign $c sites place variant negotiate
            if {![catch {route_cell $cell $place 8 $negotiate} routed]} {
                return [list $place $routed $variant]
            }
            set why $routed
        }
    }
    error "[dict get $cell name]: cannot be placed and routed: $why"
}

# Build one cell from its schematic.  Returns a dict of figures for reports.
# Options: build DIR, max_sites N, tag TEXT, name NAME (layout name, for a
# variant), long_l L and long_l_devices SELECTOR (the long-L option).
# Nothing is left behind if any stage fails.
proc build_cell {sch args} {
    set opt [dict merge {build build max_sites 0 tag "" name "" long_l "" long_l_devices all} $args]
    set build [dict get $opt build]
    set name [dict get $opt name]
    if {$name eq ""} { set name [file rootname [file tail $sch]] }
    set outputs [list [file join $build mag $name.mag] [file join $build gds $name.gds] \
                      [file join $build cells $name.dict]]
    foreach f $outputs { file delete -force $f }
    if {[catch {build_cell_stages $sch $name $opt} result opts]} {
        foreach f $outputs { file delete -force $f }
        return -options $opts $result
    }
    return $result
}

# Options of a declared cell built from another's schematic (a variant):
# declare_cell NAME ... base BASECELL long_l L ?long_l_devices SEL?
proc declared_build {name rootdir} {
    set f [cell_function $name]
    if {![dict exists $f base]} {
        return [list [file join $rootdir cells $name.sch] {}]
    }
    set opt [dict create name $name]
    foreach k {long_l long_l_devices} { if {[dict exists $f $k]} { dict set opt $k [dict get $f $k] } }
    return [list [file join $rootdir cells [dict get $f base].sch] $opt]
}

proc build_cell_stages {sch name opt} {
    set build [dict get $opt build]
    set tag [dict get $opt tag]
    foreach d {netlist mag gds magic cells} { file mkdir [file join $build $d] }
    set base [file rootname [file tail $sch]]
    # each build netlists into its own folder: a variant and its base read
    # the same schematic and may run at once under make -j
    set text [netlist_xschem $sch [file join $build netlist xschem_$name]]
    set cell [parse_spice $text $base]
    if {$name eq $base} {
        set tmp [file join $build netlist $name.spice.[pid]]
        set f [open $tmp w]; puts -nonewline $f $text; close $f
        file rename -force $tmp [file join $build netlist $name.spice]
    }
    set function [cell_function $name]
    if {$name ne $base} {
        # a variant: its reference netlist is the schematic's, transformed by
        # the option and written beside the others
        set cell [dict replace $cell name $name source $base]
        if {[dict get $opt long_l] ne ""} {
            set cell [lengthen_l $cell [dict get $opt long_l] [dict get $opt long_l_devices]]
        }
        set f [open [file join $build netlist $name.spice] w]
        puts -nonewline $f [write_spice $cell]
        close $f
    } elseif {[dict get $opt long_l] ne ""} {
        error "$name: the long-L option needs a variant name (--name)"
    }
    set cell [check_cell $cell $function]
    progress "$tag$name netlist ok [llength [dict get $cell devices]] devices"
    set cell [fold_devices $cell]
    progress "$tag$name fold ok [llength [dict get $cell devices]] devices after folding"
    set order [euler_order [dict get $cell devices]]
    validate_order [dict get $cell devices] $order
    progress "$tag$name order ok [dict get $order breaks] breaks"
    lassign [place_and_route $cell $order [dict get $opt max_sites]] place routed order
    progress "$tag$name place ok [dict get $place sites] sites, spread {[dict get $place spread]}"
    progress "$tag$name route ok [dict get $routed attempts] attempts[expr {[dict exists $routed negotiated] ? ", the last negotiated" : ""}]"
    set script [magic_script $cell $place $routed $function \
        [file normalize [file join $build mag]] [file normalize [file join $build gds]]]
    set sf [file join $build magic $name.tcl]
    set f [open $sf w]; puts $f $script; close $f
    run_magic $sf [file join $build magic $name.log]
    foreach ext {mag gds} {
        if {![file exists [file join $build $ext $name.$ext]]} {
            error "$name: magic wrote no $ext (see [file join $build magic $name.log])"
        }
    }
    progress "$tag$name layout ok [file join $build gds $name.gds]"
    set stats [dict create cell $name sites [dict get $place sites] \
        width [dict get $place width] devices [llength [dict get $cell devices]] \
        breaks [dict get $order breaks] kit [dict get $function kit]]
    set f [open [file join $build cells $name.dict] w]; puts $f $stats; close $f
    return $stats
}
