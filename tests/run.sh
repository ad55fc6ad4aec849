#!/bin/bash
# Every check of `make test`.  Usage: tests/run.sh BUILD CELL...
# Prints one line per check and ends with "N passed, N failed".
set -u
BUILD=$1; shift
CELLS="$*"
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
# the cores (CORES: GNU nproc takes OMP_NUM_THREADS as a limit, so every
# script asks `env -u OMP_NUM_THREADS nproc`), then one OpenMP thread per
# process (the ngspice here is built with OpenMP; every deck also sets
# num_threads=1: scripts/ngspice.tcl): a stage's processes never ask for
# more threads than the cores run_bg deals them over
CORES=$(env -u OMP_NUM_THREADS nproc)
export OMP_NUM_THREADS=1
OUT=$BUILD/test; rm -rf "$OUT"; mkdir -p "$OUT"
RESULTS=$OUT/results.tsv; : > "$RESULTS"
pass=0; fail=0; n=0
start=$(date +%s)
ok()  { pass=$((pass+1)); echo "ok   $*"; }
bad() { fail=$((fail+1)); echo "FAIL $*"; }
# run NAME CMD...: passes when CMD exits 0; its output goes to OUT/NAME.log
run() { logged "$@"; report_run "$1"; }
# run_bg NAME CMD...: as run, started in the background once fewer than
# CORES jobs run (a job pool: a stage never runs more processes than
# cores); run_wait waits for every one started and reports them in the
# order they were started
# (the slots are tokens in a pipe: run_bg takes one, blocking while none is
# left, and the job gives it back when it ends)
BG_RUNS=()
BG_SLOTS=$CORES
mkfifo "$OUT/.slots" && exec 9<>"$OUT/.slots" && rm -f "$OUT/.slots" || { echo "FAIL: no job slots"; exit 1; }
for _ in $(seq "$BG_SLOTS"); do echo >&9; done
run_bg() {
  local name=$1; shift
  read -r -u 9
  { logged "$name" "$@"; echo >&9; } &
  BG_RUNS+=("$name")
}
run_wait() {
  wait
  local name
  for name in "${BG_RUNS[@]}"; do report_run "$name"; done
  BG_RUNS=()
}
# report_run NAME: a check run apart, from OUT/NAME.log and OUT/NAME.rc (its
# exit status), reported as run would
report_run() {
  local name=$1
  if [ "$(cat "$OUT/$name.rc" 2>/dev/null)" = 0 ]; then ok "$name: $(tail -1 "$OUT/$name.log")"
  else bad "$name: $(grep -m3 -E 'FAIL|error|[1-9][0-9]* (errors|items)' "$OUT/$name.log" | tr '\n' ' ')"; tail -20 "$OUT/$name.log"; fi
}
# logged NAME CMD...: CMD's output to OUT/NAME.log, its status to OUT/NAME.rc,
# its wall seconds to OUT/NAME.sec (a figure printed, never a verdict)
logged() {
  local name=$1 t0=$(date +%s); shift
  "$@" >"$OUT/$name.log" 2>&1; echo $? >"$OUT/$name.rc"
  echo $(( $(date +%s) - t0 )) >"$OUT/$name.sec"
}
# stage TITLE: prints "== TITLE" and starts timing the stage; the stage
# before it ends here.  OUT/stages.tsv: a row per stage (title, wall s),
# printed as a table at the end
STAGES=$OUT/stages.tsv; : > "$STAGES"
STAGE_NAME="" STAGE_T0=0
stage_end() {
  [ -n "$STAGE_NAME" ] && printf '%s\t%s\n' "$STAGE_NAME" $(( $(date +%s) - STAGE_T0 )) >>"$STAGES"
  STAGE_NAME=""
}
stage() {
  stage_end
  echo "== $*"
  STAGE_NAME=$1 STAGE_T0=$(date +%s)
}

