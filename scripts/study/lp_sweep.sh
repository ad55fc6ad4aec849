#!/bin/bash
# The leakage study's lp sizes: per device type W and L.
# Usage: scripts/study/lp_sweep.sh BUILD [JOBS] [FAMILY ...]
#   1. device level: scripts/study/device_leak.tcl at the widths the models
#      bin (nfet 0.42 to 0.84, pfet 0.42 to 1.0) and L 0.15 to 0.35 ->
#      BUILD/study/lp_device (kept if newer than the script)
#   2. cell level: scripts/study/lp_variants.tcl (each family at each pfet
#      and nfet size) -> BUILD/study/lp, measured by scripts/study/cells.sh
# scripts/study/report.tcl then writes the lp section of
# reports/leakage_study.md from BUILD/study/lp.
set -u
[ $# -ge 1 ] || { echo "usage: $0 BUILD [JOBS] [FAMILY ...]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/../.." && pwd)
cd "$ROOT"
BUILD=$(realpath "$1"); JOBS=${2:-$(env -u OMP_NUM_THREADS nproc)}; shift; [ $# -ge 1 ] && shift
S=$BUILD/study; D=$S/lp_device; C=$S/lp
t0=$(date +%s)
step() { echo "study lp: $1 ($(( $(date +%s) - t0 )) s)"; }
if [ "$D/tt.tsv" -nt scripts/study/lp_sweep.sh ] && [ "$D/ss.tsv" -nt scripts/study/lp_sweep.sh ]; then
  step "device level kept ($D)"
else
  tclsh scripts/study/device_leak.tcl "$D" "nfet {0.42 0.5 0.55 0.6 0.65 0.74 0.84} pfet {0.42 0.55 0.64 0.7 0.79 0.84 0.9 1.0}" \
    "0.15 0.16 0.17 0.18 0.19 0.20 0.22 0.25 0.28 0.30 0.35" || exit 1
  step "device level done"
fi
rm -rf "$C"; mkdir -p "$C"
tclsh scripts/study/lp_variants.tcl "$BUILD/netlist" "$C" "$@" || exit 1
scripts/study/cells.sh "$C" "$BUILD" "$JOBS" "$D/ss.tsv" || exit 1
step "lp sizes"
