# Blocks, sourced by tests/run.sh: for every ORFS design under flow/
# (sky130hd with ils_hd cells written by hand, or, for a design on the
# user's path such as flow/ils_tally, picked by synthesis through the
# README's lines), the flow to 6_final.gds and the sign-off of its merged
# GDS.
# Each check's last line is its result (a count or a time).
# The designs run at once, each its flow then its checks in order (ORFS's
# steps are mostly single-threaded on blocks this small), at most nproc of
# them, each given nproc over that many cores (ORFS's NUM_CORES, KLayout's
# THREADS) and holding as many job slots; every design writes under its
# own BUILD/block/DESIGN (and its reports/block_DESIGN.md); reported in
# order.
BLOCK_CHECKS="netlist drc klayout lvs lvs_cdl sta sim instances report"
# a design with a bias net (ILS_BIAS_NET) also checks that net (specification S10.3)
block_checks() {
  local c
  for c in $BLOCK_CHECKS; do
    [ "$c" = report ] && grep -q '^export ILS_BIAS_NET' "flow/$1/config.mk" && echo bias
    echo "$c"
  done
}
block_chain() {
  local design=$1 chk
  NUM_CORES=$block_cores logged "block_flow_$design" checks/block_flow.sh "$BUILD" "$design"
  for chk in $(block_checks "$design"); do
    THREADS=$block_cores logged "block_${chk}_$design" checks/block_check.sh "$BUILD" "$chk" "$design"
  done
}
block_t0=$(date +%s)
designs=$(ls flow/*/config.mk | sed 's|flow/\(.*\)/config.mk|\1|')
block_n=$(echo $designs | wc -w); block_jobs=$CORES
[ "$block_jobs" -gt "$block_n" ] && block_jobs=$block_n
block_cores=$(( CORES / block_jobs ))
for design in $designs; do
  slot_take "$block_cores" || { echo "FAIL: no job slot" >"$OUT/block_flow_$design.log"; echo 1 >"$OUT/block_flow_$design.rc"; continue; }
  { ( unset ILS_SLOTS ILS_SLOT_PRIO; block_chain "$design" ); slot_give "$block_cores"; } &
done
wait
for design in $designs; do
  report_run "block_flow_$design"
  for chk in $(block_checks "$design"); do report_run "block_${chk}_$design"; done
done
# the sign-off STA of a block timed without a kit Liberty (ILS_KIT_CORNER
# none: the kit ships none at its corner, flow/spec.tcl) must refuse a kit
# cell with timing arcs: a copy of its routed netlist with one kit buffer
# added (planted on a copy; the design is not touched)
block_sta_planted() {
  local design=$1 res=$BUILD/block/$1/orfs/results/sky130hd/$1/base dir=$OUT/planted_$1 corner f
  corner=$(sed -n 's/^ILS_CORNER *[:?]*= *\([A-Za-z0-9_]*\).*/\1/p' "flow/$design/config.mk" | head -1)
  for f in 6_final.v 6_final.sdc 6_final.spef; do [ -s "$res/$f" ] || { echo "FAIL (no $res/$f)"; return 1; }; done
  mkdir -p "$dir"
  sed 's/^endmodule/ sky130_fd_sc_hd__buf_1 u_planted (.A(), .X());\nendmodule/' "$res/6_final.v" >"$dir/planted.v"
  if ILS_LIB=lib/ils_hd__$corner.lib ILS_KIT_LIB= ILS_VLOG=$dir/planted.v ILS_SDC=$res/6_final.sdc \
     ILS_SPEF=$res/6_final.spef ILS_TOP=$design sta -no_init -no_splash -exit checks/block_sta.tcl >"$dir/sta.log" 2>&1; then
    echo "FAIL: $design's sign-off STA passed a kit buffer with no Liberty at $corner"; return 1
  fi
  grep -q "^STA $design: FAIL: 1 instances with no Liberty cell at this corner: u_planted (sky130_fd_sc_hd__buf_1)" "$dir/sta.log" ||
    { echo "FAIL: $design's sign-off STA did not name the planted kit buffer"; tail -3 "$dir/sta.log"; return 1; }
  echo "planted: $design's sign-off STA refuses a kit buffer (no kit Liberty at $corner)"
}
for design in $designs; do
  grep -q '^ILS_KIT_CORNER *= *none' "flow/$design/config.mk" && run "block_sta_planted_$design" block_sta_planted "$design"
done
# the sign-off STA counts a driver whose net has loads but no parasitics
# (an output that drives no load has no wire and is named apart): a copy of
# ils_tally's routed SPEF with its first net's parasitics taken out must
# fail (planted on a copy; the design is not touched)
block_sta_unannotated() {
  local design=ils_tally res=$BUILD/block/ils_tally/orfs/results/sky130hd/ils_tally/base dir=$OUT/planted_spef f
  for f in 6_final.v 6_final.sdc 6_final.spef; do [ -s "$res/$f" ] || { echo "FAIL (no $res/$f)"; return 1; }; done
  mkdir -p "$dir"
  { echo "// DELIBERATE TEST BUG: the first *D_NET section of ils_tally's SPEF taken out"
    awk '/^\*D_NET/ && !done { skip = 1 } skip && /^\*END/ { skip = 0; done = 1; next } !skip' "$res/6_final.spef"; } >"$dir/planted.spef"
  cmp -s <(tail -n +2 "$dir/planted.spef") "$res/6_final.spef" && { echo "FAIL: the SPEF copy is not damaged"; return 1; }
  if ILS_LIB=lib/ils_hd__tt_025C_1v80.lib ILS_KIT_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
     ILS_VLOG=$res/6_final.v ILS_SDC=$res/6_final.sdc ILS_SPEF=$dir/planted.spef ILS_TOP=$design \
     sta -no_init -no_splash -exit checks/block_sta.tcl >"$dir/sta.log" 2>&1; then
    echo "FAIL: the sign-off STA passed a SPEF without a net's parasitics"; tail -3 "$dir/sta.log"; return 1
  fi
  grep -q '^SPEF: [1-9][0-9]* unannotated drivers' "$dir/sta.log" || { echo "FAIL: the sign-off STA failed for another reason"; tail -3 "$dir/sta.log"; return 1; }
  echo "planted: $design's sign-off STA refuses a SPEF without a net's parasitics ($(grep '^SPEF:' "$dir/sta.log"))"
}
run block_sta_unannotated block_sta_unannotated
echo "blocks, $block_n designs, $block_jobs at once on $block_cores cores each: $(( $(date +%s) - block_t0 )) s"
