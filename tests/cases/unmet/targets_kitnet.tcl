# Targets against the kit network (tests/unit/test_unmet.tcl): the two-cell
# case taken as cells with no kit counterpart, whose kit network
# (measured/kitnet.tsv) is 5 sites and leaks 4 pA at tt and 10 pA at ss
# (means over the two states).  All met: unm_inv 3 sites (0.6x), 1.5 pA
# (0.375x) and 3 pA (0.3x); unm_invlp 5 sites (1.0x), 0.5 pA (0.125x) and
# 1 pA (0.1x).  The test makes one bound unreachable from this file.
target kitnet_area_standard {
    figure  "area / kit network"
    measure {kind area_vs_kitnet cells standard}
    cmp le bound 0.7 unit x
    source  "case: specification S5.3"
    report  reports/kitnet.md
}
target kitnet_area_lp {
    figure  "lp area / kit network"
    measure {kind area_vs_kitnet cells lp}
    cmp le bound 1.5 unit x
    source  "case: specification S5.3"
    report  reports/kitnet.md
}
target kitnet_leak_tt_standard {
    figure  "leakage at tt, ours / kit network"
    measure {kind leakage_vs_kitnet corner tt cells standard}
    cmp le bound 0.5 unit x
    source  "case: specification S4.5"
    report  reports/kitnet.md
}
target kitnet_leak_ss_standard {
    figure  "leakage at ss, ours / kit network"
    measure {kind leakage_vs_kitnet corner ss cells standard}
    cmp le bound 0.5 unit x
    source  "case: specification S4.5"
    report  reports/kitnet.md
}
target kitnet_leak_tt_lp {
    figure  "lp leakage at tt, ours / kit network"
    measure {kind leakage_vs_kitnet corner tt cells lp}
    cmp le bound 0.25 unit x
    source  "case: specification S4.5"
    report  reports/kitnet.md
}
target kitnet_leak_ss_lp {
    figure  "lp leakage at ss, ours / kit network"
    measure {kind leakage_vs_kitnet corner ss cells lp}
    cmp le bound 0.25 unit x
    source  "case: specification S4.5"
    report  reports/kitnet.md
}
