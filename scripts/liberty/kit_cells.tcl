# Kit cells characterised by scripts/liberty/validate.tcl with our own
# characteriser, to measure it against the kit's Liberty (fa_1: a
# multi-output cell).
declare_cell sky130_fd_sc_hd__inv_1  Y {!$A}                          inv_1
declare_cell sky130_fd_sc_hd__maj3_1 X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1
# two outputs, SUM non-unate in every input (the kit gives it as a
# positive_unate and a negative_unate timing group each)
declare_cell sky130_fd_sc_hd__fa_1 {COUT SUM} {{($A&&$B)||($A&&$CIN)||($B&&$CIN)} {($A + $B + $CIN) % 2 == 1}} fa_1
