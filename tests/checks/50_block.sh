# Blocks (issues 5, 14, 15), sourced by tests/run.sh: for every ORFS design
# under flow/ (sky130hd + hand-instantiated ils_hd cells), the flow to
# 6_final.gds and the sign-off of its merged GDS.
# Each check's last line is its result (a count or a time).
for design in $(ls flow/*/config.mk | sed 's|flow/\(.*\)/config.mk|\1|'); do
  run "block_flow_$design"        checks/block_flow.sh "$BUILD" "$design"
  for chk in netlist drc klayout lvs lvs_cdl sta sim instances report; do
    run "block_${chk}_$design" checks/block_check.sh "$BUILD" "$chk" "$design"
  done
done
