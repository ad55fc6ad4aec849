/* Case for tests/unit/test_unmet.tcl (drive_vs_kit): our tt Liberty with
   one cell, on the kit cell's indices (kit_tt.lib beside it); written for
   this test, not characterised. */
library ("unm_tt") {
    cell ("unm_inv") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("t") { index_1 ("0.01, 0.1, 1.0"); index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.05, 0.40", "0.03, 0.105, 0.45", "0.10, 0.20, 0.60"); }
                cell_fall ("t") { index_1 ("0.01, 0.1, 1.0"); index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.04, 0.30", "0.03, 0.080, 0.35", "0.10, 0.15, 0.50"); }
                rise_transition ("t") { index_1 ("0.01, 0.1, 1.0"); index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.06, 0.50", "0.03, 0.126, 0.55", "0.10, 0.25, 0.70"); }
                fall_transition ("t") { index_1 ("0.01, 0.1, 1.0"); index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.05, 0.40", "0.03, 0.095, 0.45", "0.10, 0.20, 0.60"); }
            }
        }
    }
}