stage "unit tests (no tools)"
run unit_order tclsh tests/unit/test_order.tcl
run unit_core  tclsh tests/unit/test_core.tcl
run unit_views tclsh tests/unit/test_views.tcl
run unit_liberty_figures tclsh tests/unit/test_liberty_figures.tcl
run unit_unmet tclsh tests/unit/test_unmet.tcl
run unit_kitnet tclsh tests/unit/test_kitnet.tcl
run unit_study_report tclsh tests/unit/test_study_report.tcl
run unit_stages tclsh tests/unit/test_stages.tcl
run unit_budget tclsh tests/unit/test_budget.tcl
run unit_met1 tclsh tests/unit/test_met1.tcl
run unit_widen tclsh tests/unit/test_widen.tcl
run unit_rails tclsh tests/unit/test_rails.tcl
run unit_block_instances tclsh tests/unit/test_block_instances.tcl
run unit_flow_spec tclsh tests/unit/test_flow_spec.tcl
run unit_tool_flags tclsh tests/unit/test_tool_flags.tcl
run unit_ci_tools bash tests/unit/test_ci_tools.sh
run unit_writes bash tests/unit/test_writes.sh
run unit_writes_paths tclsh tests/unit/test_writes.tcl
run unit_worst tclsh tests/unit/test_worst.tcl

stage "per cell: Magic drc(full) between taps, extraction, netgen LVS"
# every cell's three tool runs (checks/cell_drc_lvs.sh), cells dealt over
# the cores (each run has its own work folder and writes only its cell's
# files); reported in order after
printf '%s\n' $CELLS | xargs -P "$CORES" -I{} checks/cell_drc_lvs.sh "$BUILD" "$OUT" {}
total=$(echo $CELLS | wc -w); i=0
for c in $CELLS; do
  i=$((i+1))
  if [ "$(cat "$OUT/drc_$c.rc" 2>/dev/null)" = 0 ]; then
    ok "[$i/$total] $c drc $(grep -m1 '^DRC' "$OUT/drc_$c.log")"; printf '%s\tdrc\t0 errors\n' "$c" >>"$RESULTS"
  else
    bad "[$i/$total] $c drc $(grep -m1 '^DRC' "$OUT/drc_$c.log")"; cat "$OUT/drc_$c.log"
    printf '%s\tdrc\tFAIL\n' "$c" >>"$RESULTS"
  fi
  if [ "$(cat "$OUT/lvs_$c.rc" 2>/dev/null)" = 0 ]; then
    ok "[$i/$total] $c lvs $(grep -m1 '^LVS' "$OUT/lvs_$c.log")"; printf '%s\tlvs\tmatch uniquely\n' "$c" >>"$RESULTS"
  else
    bad "[$i/$total] $c lvs $(grep -m1 -E '^LVS|FAIL' "$OUT/lvs_$c.log")"; tail -20 "$OUT/lvs_$c.log"
    printf '%s\tlvs\tFAIL\n' "$c" >>"$RESULTS"
  fi
done

stage "abutment array (with kit neighbours): Magic drc(full) and the kit KLayout deck (feol beol offgrid)"
# two kit cells join the array, so our cells are also checked against kit
# neighbours (npc, implants and wells at a shared edge); o2bb2a_1 and conb_1
# run their npc to the edge in other y bands than inv_1
KIT_NEIGHBOURS="sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__o2bb2a_1 sky130_fd_sc_hd__conb_1"
# the ordered pairs dealt over two Magic runs at once, each part checked by
# the KLayout deck, the two at once sharing the cores
run array_magic_drc env ILS_ARRAY_PARTS=2 checks/array.sh "$BUILD" $CELLS $KIT_NEIGHBOURS
array_threads=$(( CORES / 2 )); [ "$array_threads" -ge 1 ] || array_threads=1
for part in 0 1; do
  run_bg "array_klayout_drc_p$part" env THREADS=$array_threads checks/klayout_drc.sh "$BUILD/gds/ils_hd_array_p$part.gds" ils_hd_array \
    "$BUILD/gds/ils_hd_array_p${part}_klayout.lyrdb"
done
run_wait
run library_gds test -s "$BUILD/gds/ils_hd.gds"

