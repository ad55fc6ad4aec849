# Declared functions of the generated scaling series (scripts/gen_scaling.tcl).
declare_cell inv_chain_1 Y {!$A} inv_1
declare_cell inv_chain_2 X {$A} inv_1
declare_cell inv_chain_3 Y {!$A} inv_1
declare_cell inv_chain_4 X {$A} inv_1
declare_cell inv_chain_5 Y {!$A} inv_1
declare_cell inv_chain_6 X {$A} inv_1
declare_cell inv_chain_7 Y {!$A} inv_1
declare_cell inv_chain_8 X {$A} inv_1
declare_cell inv_chain_9 Y {!$A} inv_1
declare_cell inv_chain_10 X {$A} inv_1
declare_cell inv_chain_11 Y {!$A} inv_1
declare_cell inv_chain_12 X {$A} inv_1
declare_cell inv_chain_13 Y {!$A} inv_1
declare_cell inv_chain_14 X {$A} inv_1
declare_cell inv_chain_15 Y {!$A} inv_1
declare_cell inv_chain_16 X {$A} inv_1
declare_cell inv_chain_17 Y {!$A} inv_1
declare_cell inv_chain_18 X {$A} inv_1
declare_cell inv_chain_19 Y {!$A} inv_1
declare_cell inv_chain_20 X {$A} inv_1
declare_cell inv_chain_21 Y {!$A} inv_1
declare_cell inv_chain_22 X {$A} inv_1
declare_cell inv_chain_23 Y {!$A} inv_1
declare_cell inv_chain_24 X {$A} inv_1
declare_cell inv_chain_25 Y {!$A} inv_1
declare_cell inv_chain_26 X {$A} inv_1
declare_cell inv_chain_27 Y {!$A} inv_1
declare_cell inv_chain_28 X {$A} inv_1
declare_cell inv_chain_29 Y {!$A} inv_1
declare_cell inv_chain_30 X {$A} inv_1
declare_cell nand_2 Y {!($A&&$B)} nand2_1
declare_cell nor_2 Y {!($A||$B)} nor2_1
declare_cell nand_3 Y {!($A&&$B&&$C)} nand3_1
declare_cell nor_3 Y {!($A||$B||$C)} nor3_1
declare_cell nand_4 Y {!($A&&$B&&$C&&$D)} nand4_1
declare_cell nor_4 Y {!($A||$B||$C||$D)} nor4_1
declare_cell nand_5 Y {!($A&&$B&&$C&&$D&&$E)} nand4_1
declare_cell nor_5 Y {!($A||$B||$C||$D||$E)} nor4_1
declare_cell nand_6 Y {!($A&&$B&&$C&&$D&&$E&&$F)} nand4_1
declare_cell nor_6 Y {!($A||$B||$C||$D||$E||$F)} nor4_1
declare_cell nand_7 Y {!($A&&$B&&$C&&$D&&$E&&$F&&$G)} nand4_1
declare_cell nor_7 Y {!($A||$B||$C||$D||$E||$F||$G)} nor4_1
declare_cell nand_8 Y {!($A&&$B&&$C&&$D&&$E&&$F&&$G&&$H)} nand4_1
declare_cell nor_8 Y {!($A||$B||$C||$D||$E||$F||$G||$H)} nor4_1
declare_cell atleast_2of3 X {$A+$B+$C >= 2} maj3_1
declare_cell atleast_2of4 X {$A+$B+$C+$D >= 2} maj3_1
declare_cell atleast_3of4 X {$A+$B+$C+$D >= 3} maj3_1
declare_cell atleast_2of5 X {$A+$B+$C+$D+$E >= 2} maj3_1
declare_cell atleast_3of5 X {$A+$B+$C+$D+$E >= 3} maj3_1
declare_cell fa_maj {COUT SUM} {{$A + $B + $CIN >= 2} {($A + $B + $CIN) % 2 == 1}} fa_1
