# Views (specification S8): LEF and Liberty.  Sourced by tests/run.sh (run/ok/bad,
# $BUILD $CELLS $OUT).  Regenerates every view into $BUILD/views (make
# views-build: the LEF, the CDL and the five corners, one ngspice session
# each, every one holding a job slot: mk/views.mk), then checks them and
# that the committed lib/ files equal them.
VIEWS=$BUILD/views
VIEWS_CORNERS="tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 tt_025C_0v60 ss_n40C_0v60"

views_build() {
  local t0; t0=$(date +%s)
  # (make starts every view at once; each waits for its slot)
  make --no-print-directory -j BUILD="$BUILD" CELLS="$CELLS" views-build || return 1
  grep -h '^TIME' "$VIEWS"/*_*C_*.log | sort -k3,3 -k2,2
  echo "views built in $(( $(date +%s) - t0 )) s"
}
run_pool views_build views_build

# LEF: against Magic's own `lef write -toplayer`, and read by OpenROAD
run views_lef_magic checks/views_lef.sh "$BUILD" "$VIEWS/ils_hd.lef" $CELLS
run views_lef_openroad checks/views_openroad.sh "$VIEWS/ils_hd.lef" $CELLS
# the block router's pin access on each cell alone (a cell without it is a
# row of reports/unmet.md, target pin_access; the kit controls must pass)
run_pool views_pin_access checks/views_pin_access.sh "$VIEWS/ils_hd.lef" "$VIEWS/pin_access.tsv" $CELLS

# committed views equal the regenerated ones (a date line may differ)
run views_same_lef checks/views_same.sh lib/ils_hd.lef "$VIEWS/ils_hd.lef"
run views_same_cdl checks/views_same.sh lib/ils_hd.cdl "$VIEWS/ils_hd.cdl"
for c in $VIEWS_CORNERS; do
  run "views_same_$c" checks/views_same.sh "lib/ils_hd__$c.lib" "$VIEWS/ils_hd__$c.lib"
done

# every corner: Yosys reads it; OpenSTA (and OpenROAD with the LEF) time a
# path through every cell
views_yosys() {
  yosys -p "read_liberty -lib $1" > "$OUT/views_yosys.tmp" 2>&1; local rc=$?
  cat "$OUT/views_yosys.tmp"
  if [ $rc -ne 0 ] || grep -qiE '^(ERROR|Warning)' "$OUT/views_yosys.tmp"; then echo "FAIL: yosys read_liberty -lib $1"; return 1; fi
  echo "yosys read_liberty -lib $(basename "$1"): $(grep -c '^\s*cell (' "$1") cells, no error"
}
for c in $VIEWS_CORNERS; do
  run "views_yosys_$c" views_yosys "$VIEWS/ils_hd__$c.lib"
  run "views_sta_$c" checks/views_sta.sh "$VIEWS/ils_hd__$c.lib" "$VIEWS/ils_hd.lef"
done

# the resizer's swap classes (specification S3.10): an lp cell swaps only among its own
# family's drives, never for its standard twin (user_function_class)
run views_equiv checks/views_equiv.sh "$VIEWS/ils_hd.lef" "$VIEWS/ils_hd__tt_025C_1v80.lib" $CELLS

# the Liberty function strings and the Verilog models agree with the
# declared functions on every input state
run views_functions tclsh checks/views_functions.tcl lib/ils_hd.v $(for c in $VIEWS_CORNERS; do echo "$VIEWS/ils_hd__$c.lib"; done)

# cells dealt over two ngspice sessions at once (a slot each) give the same
# tables as the committed single-session Liberty
views_sessions() {
  local cells="ils_hd__inv_1 ils_hd__inv_2 ils_hd__tw211_1" d=$VIEWS/sessions c
  rm -rf "$d"
  tclsh scripts/liberty/characterise.tcl --corner tt_025C_1v80 --netdir "$BUILD/rc" --magdir "$BUILD/mag" \
    --work "$d/work" --out "$d/tt.lib" --sessions 2 $cells || return 1
  for c in $cells; do
    slot_run tclsh faults/lib_check.tcl regen lib/ils_hd__tt_025C_1v80.lib "$d/tt.lib" $c || return 1
  done
  echo "SESSIONS: 3 cells over 2 ngspice sessions equal lib/ils_hd__tt_025C_1v80.lib"
}
run_pool views_sessions views_sessions

# one arc per cell re-simulated between grid points vs the tt tables
run views_interp tclsh checks/views_interp.tcl "$VIEWS/ils_hd__tt_025C_1v80.lib" "$BUILD/rc" "$BUILD/mag" "$VIEWS/work" $CELLS

# the groups without `when` against every side state run in full: four
# cells at tt characterised with --states full (the reference), entry by
# entry; the largest shortfall per cell and entry type is judged by the list
# of figures not yet met (liberty_states); a reference that cannot be made
# or compared fails
STATE_CELLS="ils_hd__maj3_1 ils_hd__tw211_1 ils_hd__th2of4_1 ils_hd__maj5_1"
views_states() {
  local d=$VIEWS/states
  rm -rf "$d"; mkdir -p "$d"
  tclsh scripts/liberty/characterise.tcl --corner tt_025C_1v80 --netdir "$BUILD/rc" --magdir "$BUILD/mag" \
    --work "$d/work" --out "$d/ref.lib" --states full $STATE_CELLS || return 1
  tclsh checks/views_states.tcl "$VIEWS/ils_hd__tt_025C_1v80.lib" "$d/ref.lib" "$d/states.tsv" $STATE_CELLS
}
run views_states views_states
# its inputs removed or garbled: each must fail with one line naming why
views_states_bad() {
  local d=$VIEWS/states_bad n=0 out
  rm -rf "$d"; mkdir -p "$d"
  vs_fail() {  # NAME PATTERN LIB REF CELL...
    local name=$1 pattern=$2; shift 2
    out=$(tclsh checks/views_states.tcl "$1" "$2" "$d/x.tsv" "${@:3}" 2>&1)
    if [ $? -ne 0 ] && [ "$(printf '%s\n' "$out" | grep -c .)" -eq 1 ] && printf '%s' "$out" | grep -q "^FAIL views_states: .*$pattern"; then
      n=$((n+1)); echo "fails as it must ($name): $out"
    else echo "FAIL: $name passed or failed otherwise: $(printf '%s' "$out" | head -2)"; return 1; fi
  }
  local lib=$VIEWS/ils_hd__tt_025C_1v80.lib ref=$VIEWS/states/ref.lib
  vs_fail "reference removed" "no Liberty" "$lib" "$d/absent.lib" ils_hd__maj3_1 || return 1
  head -c 30000 "$ref" > "$d/cut.lib"
  vs_fail "reference cut short" "unreadable Liberty" "$lib" "$d/cut.lib" ils_hd__maj3_1 || return 1
  vs_fail "a cell absent from the reference" "ils_hd__inv_1: not in" "$lib" "$ref" ils_hd__inv_1 || return 1
  # one delay of the reference garbled: maj3_1's first cell_rise value
  awk '/cell \("ils_hd__maj3_1"\)/ { c=1 } c && /cell_rise \(/ { t=1 } c && t && !done && /values\("/ { sub(/values\("[-0-9.e]+/, "values(\"x1"); done=1 } { print }' "$ref" > "$d/garbled.lib"
  grep -q 'values("x1' "$d/garbled.lib" || { echo "FAIL: no value to garble in $ref"; return 1; }
  vs_fail "one value garbled" "not a number" "$lib" "$d/garbled.lib" ils_hd__maj3_1 || return 1
  echo "views_states: $n damaged inputs fail"
}
run views_states_bad views_states_bad

# the characteriser on the kit's own inv_1 and maj3_1 vs the kit's Liberty
run views_validation tclsh scripts/liberty/validate.tcl "$VIEWS/kit" reports/characterisation.md \
  $(for c in $VIEWS_CORNERS; do echo "$VIEWS/$c.log"; done)

# malformed input: a one-line error naming the cell (and arc), exit 1, no Liberty
views_case() {  # NAME PATTERN CELL [CORNER]
  local name=$1 pattern=$2 cell=$3 corner=${4:-tt_025C_1v80} lib=$VIEWS/cases/$1.lib
  rm -f "$lib"; mkdir -p "$VIEWS/cases"
  slot_run tclsh scripts/liberty/characterise.tcl --corner "$corner" --netdir tests/cases \
    --manifest tests/cases/views_cases.tcl --area "$cell=1.8768" --work "$VIEWS/cases/work" \
    --out "$lib" "$cell" >"$OUT/views_case_$name.out" 2>"$OUT/views_case_$name.err"
  local rc=$? lines; lines=$(wc -l <"$OUT/views_case_$name.err")
  if [ $rc -ne 0 ] && [ "$lines" -eq 1 ] && grep -q -- "$pattern" "$OUT/views_case_$name.err" && [ ! -e "$lib" ]; then
    ok "views case $name: $(cat "$OUT/views_case_$name.err")"
  else
    bad "views case $name: rc=$rc, $lines stderr lines, want '$pattern', lib $( [ -e "$lib" ] && echo written || echo absent): $(head -3 "$OUT/views_case_$name.err")"
  fi
}
views_case no_function   "views_nofunc: no declared function" views_nofunc
views_case never_switches "cell views_stuck arc A->Y: output never switches" views_stuck
views_case ngspice_fails "cell views_ngfail arc A->Y.*ngspice failed" views_ngfail
# point by point at 0.6 V: an output that never reaches its rail in the
# first estimate names the cell, arc and point
views_case lv_never_settles "cell views_stuck: output does not settle to its rail (first estimate): arc A->Y (slew 6.4 ns, load" views_stuck tt_025C_0v60
# the same harness accepts a good cell (so the cases above fail for their reason)
if slot_run tclsh scripts/liberty/characterise.tcl --corner tt_025C_1v80 --netdir tests/cases \
     --manifest tests/cases/views_cases.tcl --area views_good=1.8768 --work "$VIEWS/cases/work" \
     --out "$VIEWS/cases/good.lib" views_good >"$OUT/views_case_good.log" 2>&1 && [ -s "$VIEWS/cases/good.lib" ]; then
  ok "views case good XOR2 (non-unate arcs): $(tail -1 "$OUT/views_case_good.log")"
else
  bad "views case good XOR2"; tail -5 "$OUT/views_case_good.log"
fi
