# Liberty text of a characterised library.
# lib: dict name corner(dict from sim_corner) cells(list of cell dicts)
# cell dict: name area footprint fn functions(output -> liberty string) index1 index2
#   pins: dict pin -> dict rise_capacitance fall_capacitance
#   arcs: list of dicts pin out sense tables(dict cell_rise ... -> rows)
#         power(dict rise_power fall_power -> rows) note
#   leak: list of {when value}

proc w_num {x} {
    if {$x == 0} { return 0.0 }
    return [format %.6g $x]
}
proc w_list {l} { join [lmap x $l {w_num $x}] ", " }

proc w_table {ind name template i1 i2 rows} {
    set s "$ind$name (\"$template\") \{\n"
    append s "$ind    index_1(\"[w_list $i1]\");\n"
    append s "$ind    index_2(\"[w_list $i2]\");\n"
    set r [lmap row $rows {string cat "\"" [w_list $row] "\""}]
    append s "$ind    values([join $r ", \\\n$ind        "]);\n"
    append s "$ind\}\n"
    return $s
}

# The transition limit of every pin (ns), as in the kit's hd libraries; a
# low-supply corner's is the top of its slew index (lib_write_text sets
# it): the slowest edge of our inv_1 there (rise at the kit's largest
# inv_1 load), as the kit's 1.5 ns is about its inv_1's (1.47 ns).
set ::lib_max_transition 1.5
# The transition limit of a corner (a sim_corner dict): the largest slew of
# its own index (a low-supply corner's), else the kit's 1.5 ns.
proc lib_max_transition_of {corner} {
    if {![dict exists $corner slews] || [dict get $corner slews] eq ""} { return 1.5 }
    return [tcl::mathfunc::max {*}[dict get $corner slews]]
}

# max_capacitance of an output: the largest load (linear between the
# index_2 points, at most the last one) at which no transition table of any
# arc, at any input slew of index_1, exceeds the transition limit.  A
# router or resizer that keeps to it keeps max_transition too.  A cell
# that is over the limit at the smallest load has no usable output: error.
proc max_load_for_transition {cell {out ""}} {
    set i2 [dict get $cell index2]
    set lim $::lib_max_transition
    set best [lindex $i2 end]
    foreach a [dict get $cell arcs] {
        if {$out ne "" && [dict get $a out] ne $out} continue
        foreach k {rise_transition fall_transition} {
            foreach row [dict get $a tables $k] {
                if {[lindex $row 0] > $lim} {
                    error "cell [dict get $cell name] arc [dict get $a pin]: $k [lindex $row 0] ns at the smallest load is over max_transition $lim ns"
                }
                for {set j 1} {$j < [llength $row]} {incr j} {
                    set v0 [lindex $row [expr {$j - 1}]]; set v1 [lindex $row $j]
                    if {$v1 > $lim} {
                        set c0 [lindex $i2 [expr {$j - 1}]]; set c1 [lindex $i2 $j]
                        set c [expr {$c0 + ($c1 - $c0) * ($lim - $v0) / ($v1 - $v0)}]
                        set best [expr {min($best, $c)}]
                        break
                    }
                }
            }
        }
    }
    return $best
}

# The state-dependent groups of an arc (none in a cell dict written before
# they were characterised)
proc lib_whens {a} { expr {[dict exists $a whens] ? [dict get $a whens] : {}} }

