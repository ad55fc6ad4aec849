#!/bin/bash
# make bench (specification S14): synthesis time, measured, never a timed test.
#   1. every library cell on one core: the seconds of each stage (netlist,
#      order, place, route, layout) and the search's tries from the cell's
#      build record; first, on each core, inv_1 three times: the reference
#      the cells' times are divided by (a ratio the same on a faster or
#      slower machine, which the targets judge)
#   2. the scaling series (tests/cases/scaling, scripts/gen_scaling.tcl),
#      with --budget SCALING_BUDGET (tries, as ilsynth's --budget), one
#      build per core
#   3. the whole library `make` on 2 cores, wall time
# then reports/bench.md and reports/bench.tsv (scripts/bench_report.tcl).
# BENCH_CPUS (default "0 1", the cores CI measures on): the cores to use.
# Each build is one single-threaded Tcl process pinned to one of them
# (taskset), one build per core at a time: the cells are dealt over the
# cores in turn, each core building its share one after another; the
# library make runs on the first two.
# BENCH_PARTS (default "lib scaling make"): the parts to measure; a part
# left out keeps its results of an earlier run in BUILD/bench (to measure
# the library again when the machine is quieter, say).
# Usage: scripts/bench.sh BUILD [SCALING_BUDGET]
set -u
cd "$(dirname "$0")/.." || exit 1
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
BUILD=$1; BUDGET=${2:-20000}
[[ $BUDGET =~ ^[1-9][0-9]*$ ]] || { echo "bench: the scaling budget must be a positive whole number of tries, not \"$BUDGET\"" >&2; exit 2; }
CPUS=(${BENCH_CPUS:-0 1})
[ ${#CPUS[@]} -ge 2 ] || { echo "bench: BENCH_CPUS needs two cores at least" >&2; exit 2; }
OUT=$BUILD/bench
PARTS=${BENCH_PARTS:-lib scaling make}
part() { case " $PARTS " in *" $1 "*) return 0 ;; esac; return 1; }
part lib && rm -rf "$OUT/lib"
part scaling && rm -rf "$OUT/scaling"
part make && rm -rf "$OUT/make2" "$OUT/make2.time" "$OUT/make2.cpu" "$OUT/make2.log"
mkdir -p "$OUT/lib/log" "$OUT/lib/core" "$OUT/scaling/log" "$OUT/scaling/core" "$OUT/make2"
echo "${CPUS[*]}" >"$OUT/cpus"
CELLS=$(tclsh scripts/cells_list.tcl) || exit 1
# deal WORDS over the cores: core i builds words i, i+N, ... in turn
# (run_share CORE KIND WORD...)
run_share() {
  local core=$1 kind=$2 k; shift 2
  if [ "$kind" = lib ]; then
    # the reference: inv_1 three times on this core (bench_report.tcl
    # takes the median)
    for k in 1 2 3; do
      taskset -c "$core" bin/ilsynth build ils_hd__inv_1 --build "$OUT/lib/ref/$core/$k" >"$OUT/lib/log/ref_${core}_$k.log" 2>&1 ||
        echo "bench: reference inv_1 $k (core $core): FAIL $(tail -1 "$OUT/lib/log/ref_${core}_$k.log")"
    done
  fi
  for c in "$@"; do
    case $kind in
      lib) echo "$core" >"$OUT/lib/core/$c"
           if taskset -c "$core" bin/ilsynth build "$c" --build "$OUT/lib" >"$OUT/lib/log/$c.log" 2>&1; then
             echo "bench $c (core $core): $(grep -m1 -o 'place ok [0-9]* sites' "$OUT/lib/log/$c.log")"
           else echo "bench $c (core $core): FAIL $(tail -1 "$OUT/lib/log/$c.log")"; fi ;;
      scaling) n=$(basename "$c" .sch)
           echo "$core" >"$OUT/scaling/core/$n"
           taskset -c "$core" bin/ilsynth build "$c" --build "$OUT/scaling" --manifest tests/cases/scaling/scaling.tcl \
             --budget "$BUDGET" >"$OUT/scaling/log/$n.log" 2>&1
           echo "rc $?" >>"$OUT/scaling/log/$n.log"
           echo "bench $n (core $core): $(grep -m1 -o 'place ok [0-9]* sites' "$OUT/scaling/log/$n.log" || echo not routed)" ;;
    esac
  done
}
deal() {
  local kind=$1; shift
  local words=("$@") i j share
  for ((i = 0; i < ${#CPUS[@]}; i++)); do
    share=()
    for ((j = i; j < ${#words[@]}; j += ${#CPUS[@]})); do share+=("${words[j]}"); done
    run_share "${CPUS[i]}" "$kind" "${share[@]}" &
  done
  wait
}
if part lib; then
  echo "bench: $(echo $CELLS | wc -w) library cells, one build per core on cores ${CPUS[*]}"
  deal lib $CELLS
fi
if part scaling; then
  SCALING=$(ls tests/cases/scaling/*.sch)
  echo "bench: scaling series, $(echo $SCALING | wc -w) cells, one build per core on cores ${CPUS[*]}, budget $BUDGET tries"
  deal scaling $SCALING
fi
if part make; then
echo "bench: the library make on 2 cores (${CPUS[0]},${CPUS[1]})"
# wall seconds, and the CPU seconds of make and everything it ran
/usr/bin/time -f "%e %U %S" -o "$OUT/make2.cpu" taskset -c "${CPUS[0]},${CPUS[1]}" \
  make --no-print-directory all BUILD="$OUT/make2" >"$OUT/make2.log" 2>&1
rc=$?
read -r wall usr sys <"$OUT/make2.cpu"
echo "$rc $wall $(echo "$usr + $sys" | bc)" >"$OUT/make2.time"
echo "bench: make on 2 cores: rc $rc, $wall s ($(echo "$usr + $sys" | bc) CPU s)"
fi
tclsh scripts/bench_report.tcl "$OUT" reports/bench.md reports/bench.tsv "$BUDGET" $CELLS || exit 1
scripts/report_stamp.sh "make bench" reports/bench.md reports/bench.tsv reports/bench_scaling.tsv || exit 1