stage "diffusion breaks: ilsynth against the exhaustive minimum"
# every schematic in cells/, including those not yet routed
run euler tclsh scripts/euler_report.tcl reports/euler.csv cells/*.sch

stage "bad input: one-line error, non-zero exit, no partial cell"
CASES=$BUILD/cases
# expect_error NAME PATTERN SCH [ARGS...]
expect_error() {
  local name=$1 pattern=$2 sch=$3; shift 3
  local cell; cell=$(basename "$sch" .sch)
  bin/ilsynth build "$sch" --build "$CASES" --manifest tests/cases/cases.tcl "$@" >"$OUT/case_$name.out" 2>"$OUT/case_$name.err"
  local rc=$? lines; lines=$(wc -l <"$OUT/case_$name.err")
  if [ $rc -ne 0 ] && [ "$lines" -eq 1 ] && grep -q -- "$pattern" "$OUT/case_$name.err" &&
     [ ! -e "$CASES/mag/$cell.mag" ] && [ ! -e "$CASES/gds/$cell.gds" ]; then
    ok "case $name: $(cat "$OUT/case_$name.err")"
  else
    bad "case $name: rc=$rc, $lines stderr lines, want '$pattern': $(head -3 "$OUT/case_$name.err")"
  fi
}
expect_error missing_schematic "no such schematic" tests/cases/does_not_exist.sch
expect_error lvt_device  "outside the template" tests/cases/bad_lvt.sch
expect_error resistor    "res_generic_po" tests/cases/bad_res.sch
expect_error floating    "net nfloat is floating" tests/cases/bad_float.sch
expect_error port_not_in_function "port B is missing from the declared function" tests/cases/bad_port.sch
expect_error cannot_fit  "over the limit of 6" tests/cases/too_wide.sch --max-sites 6
# release 2: two declared outputs but one drawn; a multi-stage cell with an
# undriven internal node; a tie cell whose output is wired to its rail
expect_error one_of_two_outputs "declared function has 2 outputs {COUT SUM}, the schematic draws 1 (COUT)" tests/cases/bad_one_output.sch
expect_error undriven_internal "net Cb drives only gates (undriven)" tests/cases/bad_undriven.sch
expect_error tie_wired_to_rail "tie output HI is wired to the rail VPWR" tests/cases/bad_tie_rail.sch
# issue 18: a pin layer for a port the schematic lacks, and a pin layer the
# generator does not draw (its own manifest: the error is the manifest's)
expect_error pin_layer_port "pin_layer names VGG, not a signal port of the schematic" tests/cases/bad_pin_port.sch
expect_error pin_layer_met3 "pin layer of A is met3 (li1 or met2)" tests/cases/bad_pin_layer.sch --manifest tests/cases/bad_pin_layer.tcl
# the budget, a count of tries (placements laid out, routing passes), the
# same on every machine: a 62-device cell cannot be placed and routed in
# 50 tries (its placements alone are more), nor nand2 in the placements it
# lays out (36) and one routing pass; the error names the stage and the
# narrowest width laid out
expect_error over_budget "^ilsynth: error: atleast_3of5: place: over the budget of 50 tries, 50 placements laid out.*narrowest [0-9][0-9]* sites" tests/cases/scaling/atleast_3of5.sch --budget 50
expect_error over_budget_route "^ilsynth: error: nand2: route: over the budget of 37 tries, no placement routed.*narrowest [0-9][0-9]* sites" tests/cases/nand2.sch --budget 37
expect_error bad_budget "budget must be a positive whole number of tries, not \"soon\"" tests/cases/too_wide.sch --budget soon
expect_error bad_budget_seconds "budget must be a positive whole number of tries, not \"2.5\"" tests/cases/too_wide.sch --budget 2.5
expect_error bad_budget_zero "budget must be a positive whole number of tries, not \"0\"" tests/cases/too_wide.sch --budget 0
# the same harness accepts a good cell (so the cases above fail for their reason)
if bin/ilsynth build tests/cases/nand2.sch --build "$CASES" --manifest tests/cases/cases.tcl >"$OUT/case_nand2.log" 2>&1 &&
   [ -s "$CASES/gds/nand2.gds" ]; then ok "case good nand2: builds"; else bad "case good nand2"; cat "$OUT/case_nand2.log"; fi

stage "reports"
run cells_report tclsh scripts/cells_report.tcl "$BUILD" reports/cells.md $CELLS

# further checks, one file per area (views, simulation, ...), sourced in
# name order; each uses run/ok/bad and the variables above
for part in tests/checks/*.sh; do
  [ -e "$part" ] || continue
  stage "$(basename "$part" .sh)"
  source "$part"
done

stage_end
# where the time went: each stage's wall seconds (its first 60 characters)
echo "stage wall times:"
awk -F'\t' '{ printf "  %6d s  %s\n", $2, substr($1, 1, 60) }' "$STAGES"
echo "test time: $(( $(date +%s) - start )) s"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
