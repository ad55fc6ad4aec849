# The 8-bit adders at transistor level (issue 19), sourced by tests/run.sh
# (run/ok/bad, $BUILD $OUT) after the blocks (50_block.sh routes
# flow/ils_adders).  The routed block's merged GDS extracted with Magic
# (devices and C), split into its two adders, each on its own supply, with
# the kit's RCA beside them (scripts/adders/*, reports/adders.md):
#   - tt 25 C 1.8 V and ss 100 C 1.6 V: every adder correct on the issue's
#     vectors (11111111 + 00000001, the longest carry, and the others, each
#     from its own previous state), its delays, energy and leakage;
#   - tt at each adder's stated lowest supply (the committed sweep,
#     reports/adders_sweep.tsv, make adders-sweep): it passes there; where
#     a session is free, the step below too, which must fail.
# Each check prints its ngspice time; the total is printed last.
ADDERS_DESIGN=ils_adders
adders_t0=$(date +%s)
ADDERS_SIM=$BUILD/adders/sim
run unit_unmet_adders tclsh tests/unit/test_unmet_adders.tcl

adders_extract() {
  [ -f "flow/$ADDERS_DESIGN/config.mk" ] || { echo "FAIL: no flow/$ADDERS_DESIGN (the adders block of issue 19)"; return 1; }
  scripts/adders/extract.sh "$BUILD" "$ADDERS_DESIGN" &&
    tclsh scripts/adders/netlists.tcl "$BUILD" --block "$BUILD/adders/block"
}
run adders_extract adders_extract

# the stated lowest supplies (tt)
adders_low_rca=$(tclsh scripts/adders/report.tcl stated reports/adders_sweep.tsv tt rca)
adders_low_cla=$(tclsh scripts/adders/report.tcl stated reports/adders_sweep.tsv tt cla)
# sessions "CORNER MV... ADDERS", two at once; the step below an adder's
# lowest supply joins when the two lowest supplies are the same (one
# session less than the sessions' slots)
rm -f "$ADDERS_SIM"/*.result
adders_sessions=("tt 1800 rca,cla,kit" "ss 1600 rca,cla,kit")
if [ "$adders_low_rca" = "$adders_low_cla" ]; then
  adders_sessions+=("tt $adders_low_rca rca,cla" "tt $((adders_low_rca - 25)) rca,cla")
else
  adders_sessions+=("tt $adders_low_rca rca,cla" "tt $adders_low_cla rca,cla")
fi
adders_bench() {
  local corner=$1 mv=$2 list=$3
  tclsh scripts/adders/bench.tcl "$BUILD" "$corner" "$mv" --adders "$list" --vectors short >"$OUT/adders_${corner}_$mv.run" 2>&1
  echo $? >"$OUT/adders_${corner}_$mv.rc"
}
adders_sim_t0=$(date +%s)
for s in "${adders_sessions[@]}"; do
  if [ "$(jobs -rp | wc -l)" -ge 2 ]; then wait -n; fi
  adders_bench $s &
done
wait
echo "adders simulation, ${#adders_sessions[@]} sessions two at a time: $(( $(date +%s) - adders_sim_t0 )) s"
# adders_result CORNER MV pass|fail ADDER...: the session's own output,
# then the verdict
adders_result() {
  local corner=$1 mv=$2; shift 2
  cat "$OUT/adders_${corner}_$mv.run"
  [ "$(cat "$OUT/adders_${corner}_$mv.rc")" = 0 ] || { echo "FAIL: bench $corner $mv mV"; return 1; }
  tclsh scripts/adders/check.tcl "$ADDERS_SIM" "$corner" "$mv" "$@"
}
run adders_tt_1800 adders_result tt 1800 pass rca cla kit
run adders_ss_1600 adders_result ss 1600 pass rca cla kit
if [ "$adders_low_rca" = "$adders_low_cla" ]; then
  run "adders_tt_lowest_${adders_low_rca}" adders_result tt "$adders_low_rca" pass rca cla
  run "adders_tt_below_$((adders_low_rca - 25))" adders_result tt "$((adders_low_rca - 25))" fail rca cla
else
  run "adders_tt_lowest_rca_$adders_low_rca" adders_result tt "$adders_low_rca" pass rca
  run "adders_tt_lowest_cla_$adders_low_cla" adders_result tt "$adders_low_cla" pass cla
  # one adder's lowest supply 25 mV under the other's is the other's step below
  if [ "$adders_low_cla" = "$((adders_low_rca - 25))" ]; then
    run "adders_tt_below_rca_$adders_low_cla" tclsh scripts/adders/check.tcl "$ADDERS_SIM" tt "$adders_low_cla" fail rca
  elif [ "$adders_low_rca" = "$((adders_low_cla - 25))" ]; then
    run "adders_tt_below_cla_$adders_low_rca" tclsh scripts/adders/check.tcl "$ADDERS_SIM" tt "$adders_low_rca" fail cla
  fi
fi
echo "adders (issue 19): $(( $(date +%s) - adders_t0 )) s"
