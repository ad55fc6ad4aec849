# The 8-bit adders at transistor level (specification S13), sourced by tests/run.sh
# (run/ok/bad, $BUILD $OUT) after the blocks (50_block.sh routes
# flow/ils_adders).  The routed block's merged GDS extracted with Magic
# (devices and C), split into its four adders (rca, cla and their lp twins
# rcalp, clalp), each on its own supply, with the kit's RCA beside them
# (scripts/adders/*, reports/adders.md):
#   - tt 25 C 1.8 V: the standard adders and the kit RCA correct on the
#     named vectors (11111111 + 00000001, the longest carry, and the
#     others, each from its own previous state), their delays, energy and
#     leakage; the lp adders the longest carry (their own session: the
#     sequence differs); ss 100 C 1.6 V: the standard adders' longest carry
#     and leakage (the sweep runs every vector there); the lp adders and
#     the kit RCA extracted like ours (kitx, the reference of the lp
#     adders' leakage goals, cells/targets.tcl adders_lp_*) by their
#     leakage ops alone (bench.tcl --op-only) at both, over the same states
#     as the others of the session;
#   - tt at each adder's stated lowest supply (the committed sweep,
#     reports/adders_sweep.tsv, make adders-sweep): the transient passes
#     there and the static levels are right at every 25 mV step above it
#     (one DC sweep a state); the step below must fail: by its static
#     levels when they are wrong there, else by a transient run there;
#     the lp adders' longest carry there; adders whose stated lowest
#     supply is the same share one bench run (one ngspice session a
#     window: each adder's own, scripts/adders/lib.tcl);
#   - with R: the block extracted again, flat, with its wiring R
#     (scripts/adders/extract.sh ... wire), split the same way; the longest
#     carry at tt 1.8 V must pass; at each adder's stated lowest supply it
#     is recorded (BUILD/adders/sim/rc_lowest.tsv, check.tcl --record): a
#     failing one is a row of reports/unmet.md (adders_rc_lowest), the
#     check fails only when the session or its record fails.
# Each check prints its ngspice time; the total is printed last.
ADDERS_DESIGN=ils_adders
adders_t0=$(date +%s)
ADDERS_SIM=$BUILD/adders/sim
# the step cap at 0.4 % of the window, half the sweep's points (CI time):
# pass/fail, leakage (.op) and the lookahead/ripple ratio do not depend on
# it; the report's delays and energies come from the sweep (0.2 %)
ADDERS_STEP=0.004
run unit_unmet_adders tclsh tests/unit/test_unmet_adders.tcl
run unit_split_rc tclsh tests/unit/test_split_rc.tcl
run unit_adders_missing tclsh tests/unit/test_adders_missing.tcl

