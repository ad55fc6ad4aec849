# Kit cells characterised by scripts/liberty/validate.tcl with our own
# characteriser, to measure it against the kit's Liberty.
declare_cell sky130_fd_sc_hd__inv_1  Y {!$A}                          inv_1
declare_cell sky130_fd_sc_hd__maj3_1 X {($A&&$B)||($A&&$C)||($B&&$C)} maj3_1
