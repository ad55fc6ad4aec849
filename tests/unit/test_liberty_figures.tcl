# Unit tests of the Liberty figure reader behind the datasheets
# (lib_read_cells, lib_cell_figures in scripts/liberty/parse.tcl), no tool:
# one of our cells (ils_hd__maj3_1, a tt Liberty of it kept as a test case,
# tests/cases/liberty_maj3_1_tt.lib) and one kit cell
# (sky130_fd_sc_hd__a21o_1, the kit's tt Liberty), against entries read by
# hand from the files. Each is checked at a grid point (the exact table
# entry: row 3 = slew 0.0531329 ns, column 4 = the 4th load) and at the
# datasheet's point, 0.05 ns / 5 fF, bilinear between rows 2-3, columns 3-4
# (expected values worked out by hand from those four entries).
# The case file is a fixed copy of an earlier characterisation of
# ils_hd__maj3_1, so re-characterising the library leaves this test alone.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts liberty parse.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
proc near {a b {rel 1e-5}} { expr {$a ne "" && abs($a - $b) <= $rel * abs($b) + 1e-12} }
proc arc_of {figs related pin} {
    foreach a [dict get $figs arcs] {
        if {[dict get $a related] eq $related && [dict get $a pin] eq $pin} { return $a }
    }
    return ""
}
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# --- ours: ils_hd__maj3_1, arcs A->X and B->X
set t0 [clock milliseconds]
set body [dict get [lib_read_cells [file join $root tests cases liberty_maj3_1_tt.lib] ils_hd__maj3_1] ils_hd__maj3_1]
set g [lib_cell_figures $body 0.0531329 0.00882184]
check "ours: three arcs" {[llength [dict get $g arcs]] == 3}
set a [arc_of $g A X]
check "ours A->X positive unate" {[dict get $a sense] eq "positive_unate"}
foreach {k v} {cell_rise 0.218169 cell_fall 0.426404 rise_transition 0.135775
               fall_transition 0.103013 rise_energy 0.0204531 fall_energy 0.00730339} {
    check "ours A->X $k at the grid point" {[near [dict get $a $k] $v]}
}
# B's own tables and B's own internal_power, not A's
set b [arc_of $g B X]
check "ours B->X cell_rise is B's entry" {[near [dict get $b cell_rise] 0.213673]}
check "ours B->X cell_fall is B's entry" {[near [dict get $b cell_fall] 0.42803]}
check "ours B->X rise energy is B's entry" {[near [dict get $b rise_energy] 0.0201032]}
check "ours pin capacitance A" {[near [dict get $g caps A] 0.00306018]}
check "ours pin capacitance B" {[near [dict get $g caps B] 0.00390584]}
check "ours no output pin in caps" {![dict exists $g caps X]}
# between grid points: rows 2-3 {0.156908 0.208937} {0.16622 0.218169}
set a [arc_of [lib_cell_figures $body 0.05 0.005] A X]
check "ours A->X cell_rise at 0.05 ns, 5 fF (bilinear)" {[near [dict get $a cell_rise] 0.180659335]}

# --- kit: sky130_fd_sc_hd__a21o_1, arc B1->X (cut from the 13 MB file)
set kf [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set body [dict get [lib_read_cells $kf sky130_fd_sc_hd__a21o_1] sky130_fd_sc_hd__a21o_1]
set g [lib_cell_figures $body 0.0531329 0.00942396]
check "kit: three arcs" {[llength [dict get $g arcs]] == 3}
set a [arc_of $g B1 X]
foreach {k v} {cell_rise 0.1178298 cell_fall 0.1823978 rise_transition 0.0904214
               fall_transition 0.0622582 rise_energy 0.0229168 fall_energy -0.0003052} {
    check "kit B1->X $k at the grid point" {[near [dict get $a $k] $v 1e-4]}
}
check "kit pin capacitance B1" {[near [dict get $g caps B1] 0.00242]}
check "kit pin capacitance A1" {[near [dict get $g caps A1] 0.002392]}
check "kit input pins' own internal_power is not an arc energy" {[llength [dict keys [dict get $g caps]]] == 3}
# rows 2-3 {0.0724903 0.1072384} {0.0830191 0.1178298}
set a [arc_of [lib_cell_figures $body 0.05 0.005] B1 X]
check "kit B1->X cell_rise at 0.05 ns, 5 fF (bilinear)" {[near [dict get $a cell_rise] 0.0905534638]}
fails "a cell that is not in the file" {lib_read_cells $kf sky130_fd_sc_hd__nosuch_1} "liberty: no cell sky130_fd_sc_hd__nosuch_1"
puts "read and looked up in [expr {[clock milliseconds] - $t0}] ms"

# --- 'when': an internal_power with a 'when' serves the arc with that 'when'
set lib [lib_parse_text {
    cell ("t") {
        pin ("A") { direction : "input"; capacitance : 0.001; }
        pin ("Y") { direction : "output";
            internal_power () { related_pin : "A"; when : "B";
                rise_power ("p") { index_1("0.1"); index_2("0.1"); values("7"); }
                fall_power ("p") { index_1("0.1"); index_2("0.1"); values("8"); } }
            internal_power () { related_pin : "A"; when : "!B";
                rise_power ("p") { index_1("0.1"); index_2("0.1"); values("5"); }
                fall_power ("p") { index_1("0.1"); index_2("0.1"); values("6"); } }
            timing () { related_pin : "A"; when : "!B"; timing_sense : "negative_unate";
                cell_rise ("d") { index_1("0.1, 0.2"); index_2("0.1, 0.2"); values("1, 2", "3, 4"); } }
        }
    }
}]
set g [lib_cell_figures [lib_body [lindex $lib 0]] 0.15 0.2]
set a [lindex [dict get $g arcs] 0]
check "when: the arc's own internal_power" {[dict get $a rise_energy] == 5 && [dict get $a fall_energy] == 6}
check "interpolates along the slew axis" {[near [dict get $a cell_rise] 3.0]}
check "a table the arc lacks is empty" {[dict get $a cell_fall] eq ""}

# a text cut short or with a stray brace is an error, never a shorter library
set whole "library (\"t\") \{\n cell (\"c\") \{\n  area : 1.0;\n  pin (\"A\") \{ direction : \"input\"; \}\n \}\n\}\n"
check "parse: a whole library" {[llength [lib_parse_text $whole]] == 1}
fails "parse: cut inside a group" {lib_parse_text [string range $whole 0 end-4]} "liberty: a group not closed*"
fails "parse: cut inside a parenthesis" {lib_parse_text "library (\"t\""} "liberty: 'library (' not closed*"
fails "parse: a brace that closes nothing" {lib_parse_text "$whole\}"} "liberty: '\}' that closes no group"

unit_done liberty_figures