# every adder of the block (scripts/adders/lib.tcl adders::block), in order
ADDERS_OURS="rca cla rcalp clalp"
# the lp adders: the longest carry alone where a transient is needed
ADDERS_LP="rcalp clalp"
# --vectors-of for the lp adders of a comma list (none: nothing)
adders_lp_of() {
  local l=() a
  for a in ${1//,/ }; do [[ " $ADDERS_LP " == *" $a "* ]] && l+=("$a"); done
  [ ${#l[@]} -gt 0 ] && echo "--vectors-of $(IFS=,; echo "${l[*]}")=longest"
}
adders_extract() {
  [ -f "flow/$ADDERS_DESIGN/config.mk" ] || { echo "FAIL: no flow/$ADDERS_DESIGN (the adders block of specification S13.1)"; return 1; }
  scripts/adders/extract.sh "$BUILD" "$ADDERS_DESIGN" &&
    tclsh scripts/adders/netlists.tcl "$BUILD" --block "$BUILD/adders/block"
}
run adders_extract adders_extract

# the stated lowest supplies (tt), and the adders stated at each (one
# session a supply); one that cannot be read fails its checks below
declare -A adders_at=()
for a in $ADDERS_OURS; do
  low=$(tclsh scripts/adders/report.tcl stated reports/adders_sweep.tsv tt $a 2>&1)
  [[ $low =~ ^[0-9]+$ ]] || { echo "FAIL: no stated lowest supply of $a at tt: $low"; low=none; }
  eval "adders_low_$a=$low"
  [ "$low" = none ] || adders_at[$low]="${adders_at[$low]:+${adders_at[$low]},}$a"
done
rm -f "$ADDERS_SIM"/*.result
# tt's stack-current table (the windows) once, before the sessions that
# share ADDERS_SIM start: none of them writes it while another reads it
run adders_stack_tt tclsh scripts/adders/bench.tcl "$BUILD" tt stack
# sessions: "tclsh SCRIPT ARGS" with a name each (its output in
# OUT/adders_NAME.run, its status in .run.rc, its wall seconds in .run.sec),
# each holding a job slot; adders_bg starts one in the background once its
# slot is free
adders_job() {
  local name=$1 t0=$(date +%s); shift
  slot_run tclsh "$@" >"$OUT/adders_$name.run" 2>&1; echo $? >"$OUT/adders_$name.run.rc"
  echo $(( $(date +%s) - t0 )) >"$OUT/adders_$name.run.sec"
}
adders_bg() {
  local name=$1; shift
  slot_take 1 || { echo "FAIL: no job slot" >"$OUT/adders_$name.run"; echo 1 >"$OUT/adders_$name.run.rc"; return; }
  { ( unset ILS_SLOTS ILS_SLOT_PRIO; adders_job "$name" "$@" ); slot_give 1; } &
}
adders_sim_t0=$(date +%s)
# the two longest sessions first, then the others as slots free
adders_bg tt_1800 scripts/adders/bench.tcl "$BUILD" tt 1800 --adders rca,cla,rcalp,clalp,kit,kitx --vectors short \
  --vectors-of rcalp,clalp=longest --op-only kitx --step-frac "$ADDERS_STEP"
for low in $(printf '%s\n' "${!adders_at[@]}" | sort -n); do
  adders_bg "tt_$low" scripts/adders/bench.tcl "$BUILD" tt "$low" --adders "${adders_at[$low]}" --vectors short \
    $(adders_lp_of "${adders_at[$low]}") --step-frac "$ADDERS_STEP"
done
adders_bg dc_tt scripts/adders/dcsweep.tcl "$BUILD" tt --adders rca,cla,rcalp,clalp --vectors short
# ss 100 C 1.6 V: the longest carry and the leakage (the sweep runs every vector there)
adders_bg ss_1600 scripts/adders/bench.tcl "$BUILD" ss 1600 --adders rca,cla,rcalp,clalp,kit,kitx --vectors longest \
  --op-only rcalp,clalp,kitx --step-frac "$ADDERS_STEP"
# tt 0.6 V, the longest carry: the transistor-level delay OpenSTA's
# tt_025C_0v60 timing is held against (specification S13.7)
adders_bg tt_600 scripts/adders/bench.tcl "$BUILD" tt 600 --adders rca,cla --vectors longest --step-frac "$ADDERS_STEP"
wait
echo "adders simulation, as many sessions at a time as slots are free: $(( $(date +%s) - adders_sim_t0 )) s"
# adders_result NAME CHECK-ARGS...: the session's own output, then the verdict
adders_result() {
  local name=$1; shift
  cat "$OUT/adders_$name.run"
  [ "$(cat "$OUT/adders_$name.run.rc")" = 0 ] || { echo "FAIL: session $name"; return 1; }
  tclsh scripts/adders/check.tcl "$@"
}
run adders_tt_1800 adders_result tt_1800 "$ADDERS_SIM" tt 1800 pass rca cla rcalp clalp kit
run adders_tt_1800_leak tclsh scripts/adders/check.tcl --leak "$ADDERS_SIM" tt 1800 rca cla rcalp clalp kit kitx
run adders_ss_1600 adders_result ss_1600 "$ADDERS_SIM" ss 1600 pass rca cla kit
run adders_ss_1600_leak tclsh scripts/adders/check.tcl --leak "$ADDERS_SIM" ss 1600 rca cla rcalp clalp kit kitx
run adders_tt_600 adders_result tt_600 "$ADDERS_SIM" tt 600 pass rca cla
rm -f "$ADDERS_SIM/sta_lv.tsv"
run adders_sta_lv tclsh scripts/adders/sta_lv.tcl "$BUILD" "$ADDERS_DESIGN" "$ADDERS_SIM/tt_600.result"
declare -A adders_below=()
for a in $ADDERS_OURS; do
  low=$(eval echo "\$adders_low_$a")
  if [ "$low" = none ]; then bad "adders_tt_lowest_$a: no stated lowest supply of $a at tt in reports/adders_sweep.tsv"; continue; fi
  run "adders_tt_lowest_${a}_$low" adders_result "tt_$low" "$ADDERS_SIM" tt "$low" pass $a
  run "adders_tt_dc_${a}_$low" adders_result dc_tt --dc "$ADDERS_SIM" tt "$low" $a
  # the step below: wrong static levels there, or a transient run there
  if ! grep -q "^$a tt: .* at $((low - 25)) mV wrong" "$OUT/adders_tt_dc_${a}_$low.log"; then
    b=$((low - 25)); adders_below[$b]="${adders_below[$b]:+${adders_below[$b]},}$a"
  fi
done
# the transients the step below needs: one session a supply, every adder
# whose static levels are right there in it, in a folder of its own (the
# step below one adder can be another's stated lowest supply, whose
# result the list of figures reads) with the windows of the folder above
for b in "${!adders_below[@]}"; do
  mkdir -p "$ADDERS_SIM/below_$b"; rm -f "$ADDERS_SIM/below_$b"/*.result
  cp "$ADDERS_SIM/stack_tt.tsv" "$ADDERS_SIM/below_$b/"
  adders_bg "tt_${b}_below" scripts/adders/bench.tcl "$BUILD" tt "$b" --adders "${adders_below[$b]}" --vectors short --step-frac "$ADDERS_STEP" --out "$ADDERS_SIM/below_$b"
done
wait
for b in $(printf '%s\n' "${!adders_below[@]}" | sort -n); do
  list=${adders_below[$b]}
  run "adders_tt_below_${list//,/_}_$b" adders_result "tt_${b}_below" "$ADDERS_SIM/below_$b" tt "$b" fail ${list//,/ }
done

# With R (specification S13.6): the block extracted
# flat with its wiring R (scripts/adders/extract.sh ... wire: the diffusion
# and licon R left to the kit's FET models, which carry it), split the same
# way (the extraction fails without R, the split when an adder has none);
# the longest carry at tt 1.8 V and at each adder's stated lowest supply
# must pass (every output within 10 % of its rail).  ss 1.6 V with R and
# the C-only figures beside are make adders-sweep's (reports/adders.md).
adders_rc_t0=$(date +%s)
ADDERS_SIM_RC=$BUILD/adders/sim_wire
adders_extract_rc() {
  scripts/adders/extract.sh "$BUILD" "$ADDERS_DESIGN" wire &&
    tclsh scripts/adders/netlists.tcl "$BUILD" --out "$BUILD/adders/net_wire" --block "$BUILD/adders/block_wire"
}
run adders_extract_rc adders_extract_rc
mkdir -p "$ADDERS_SIM_RC"; rm -f "$ADDERS_SIM_RC"/*.result "$ADDERS_SIM/rc_lowest.tsv"
# the windows come from tt's stack currents, as the C-only sessions' (made
# above, before the sessions that share the folder start)
adders_stack_rc() {
  cp "$ADDERS_SIM/stack_tt.tsv" "$ADDERS_SIM_RC/" || return 1
  echo "stack_tt.tsv: $(($(wc -l <"$ADDERS_SIM_RC/stack_tt.tsv") - 1)) supplies, from $ADDERS_SIM"
}
run adders_stack_tt_rc adders_stack_rc
adders_rc_job() {
  local mv=$1 list=$2
  adders_job "rc_tt_${mv}_${list//,/_}" scripts/adders/bench.tcl "$BUILD" tt "$mv" --net "$BUILD/adders/net_wire" --out "$ADDERS_SIM_RC" \
    --adders "$list" --vectors longest --step-frac "$ADDERS_STEP"
}
# the record of the with-R longest carry at a stated lowest supply: the
# session must have run; pass or fail is the list's (adders_rc_lowest)
adders_rc_record() {
  local name=$1 mv=$2; shift 2
  cat "$OUT/adders_$name.run"
  [ "$(cat "$OUT/adders_$name.run.rc")" = 0 ] || { echo "FAIL: session $name"; return 1; }
  tclsh scripts/adders/check.tcl --record "$ADDERS_SIM/rc_lowest.tsv" "$ADDERS_SIM_RC" tt "$mv" "$@"
}
adders_rc_bg() { slot_take 1 || return; { ( unset ILS_SLOTS ILS_SLOT_PRIO; adders_rc_job "$@" ); slot_give 1; } & }
adders_rc_bg 1800 rca,cla,rcalp,clalp
for low in "${!adders_at[@]}"; do adders_rc_bg "$low" "${adders_at[$low]}"; done
wait
for low in $(printf '%s\n' "${!adders_at[@]}" | sort -n); do
  list=${adders_at[$low]}
  run "adders_rc_tt_lowest_${list//,/_}_$low" adders_rc_record "rc_tt_${low}_${list//,/_}" "$low" ${list//,/ }
done
run adders_rc_tt_1800 adders_result rc_tt_1800_rca_cla_rcalp_clalp "$ADDERS_SIM_RC" tt 1800 pass rca cla rcalp clalp
echo "adders with R: $(( $(date +%s) - adders_rc_t0 )) s"
echo "adders (specification S13): $(( $(date +%s) - adders_t0 )) s"
