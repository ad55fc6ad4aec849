# ilsynth release-1 library: each cell's function, declared once.
# declare_cell NAME OUTPUT FUNCTION NEAREST_KIT_CELL
declare_cell ils_hd__inv_1   Y {!$A}                          inv_1
declare_cell ils_hd__inv_2   Y {!$A}                          inv_2
declare_cell ils_hd__buf_1   X {$A}                           buf_1
declare_cell ils_hd__maj3_1  X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1
declare_cell ils_hd__maji3_1 Y {!(($A&&$B)||($A&&$C)||($B&&$C))} maj3_1
# threshold gate: weights A=2, B=1, C=1, threshold 1.5
declare_cell ils_hd__tw211_1 X {2*$A + $B + $C >= 1.5}        a21o_1
# long-L variants (kit style: the "lp" suffix, as in clkinvlp): the same
# schematic built with the long-L option, every device at L = 0.35 um (0.4 at
# W = 0.42 gives an ss pfet_01v8_hvt off current of 8 uA, a broken model
# bin; 0.45 to 0.6 fail the ss model check in ngspice)
declare_cell ils_hd__maj3lp_1  X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1 base ils_hd__maj3_1  long_l 0.35
declare_cell ils_hd__maji3lp_1 Y {!(($A&&$B)||($A&&$C)||($B&&$C))} maj3_1 base ils_hd__maji3_1 long_l 0.35
declare_cell ils_hd__tw211lp_1 X {2*$A + $B + $C >= 1.5}        a21o_1 base ils_hd__tw211_1 long_l 0.35