proc lib_write_text {lib} {
    set c [dict get $lib corner]
    set vdd [dict get $c vdd]
    set ::lib_max_transition [lib_max_transition_of $c]
    set s ""
    append s "/* [dict get $lib name]: ilsynth cells characterised with ngspice\n"
    append s "   (kit models libs.tech/combined/sky130.lib.spice [dict get $c model],\
                 [dict get $c temp] C, $vdd V; netlists [dict get $lib netlists]).\n"
    if {[dict exists $lib excluded] && [dict size [dict get $lib excluded]]} {
        append s "   Not in this corner (declared in scripts/liberty/sim.tcl ::sim_unusable,\n   checked on every run):\n"
        dict for {cn why} [dict get $lib excluded] { append s "     $cn: [string map {*/ * /* *} $why]\n" }
    }
    if {[dict exists $lib states]} {
        set tol [w_num [expr {100 * [dict get $lib states tol]}]]
        set gap [w_num [expr {100 * [dict get $lib states gap]}]]
        if {[dict exists $lib states mode] && [dict get $lib states mode] eq "full"} {
        append s "   Timing and internal power: every sensitising side-input state of every\n\
   arc simulated at every point; the group without `when` holds the largest\n\
   over the states and both senses at every point.  A state more than $gap %\n\
   under it at the smallest, middle or largest slew and load has its own\n\
   group with `when` and `sdf_cond`.\n"
        } else {
        append s "   Timing and internal power: every sensitising side-input state of every\n\
   arc simulated at the smallest, middle and largest slew and load, and one\n\
   state, nearest the worst there (within $tol %) at the most of those points,\n\
   at every point.  The group without `when` holds the worst over the states\n\
   and both senses: at those points the worst state's own value, between\n\
   them the full state's table times the worst state's factor over it,\n\
   linear between those points; the worst state governs a path that names\n\
   none.  A state more than $gap % under it at one of those points has its\n\
   own group with `when` and `sdf_cond` (its 3x3 points on their own\n\
   indices; the full state its full table).\n"
        }
    }
    append s "   Written by scripts/liberty/characterise.tcl; do not edit. */\n"
    append s "library (\"[dict get $lib name]\") \{\n"
    foreach {k v} {
        technology(cmos) {}
        delay_model "\"table_lookup\""
        time_unit "\"1ns\""
        voltage_unit "\"1V\""
        current_unit "\"1mA\""
        leakage_power_unit "\"1nW\""
        pulling_resistance_unit "\"1kohm\""
        capacitive_load_unit(1,pf) {}
        default_cell_leakage_power 0.0
        default_fanout_load 1.0
        default_inout_pin_cap 0.0
        default_input_pin_cap 0.0
        default_output_pin_cap 0.0
        default_max_transition $::lib_max_transition
        in_place_swap_mode "\"match_footprint\""
        input_threshold_pct_rise 50.0
        input_threshold_pct_fall 50.0
        output_threshold_pct_rise 50.0
        output_threshold_pct_fall 50.0
        slew_lower_threshold_pct_rise 20.0
        slew_lower_threshold_pct_fall 20.0
        slew_upper_threshold_pct_rise 80.0
        slew_upper_threshold_pct_fall 80.0
        slew_derate_from_library 1.0
    } {
        if {$v eq ""} {
            regsub {\((.*),(.*)\)} $k {(\1, "\2")} k
            append s "    $k;\n"
        } else { append s "    $k : [subst -nocommands -nobackslashes $v];\n" }
    }
    append s "    nom_process : 1.0;\n    nom_temperature : [w_num [dict get $c temp]];\n"
    append s "    nom_voltage : [w_num $vdd];\n"
    append s "    default_operating_conditions : \"[dict get $c name]\";\n"
    append s "    operating_conditions (\"[dict get $c name]\") \{\n"
    append s "        process : 1.0;\n        temperature : [w_num [dict get $c temp]];\n"
    append s "        voltage : [w_num $vdd];\n        tree_type : \"balanced_tree\";\n    \}\n"
    foreach {n v} [list VGND 0 VNB 0 VPB $vdd VPWR $vdd] {
        append s "    voltage_map (\"$n\", [w_num $v]);\n"
    }
    set seven "1, 2, 3, 4, 5, 6, 7"
    append s "    lu_table_template (\"ils_delay_7x7\") \{\n"
    append s "        variable_1 : input_net_transition;\n"
    append s "        variable_2 : total_output_net_capacitance;\n"
    append s "        index_1(\"$seven\");\n        index_2(\"$seven\");\n    \}\n"
    append s "    power_lut_template (\"ils_power_7x7\") \{\n"
    append s "        variable_1 : input_transition_time;\n"
    append s "        variable_2 : total_output_net_capacitance;\n"
    append s "        index_1(\"$seven\");\n        index_2(\"$seven\");\n    \}\n"
    # the tables of a side state run at the probe points only
    set three "1, 2, 3"
    append s "    lu_table_template (\"ils_delay_3x3\") \{\n"
    append s "        variable_1 : input_net_transition;\n"
    append s "        variable_2 : total_output_net_capacitance;\n"
    append s "        index_1(\"$three\");\n        index_2(\"$three\");\n    \}\n"
    append s "    power_lut_template (\"ils_power_3x3\") \{\n"
    append s "        variable_1 : input_transition_time;\n"
    append s "        variable_2 : total_output_net_capacitance;\n"
    append s "        index_1(\"$three\");\n        index_2(\"$three\");\n    \}\n"
    foreach cell [dict get $lib cells] { append s [lib_write_cell $cell] }
    append s "\}\n"
    return $s
}

