# Cells for tests/unit/test_kitnet.tcl: which have a kit counterpart in
# kit.lib (with the pin maps the test gives) and which need a kit network.
declare_cell kn_maj3     X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1
declare_cell kn_th2of4   X {$A + $B + $C + $D >= 2} maj3_1
declare_cell kn_maji3    Y {!(($A&&$B)||($A&&$C)||($B&&$C))} maj3_1
declare_cell kn_tw211    X {2*$A + $B + $C >= 1.5} a21o_1
declare_cell kn_minority X {$A + $B + $C <= 1} maj3_1
declare_cell kn_tiehi    HI 1 conb_1
declare_cell kn_nand2    Y {!($A&&$B)} nand2_1
declare_cell kn_or2      X {$A||$B} or2_1
declare_cell kn_th2of4lp X {$A + $B + $C + $D >= 2} maj3_1 base kn_th2of4 long_l 0.35
declare_cell kn_maj3lp   X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1 base kn_maj3 long_l 0.35
