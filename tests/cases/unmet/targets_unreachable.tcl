# The two-cell case (tests/unit/test_unmet.tcl) with one target made
# unreachable: leak_tt_standard at most 0.1x (targets_met.tcl: 0.5x),
# against a measured 0.375x; every other line as in targets_met.tcl.
target leak_tt_standard {
    figure  "leakage at tt, ours / kit netlist"
    measure {kind leakage corner tt cells standard reference kit_leakage_A}
    cmp le bound 0.1 unit x
    source  "case: specification S4.1"
    report  reports/sim.md
}
target leak_ss_lp {
    figure  "leakage at ss, ours / kit netlist"
    measure {kind leakage corner ss cells lp reference kit_leakage_A}
    cmp le bound 0.25 unit x
    source  "case: specification S4.3"
    report  reports/longl.md
}
target leakx_ss_standard {
    figure  "leakage at ss, ours / kit extracted"
    measure {kind leakage corner ss cells standard reference kit_extracted_leakage_A}
    cmp le bound 1.0 unit x
    source  "case: specification S4.2"
    report  reports/sim.md
}
target vmin_lp {
    figure  "DC lowest supply, lp variant minus its kit cell"
    measure {kind vmin cells lp}
    cmp le bound 25 unit " mV"
    source  "case: specification S4.7"
    report  reports/sim.md
}
target width_standard {
    figure  "width / kit width"
    measure {kind width_vs_kit cells standard}
    cmp le bound 1.0 unit x
    source  "case: specification S5.1"
    report  reports/cells.md
}
target area_lp {
    figure  "area / kit area"
    measure {kind area_vs_kit cells lp}
    cmp le bound 2.0 unit x
    source  "case: specification S5.2"
    report  reports/cells.md
}
target sites_kept {
    figure  "sites"
    measure {kind sites}
    cmp le bounds {unm_inv 3 unm_invlp 5} unit " sites"
    source  "case: specification S5.4"
    report  reports/cells.md
}
target char_mean {
    figure  "characterisation delay mean |error|"
    measure {kind char_error netlist ext stat mean}
    cmp le bound 5 unit " %"
    source  "case: specification S9.1"
    report  reports/characterisation.md
}
target char_worst {
    figure  "characterisation delay worst |error|"
    measure {kind char_error netlist ext stat max}
    cmp le bound 20 unit " %"
    source  "case: specification S9.1"
    report  reports/characterisation.md
}
target synth_inv {
    figure  "synthesis time of unm_inv over inv_1's"
    measure {kind bench cell unm_inv column ratio_inv1 seconds total_s}
    cmp le bound 42 unit "x inv_1"
    source  "case: specification S14.1"
    report  reports/bench.md
}
target synth_cell {
    figure  "synthesis time of each cell over inv_1's"
    measure {kind bench cell every column ratio_inv1 seconds total_s}
    cmp le bound 171 unit "x inv_1"
    source  "case: specification S14.2"
    report  reports/bench.md
}
target synth_library {
    figure  "library make on 2 cores over inv_1's one-core time"
    measure {kind bench cell make_library_2cores column ratio_inv1 seconds total_s}
    cmp le bound 857 unit "x inv_1"
    source  "case: specification S14.3"
    report  reports/bench.md
}
target ci_time {
    figure  "CI time on 2 cores"
    measure {kind ci_time cores 2}
    cmp le bound 3600 unit " s"
    source  "case: specification S14.5"
    report  "the CI log"
}
