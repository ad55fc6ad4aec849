# Unit tests of scripts/kitnet_lib.tcl (the kit network of a cell with no
# kit counterpart, specification S1.2), no tool but tclsh.  The case,
# tests/cases/kitnet/: a hand-written Liberty of five cells (kit.lib), a
# manifest of cells with and without a kit counterpart (manifest.tcl) and a
# platform config.mk (dont_use.mk).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src function.tcl]
source [file join $root scripts kitnet_lib.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set case [file join $root tests cases kitnet]
proc readf {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set lib [readf [file join $case kit.lib]]
source [file join $case manifest.tcl]
# the maps scripts/sim/kitmap.tcl gives the library's maji3 and tw211
set pinmap {
    kn_maji3 {pins {Y X} inverted 1}
    kn_tw211 {pins {A B1 B A1 C A2 X X}}
}
proc has {cell {map default}} {
    if {$map eq "default"} { set map $::pinmap }
    kitnet_has_counterpart $::lib $map $cell [cell_function $cell]
}

# --- the Liberty's functions
set f [kitnet_kit_functions $lib sky130_fd_sc_hd__maj3_1]
check "maj3_1: one output, X" {[dict keys $f] eq {X}}
check "maj3_1: & | as && ||" {[dict get $f X] eq {($A&&$B) || ($A&&$C) || ($B&&$C)}}
check "nand2_1: * as &&" {[dict get [kitnet_kit_functions $lib sky130_fd_sc_hd__nand2_1] Y] eq {!($A&&$B)}}
check "or2_1: + as ||" {[dict get [kitnet_kit_functions $lib sky130_fd_sc_hd__or2_1] X] eq {$A||$B}}
set f [kitnet_kit_functions $lib sky130_fd_sc_hd__conb_1]
check "conb_1: the function, not power_down_function" {[dict get $f HI] eq "1" && [dict get $f LO] eq "0"}
check "a cell not in the Liberty: empty" {[kitnet_kit_functions $lib sky130_fd_sc_hd__buf_1] eq ""}
check "a21o_1: the last pin of the cell before the next cell" {[dict get [kitnet_kit_functions $lib sky130_fd_sc_hd__a21o_1] X] eq {($A1&&$A2) || ($B1)}}

# --- which cells have a kit counterpart
check "maj3: its kit cell's function" {[has kn_maj3] == 1}
check "th2of4: four inputs, maj3_1 three: none" {[has kn_th2of4] == 0}
check "maji3: the complement, mapped inverted" {[has kn_maji3] == 1}
check "maji3 without the inverted map: none" {[has kn_maji3 {}] == 0}
check "tw211: a21o_1 through its pin map" {[has kn_tw211] == 1}
check "tw211 without its pin map: none" {[has kn_tw211 {}] == 0}
check "minority: maj3_1's pins, another function: none" {[has kn_minority] == 0}
check "tie: conb_1's HI" {[has kn_tiehi] == 1}
check "nand2, or2: their kit cells" {[has kn_nand2] == 1 && [has kn_or2] == 1}
declare_cell kn_gone X {$A} buf_1
fails "a kit cell not in the Liberty: error naming it" {has kn_gone} "kn_gone: nearest kit cell sky130_fd_sc_hd__buf_1 is not in the kit Liberty"
dict unset ::declared kn_gone
lassign [kitnet_cells $lib $pinmap $::declared] cells all netof
check "cells needing a network: th2of4 and minority" {$cells eq {kn_th2of4 kn_minority}}
check "with the lp variant of th2of4 (not maj3lp's)" {$all eq {kn_th2of4 kn_minority kn_th2of4lp}}
check "the lp variant shares its base's network" {[dict get $netof kn_th2of4lp] eq "kn_th2of4" && [dict get $netof kn_th2of4] eq "kn_th2of4"}

# --- the Verilog of a function: its sum of products, every state right
proc verilog_ok {cell {order forward}} {
    set fn [cell_function $cell]
    set v [kitnet_function_verilog m $fn $order]
    set ins [dict get $fn inputs]
    if {![string match "module m(input *);\n*endmodule\n" $v]} { return 0 }
    foreach o [function_outputs $fn] {
        if {![regexp "\n  assign $o = (\[^;\]*);" $v -> rhs]} { return 0 }
        set e [string map {& && | || 1'b0 0 1'b1 1} $rhs]
        regsub -all {([A-Z][A-Z0-9]*)} $e {$\1} e
        foreach s [function_states $fn] {
            set got [expr {[apply [list s [list dict with s [list expr $e]]] $s] ? 1 : 0}]
            if {$got != [eval_function [kitnet_output_function $fn $o] $s]} { return 0 }
        }
    }
    return 1
}
check "th2of4: ports and sum of products right in all 16 states" {[verilog_ok kn_th2of4]}
check "minority: right in all 8 states" {[verilog_ok kn_minority]}
check "th2of4 and minority, terms reversed: right in every state" {[verilog_ok kn_th2of4 reverse] && [verilog_ok kn_minority reverse]}
proc terms {cell order} {
    regexp {assign X = ([^;]*);} [kitnet_function_verilog m [cell_function $cell] $order] -> rhs
    split [string map {" | " |} $rhs] |
}
check "reverse: the same terms, the other way round" {[terms kn_th2of4 reverse] eq [lreverse [terms kn_th2of4 forward]] &&
    [terms kn_th2of4 reverse] ne [terms kn_th2of4 forward]}
fails "an unknown term order: error" {kitnet_function_verilog m [cell_function kn_th2of4] sideways} "term order must be forward or reverse, not sideways"
check "th2of4: six terms of two" {[regexp {assign X = (\([A-D] & [A-D]\)( \| )?){6};} [kitnet_function_verilog m [cell_function kn_th2of4]]]}
check "a tie: a constant" {[string first "assign HI = 1'b1;" [kitnet_function_verilog m [cell_function kn_tiehi]]] >= 0}
check "module names without the library prefix" {[kitnet_modname ils_hd__maj5_1] eq "kitnet_maj5_1"}

# --- the flow's dont_use list
set du [kitnet_dont_use [readf [file join $case dont_use.mk]]]
check "dont_use: continuation lines, a second += with a comment" {$du eq {sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_bleeder_1 sky130_fd_sc_hd__lpflow_isobufsrc_1}}
check "dont_use: the fill cells are not in it" {[lsearch -glob $du *fill*] < 0}
fails "no DONT_USE_CELLS: error" {kitnet_dont_use "export FILL_CELLS = sky130_fd_sc_hd__fill_1\n"} "no DONT_USE_CELLS*"

unit_done "unit kitnet"
