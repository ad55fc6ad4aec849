#!/bin/bash
# make bench (issue 12): synthesis time, measured, never a timed test.
#   1. every library cell, one at a time on one core (taskset -c 0): the
#      seconds of each stage (netlist, order, place, route, layout) from
#      the cell's build record
#   2. the scaling series (tests/cases/scaling, scripts/gen_scaling.tcl):
#      one build per core, as many at once as there are cores (each build
#      is one single-threaded Tcl process), with --budget SCALING_BUDGET
#   3. the whole library `make` on 2 cores (taskset -c 0,1), wall time
# then reports/bench.md and reports/bench.tsv (scripts/bench_report.tcl).
# Usage: scripts/bench.sh BUILD [SCALING_BUDGET]
set -u
cd "$(dirname "$0")/.." || exit 1
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
BUILD=$1; BUDGET=${2:-120}
OUT=$BUILD/bench
rm -rf "$OUT"; mkdir -p "$OUT/lib/log" "$OUT/scaling/log" "$OUT/make2"
CELLS=$(tclsh scripts/cells_list.tcl) || exit 1
n=$(echo $CELLS | wc -w); i=0
for c in $CELLS; do
  i=$((i+1))
  if taskset -c 0 bin/ilsynth build "$c" --build "$OUT/lib" >"$OUT/lib/log/$c.log" 2>&1; then
    echo "[$i/$n] bench $c: $(grep -m1 -o 'place ok [0-9]* sites' "$OUT/lib/log/$c.log")"
  else
    echo "[$i/$n] bench $c: FAIL $(tail -1 "$OUT/lib/log/$c.log")"
  fi
done
cores=$(nproc)
echo "bench: scaling series, $(ls tests/cases/scaling/*.sch | wc -l) cells, $cores at once, budget $BUDGET s"
ls tests/cases/scaling/*.sch | xargs -P "$cores" -I{} sh -c \
  'n=$(basename {} .sch); bin/ilsynth build {} --build "$1" --manifest tests/cases/scaling/scaling.tcl --budget "$2" >"$1/log/$n.log" 2>&1; echo "rc $?" >>"$1/log/$n.log"' \
  - "$OUT/scaling" "$BUDGET"
echo "bench: the library make on 2 cores"
start=$(date +%s.%N)
taskset -c 0,1 make --no-print-directory all BUILD="$OUT/make2" >"$OUT/make2.log" 2>&1
rc=$?
end=$(date +%s.%N)
echo "$rc $(echo "$end - $start" | bc)" >"$OUT/make2.time"
echo "bench: make on 2 cores: rc $rc, $(cut -d' ' -f2 "$OUT/make2.time") s"
tclsh scripts/bench_report.tcl "$OUT" reports/bench.md reports/bench.tsv "$BUDGET" $CELLS
