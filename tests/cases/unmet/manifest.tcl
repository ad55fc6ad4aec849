# A two-cell library for the list of figures not yet met
# (tests/unit/test_unmet.tcl): one standard cell and its long-L variant.
declare_cell unm_inv   Y {!$A} inv_1
declare_cell unm_invlp Y {!$A} inv_1 base unm_inv long_l 0.35
