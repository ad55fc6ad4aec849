# Case: the adders targets of cells/targets.tcl (specification S13) on hand-written
# bench results (measured/adders, measured/adders_sweep.tsv):
# rca and cla pass at their stated lowest supply 175 mV (tt_175.result);
# leakage 0.4x and 0.3x the kit RCA's at tt, 0.45x and 0.5x at ss; the
# lookahead's S7 delay 0.5x the ripple-carry's at every supply.
target adders_vmin_tt {
    figure  "lowest supply at tt"
    measure {kind adders stat vmin corner tt adders {rca cla}}
    cmp le bound 175 unit " mV"
    source  "case: specification S13.2"
    report  reports/adders.md
}
target adders_leak_tt {
    figure  "leakage at tt / kit RCA"
    measure {kind adders stat leak corner tt mv 1800 adders {rca cla} reference kit}
    cmp le bound 0.5 unit x
    source  "case: specification S13.3"
    report  reports/adders.md
}
target adders_leak_ss {
    figure  "leakage at ss / kit RCA"
    measure {kind adders stat leak corner ss mv 1600 adders {rca cla} reference kit}
    cmp le bound 0.5 unit x
    source  "case: specification S13.3"
    report  reports/adders.md
}
target adders_cla_faster {
    figure  "S7 delay cla / rca"
    measure {kind adders stat faster adder cla than rca}
    cmp le bound 1.0 unit x
    source  "case: specification S13.5"
    report  reports/adders.md
}
