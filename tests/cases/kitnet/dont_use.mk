# A platform config.mk in ORFS's style for tests/unit/test_kitnet.tcl
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 \
    sky130_fd_sc_hd__lpflow_bleeder_1
#
export FILL_CELLS ?= sky130_fd_sc_hd__fill_1 sky130_fd_sc_hd__fill_2
DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_isobufsrc_1 # a comment
