# Pin map from our cells to the nearest kit cell (declare_cell's 4th
# argument), for the kit benches in scripts/sim.  Pins not listed map to the
# pin of the same name.  "inverted 1": the kit cell computes the complement
# of our function (same input state, opposite output level).  "unused":
# kit output pins with no pin of ours (conb_1 has HI and LO; a tie cell of
# ours has one of them), left unconnected.
# Each map is checked by simulation: the kit cell's DC output level for the
# mapped state must equal our declared function (complemented if inverted).
set ::kit_pinmap {
    ils_hd__tw211_1 {pins {A B1 B A1 C A2 X X}}
    ils_hd__maji3_1 {pins {Y X} inverted 1}
    ils_hd__tw211_2 {pins {A B1 B A1 C A2 X X}}
    ils_hd__maji3_2 {pins {Y X} inverted 1}
    ils_hd__tiehi_1 {pins {HI HI} unused LO}
    ils_hd__tielo_1 {pins {LO LO} unused HI}
}