# The swap family of a cell (specification S3.10): its footprint, ils_ and the name
# without library prefix and drive (ils_maj3 for ils_hd__maj3_1).  A long-L
# variant (declared with base) has its own family, its base cell's plus
# "lp" (ils_maj3lp), so a resizer swaps an lp cell only among the drives of
# its own family, never for its faster, leakier twin.  The family is also
# written as user_function_class: OpenROAD's resizer swaps any cells of the
# same function and user_function_class unless MATCH_CELL_FOOTPRINT is set
# (ORFS's default is 0), so the footprint alone would not keep them apart.
proc lib_family {name} { string cat ils_ [regsub {_[0-9]+$} [regsub {^.*__} $name {}] {}] }
proc lib_footprint {cell} {
    set fn [dict get $cell fn]
    if {![dict exists $fn base]} { return [dict get $cell footprint] }
    return "[lib_family [dict get $fn base]]lp"
}

# whether a cell is written dont_use (see lib_write_cell)
proc lib_dont_use {fn} {
    expr {[llength [function_bias $fn]] > 0 || ([dict exists $fn schmitt] && [dict get $fn schmitt])}
}

proc lib_write_cell {cell} {
    set fn [dict get $cell fn]
    set i1 [dict get $cell index1]; set i2 [dict get $cell index2]
    set s "\n    cell (\"[dict get $cell name]\") \{\n"
    append s "        area : [w_num [dict get $cell area]];\n"
    set fp [lib_footprint $cell]
    append s "        cell_footprint : \"$fp\";\n"
    append s "        user_function_class : \"$fp\";\n"
    # cells for synthesis and the resizer never to pick, only instantiated
    # by hand: a cell with a bias pin works only with its bias wired to the
    # level it was characterised at (bias_v); a Schmitt trigger's function
    # is a plain inverter's or buffer's, and what it adds (hysteresis) is
    # nothing a mapper sees
    if {[lib_dont_use $fn]} { append s "        dont_use : true;\n" }
    set leak [dict get $cell leak]
    set sum 0.0
    foreach l $leak { set sum [expr {$sum + [lindex $l 1]}] }
    append s "        cell_leakage_power : [w_num [expr {$sum / [llength $leak]}]];\n"
    foreach l $leak {
        append s "        leakage_power () \{\n            value : [w_num [lindex $l 1]];\n"
        # a tie cell's one state has no input to name
        if {[lindex $l 0] ne ""} { append s "            when : \"[lindex $l 0]\";\n" }
        append s "        \}\n"
    }
    foreach {n type extra} {
        VGND primary_ground {related_bias_pin : "VNB";}
        VNB pwell {physical_connection : "device_layer";}
        VPB nwell {physical_connection : "device_layer";}
        VPWR primary_power {related_bias_pin : "VPB";}
    } {
        append s "        pg_pin (\"$n\") \{\n            pg_type : \"$type\";\n"
        append s "            voltage_name : \"$n\";\n            $extra\n        \}\n"
    }
    foreach p [dict get $fn inputs] {
        set pc [dict get $cell pins $p]
        set rc [dict get $pc rise_capacitance]; set fc [dict get $pc fall_capacitance]
        append s "        pin (\"$p\") \{\n            direction : \"input\";\n"
        append s "            capacitance : [w_num [expr {($rc + $fc) / 2}]];\n"
        append s "            rise_capacitance : [w_num $rc];\n"
        append s "            fall_capacitance : [w_num $fc];\n"
        append s "            max_transition : [w_num $::lib_max_transition];\n"
        append s "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append s "        \}\n"
    }
    # a bias pin: an input without arcs (a DC level, no function uses it);
    # the level it was characterised at in a comment
    foreach p [function_bias $fn] {
        append s "        pin (\"$p\") \{\n            /* bias input: [dict get $fn bias_v [dict get $cell corner] $p] V at this corner, no timing arcs */\n"
        append s "            direction : \"input\";\n"
        append s "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append s "        \}\n"
    }
    # every output: its function, and the arcs (internal power, timing) to it
    foreach o [function_outputs $fn] {
    set oarcs [lmap a [dict get $cell arcs] {if {[dict get $a out] ne $o} continue; set a}]
    append s "        pin (\"$o\") \{\n            direction : \"output\";\n"
    append s "            function : \"[dict get $cell functions $o]\";\n"
    # a tie cell has no arc, hence no transition table to bound its load
    if {[llength $oarcs]} {
        append s "            max_capacitance : [w_num [max_load_for_transition $cell $o]];\n"
    }
    append s "            max_transition : [w_num $::lib_max_transition];\n"
    append s "            power_down_function : \"(!VPWR + VGND)\";\n"
    append s "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
    foreach a $oarcs {
        append s "            internal_power () \{\n"
        append s "                related_pin : \"[dict get $a pin]\";\n"
        foreach k {rise_power fall_power} {
            append s [w_table "                " $k ils_power_7x7 $i1 $i2 [dict get $a power $k]]
        }
        append s "            \}\n"
        foreach w [lib_whens $a] {
            set t [expr {[dict get $w full] ? "ils_power_7x7" : "ils_power_3x3"}]
            append s "            internal_power () \{\n"
            append s "                related_pin : \"[dict get $a pin]\";\n"
            append s "                when : \"[dict get $w when]\";\n"
            foreach k {rise_power fall_power} {
                append s [w_table "                " $k $t [dict get $w index1] [dict get $w index2] [dict get $w power $k]]
            }
            append s "            \}\n"
        }
    }
    foreach a $oarcs {
        append s "            timing () \{\n"
        append s "                /* [dict get $a note] */\n"
        append s "                related_pin : \"[dict get $a pin]\";\n"
        append s "                timing_sense : \"[dict get $a sense]\";\n"
        append s "                timing_type : \"combinational\";\n"
        foreach k {cell_rise rise_transition cell_fall fall_transition} {
            append s [w_table "                " $k ils_delay_7x7 $i1 $i2 [dict get $a tables $k]]
        }
        append s "            \}\n"
        foreach w [lib_whens $a] {
            set t [expr {[dict get $w full] ? "ils_delay_7x7" : "ils_delay_3x3"}]
            append s "            timing () \{\n"
            append s "                /* arc [dict get $a pin]->$o, [dict get $w note] */\n"
            append s "                related_pin : \"[dict get $a pin]\";\n"
            append s "                timing_sense : \"[dict get $w sense]\";\n"
            append s "                timing_type : \"combinational\";\n"
            append s "                when : \"[dict get $w when]\";\n"
            append s "                sdf_cond : \"[dict get $w sdf]\";\n"
            foreach k {cell_rise rise_transition cell_fall fall_transition} {
                append s [w_table "                " $k $t [dict get $w index1] [dict get $w index2] [dict get $w tables $k]]
            }
            append s "            \}\n"
        }
    }
    append s "        \}\n"
    }
    append s "    \}\n"
    return $s
}
