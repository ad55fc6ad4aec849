#!/bin/bash
# The leakage study, `make study`: not part of make test
# (2.5 to 3 hours on 2 cores, estimated from its parts; docs/guide.md).  Usage:
# scripts/study/run.sh BUILD [JOBS]
#   1. device level: scripts/study/device_leak.tcl -> BUILD/study/device
#      (kept if newer than the script)
#   2. cell level: the variants of scripts/study/variants.tcl, each built by
#      ilsynth (BUILD/study/cells), extracted (checks/extract_rc.sh) and
#      simulated with the library's benches: scripts/sim/sim.tcl at tt and
#      ss (leakage per state, delay per arc at 10 fF), scripts/sim/vmin.tcl
#      (DC lowest supply), against the kit cells extracted like ours
#      (BUILD/kit/rc, make kit-rc).  The variants are dealt over sessions of
#      at most 8 cells, JOBS at once (default nproc).  A variant holding a
#      size the models reject at ss (step 1 lists them) is not simulated at
#      ss; it is listed as such.
#   3. the lp sizes, W and L per device type: scripts/study/lp_sweep.sh
#      (BUILD/study/lp_device, BUILD/study/lp)
#   4. the standard cells at L = 0.18 (report only): scripts/study/std_variants.tcl,
#      measured by scripts/study/cells.sh (BUILD/study/std)
#   5. scripts/study/report.tcl -> reports/leakage_study.md and its plots.
# Prints the time of each step.
set -u
[ $# -ge 1 ] || { echo "usage: $0 BUILD [JOBS]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/../.." && pwd)
cd "$ROOT"
BUILD=$(realpath "$1"); JOBS=${2:-$(env -u OMP_NUM_THREADS nproc)}
S=$BUILD/study; C=$S/cells
t0=$(date +%s)
step() { echo "study: $1 ($(( $(date +%s) - t0 )) s)"; }

# (kept when newer than its script: the ss corner reruns once per size the
# models reject, some minutes)
if [ "$S/device/tt.tsv" -nt scripts/study/device_leak.tcl ] && [ "$S/device/ss.tsv" -nt scripts/study/device_leak.tcl ]; then
  step "device level kept ($S/device)"
else
  tclsh scripts/study/device_leak.tcl "$S/device" || exit 1
  step "device level done"
fi

rm -rf "$C"; mkdir -p "$C"
tclsh scripts/study/variants.tcl "$BUILD/netlist" "$C" || exit 1
scripts/study/cells.sh "$C" "$BUILD" "$JOBS" "$S/device/ss.tsv" || exit 1
step "long-L variants"
scripts/study/lp_sweep.sh "$BUILD" "$JOBS" || exit 1
step "lp sizes"
T=$S/std
rm -rf "$T"; mkdir -p "$T"
tclsh scripts/study/std_variants.tcl "$BUILD/netlist" "$T" 0.18 || exit 1
scripts/study/cells.sh "$T" "$BUILD" "$JOBS" "$S/device/ss.tsv" || exit 1
step "standard cells at L = 0.18"
tclsh scripts/study/report.tcl "$BUILD" reports || exit 1
scripts/report_stamp.sh "make study" reports/leakage_study.md || exit 1
step "report"
