# Block (issue 5), sourced by tests/run.sh: the ORFS flow of flow/ils_adder8
# (sky130hd + ils_hd cells in the carry chain) and the sign-off of its merged
# 6_final.gds.
# Each check's last line is its result (a count or a time).
run block_flow        checks/block_flow.sh "$BUILD"
run block_netlist     checks/block_check.sh "$BUILD" netlist
run block_magic_drc   checks/block_check.sh "$BUILD" drc
run block_klayout_drc checks/block_check.sh "$BUILD" klayout
run block_lvs         checks/block_check.sh "$BUILD" lvs
run block_lvs_cdl     checks/block_check.sh "$BUILD" lvs_cdl
run block_sta         checks/block_check.sh "$BUILD" sta
run block_sim         checks/block_check.sh "$BUILD" sim
run block_instances   checks/block_check.sh "$BUILD" instances
run block_report      checks/block_check.sh "$BUILD" report
