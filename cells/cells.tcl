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
# release 2 (issue 14): a half adder (NAND2 -> Cb, inverter -> COUT; OAI21
# (A+B)·Cb -> Sb, inverter -> SUM: SUM = [A + B - 2·COUT >= 1], a threshold
# gate of weights 1, 1, -2) and the tie cells (the output driven through a
# pfet or nfet whose gate a diode-connected device holds off its rail)
declare_cell ils_hd__ha_1 {COUT SUM} {{$A && $B} {($A + $B) % 2 == 1}} ha_1
declare_cell ils_hd__tiehi_1 HI 1 conb_1
declare_cell ils_hd__tielo_1 LO 0 conb_1
