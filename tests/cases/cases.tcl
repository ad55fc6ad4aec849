# Declared functions of the project's own test cases (tests/cases/*.sch).
declare_cell bad_lvt   Y {!$A}                inv_1
declare_cell bad_res   Y {!$A}                inv_1
declare_cell bad_float Y {!$A}                inv_1
# bad_port's schematic is a NAND2: its port B is missing from this function
declare_cell bad_port  Y {!$A}                inv_1
declare_cell too_wide  Y {!($A&&$B&&$C&&$D&&$E&&$F&&$G&&$H)} nand4_1
declare_cell nand2     Y {!($A&&$B)}          nand2_1
# the generated scaling series (the budget case builds one of them)
source [file join [file dirname [info script]] scaling scaling.tcl]
# release-2 bad input: a half adder declared with two outputs but drawn with
# COUT only; a half adder whose NAND2 output is drawn as Cbx, so the later
# stages' gates on Cb are driven by nothing; a tiehi whose output is wired
# to VPWR (a second HI label on the pfet's VPWR terminal)
declare_cell bad_one_output {COUT SUM} {{$A && $B} {($A + $B) % 2 == 1}} ha_1
declare_cell bad_undriven   {COUT SUM} {{$A && $B} {($A + $B) % 2 == 1}} ha_1
declare_cell bad_tie_rail   HI 1 conb_1
# bad input: a pin layer for a port the schematic does not have
# (bad_pin_port is a NAND2)
declare_cell bad_pin_port Y {!($A&&$B)} nand2_1 pin_layer {VGG met2}
