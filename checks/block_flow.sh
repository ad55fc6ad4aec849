#!/bin/bash
# Usage: checks/block_flow.sh BUILD [DESIGN]
# Runs the ORFS design flow/DESIGN (default ils_adder8; sky130hd + ils_hd)
# from a clean WORK_HOME=BUILD/block/DESIGN/orfs to 6_final.gds (make
# finish) and prints the
# wall time of each stage (sum of its steps' "Elapsed time") and in all.  Nothing is written in the repository.
# Env: ILS_LEF, ILS_LIB (library views; default lib/ils_hd.lef and
#      lib/ils_hd__tt_025C_1v80.lib), NUM_CORES (default nproc: flows run at
#      once must share nproc between them), FLOW_HOME, ILS_FLOW_TARGET (the
#      ORFS target to stop at, default finish; another one, e.g. synth,
#      stops there and checks nothing of 6_final).
# Everything it writes is under BUILD/block/DESIGN (two designs at once
# write no common file: tests/checks/65_writes.sh).
set -u
[ $# -ge 1 ] || { echo "usage: $0 BUILD [DESIGN]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=$(mkdir -p "$1" && cd "$1" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
: "${NUM_CORES:=$(env -u OMP_NUM_THREADS nproc)}"  # (nproc reads OMP_NUM_THREADS as a limit)
DESIGN=${2:-ils_adder8}
TARGET=${ILS_FLOW_TARGET:-finish}
[ -s "$ROOT/flow/$DESIGN/config.mk" ] || { echo "block flow: FAIL (no flow/$DESIGN/config.mk)"; exit 1; }
# the Liberty corner a design is built with (ILS_CORNER in its config.mk;
# tt_025C_1v80 unless it says otherwise)
CORNER=$(sed -n 's/^ILS_CORNER *[:?]*= *\([A-Za-z0-9_]*\).*/\1/p' "$ROOT/flow/$DESIGN/config.mk" | head -1)
: "${ILS_LEF:=$ROOT/lib/ils_hd.lef}" "${ILS_LIB:=$ROOT/lib/ils_hd__${CORNER:-tt_025C_1v80}.lib}"
BLK=$BUILD/block/$DESIGN
WORK=$BLK/orfs
for f in "$ILS_LEF" "$ILS_LIB" "$BUILD/gds/ils_hd.gds"; do
  [ -s "$f" ] || { echo "block flow: FAIL (no $f)"; exit 1; }
done
rm -rf "$WORK"; mkdir -p "$WORK"
# a design on the user's path (its config.mk includes $(ILS_README_MK))
# takes its ils_hd settings from the README's lines as they stand
# (scripts/readme_lines.tcl), with ILS_HD this repository: every file they
# name must exist (make writes them), or the README is wrong
README_MK= README_NOTE=
if grep -q '^include \$(ILS_README_MK)' "$ROOT/flow/$DESIGN/config.mk"; then
  README_MK=$BLK/readme.mk
  tclsh "$ROOT/scripts/readme_lines.tcl" "$ROOT/README.md" "$README_MK" || { echo "block flow: FAIL (the README's ORFS lines)"; exit 1; }
  for f in $(grep -o '\$(ILS_HD)/[^ ]*' "$README_MK" | sed "s|\$(ILS_HD)|$ROOT|" | sort -u); do
    [ -s "$f" ] || { echo "block flow: FAIL (the README's lines name $f, which does not exist: run make)"; exit 1; }
  done
  README_NOTE="README lines: $(grep -c '^ *[^# ]' "$README_MK") settings (BUILD/block/$DESIGN/readme.mk), every file they name present"
fi
# the CDL the design's config.mk gives ORFS (CDL_FILE): the kit's with ours
# appended, the design's own copy (designs run at once)
ILS_CDL=$BLK/sky130hd_ils_hd.cdl
cat "$FLOW_HOME/platforms/sky130hd/cdl/sky130hd.cdl" "$ROOT/lib/ils_hd.cdl" >"$ILS_CDL" ||
  { echo "block flow: FAIL (CDL)"; exit 1; }
# this script's output is also kept for reports/block_DESIGN.md
exec > >(tee "$BLK/flow.txt") 2>&1
LOG=$WORK/flow.log; : >"$LOG"
echo "[block] ORFS sky130hd $DESIGN, WORK_HOME=$WORK, NUM_CORES=$NUM_CORES"
echo "        LEF $ILS_LEF"; echo "        LIB $ILS_LIB"
[ -z "$README_NOTE" ] || echo "        $README_NOTE"
# one make run (each make start re-reads ORFS's variables: ~4 s), then the
# wall time of every step from its log, summed per stage
t0=$(date +%s.%N)
# ORFS runs as its own make, not as a sub-make of ours: the parent's
# MAKEFLAGS (-j, jobserver, --no-print-directory) break its generated rules
# ("No rule to make target 2_1_floorplan.sdc")
# (yosys keeps its command history in XDG_STATE_HOME/yosys/history: the
# design's own, as two flows at once would both rewrite ~/.local/state's)
mkdir -p "$BLK/state"
TMPDIR=/tmp XDG_STATE_HOME="$BLK/state" env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/$DESIGN/config.mk" \
  WORK_HOME="$WORK" ILS_ROOT="$ROOT" ILS_LEF="$ILS_LEF" ILS_LIB="$ILS_LIB" \
  ILS_GDS="$BUILD/gds/ils_hd.gds" ILS_CDL="$ILS_CDL" ILS_README_MK="$README_MK" NUM_CORES="$NUM_CORES" "$TARGET" >>"$LOG" 2>&1
rc=$?
wall=$(awk "BEGIN{print $(date +%s.%N) - $t0}")
LOGS=$WORK/logs/sky130hd/$DESIGN/base
i=0
for stage in synth floorplan place cts route finish; do
  i=$((i+1))
  # "Elapsed time: [H:]M:SS.ss" in each step log of the stage (i_*.log)
  t=$(cat "$LOGS/${i}"_*.log 2>/dev/null | awk '/^Elapsed time:/ {
        v=$3; sub(/\[.*/, "", v); n=split(v, p, ":"); s=0; for (k=1; k<=n; k++) s = s*60 + p[k]; sum += s }
      END { printf "%.1f", sum }')
  steps=$(cd "$LOGS" 2>/dev/null && ls ${i}_*.log 2>/dev/null | sed 's/\.log$//' | tr '\n' ' ')
  printf '  %-9s %6.1f s   %s\n' "$stage" "$t" "$steps"
done
if [ $rc -ne 0 ]; then
  echo "block flow: FAIL (make rc=$rc, log $LOG)"; grep -E 'ERROR|Error' "$LOG" | tail -5; exit 1
fi
[ "$TARGET" = finish ] || { printf 'block flow: %.0f s wall to ORFS %s (NUM_CORES=%s)\n' "$wall" "$TARGET" "$NUM_CORES"; exit 0; }
RES=$WORK/results/sky130hd/$DESIGN/base
[ -s "$RES/6_final.gds" ] || { echo "block flow: FAIL (no 6_final.gds)"; exit 1; }
grep -h 'ils: dont_touch' "$LOG" | sort -u | sed 's/^/  /'
if grep -q 'ODB-0383' "$LOG"; then echo "block flow: FAIL (global_connect skipped dont_touch cells: ODB-0383)"; exit 1; fi
printf 'block flow: %.0f s wall to 6_final.gds (NUM_CORES=%s)\n' "$wall" "$NUM_CORES"
