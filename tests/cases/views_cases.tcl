# Declared functions of the malformed-input cases of the Liberty
# characteriser (tests/checks/40_views.sh).  views_nofunc is deliberately
# not declared.
declare_cell views_stuck  Y {!$A} inv_1
declare_cell views_ngfail Y {!$A} inv_1
declare_cell views_good   Y {$A ^ $B} inv_1
