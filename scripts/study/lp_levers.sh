#!/bin/bash
# The lp cells' levers (stacks, widths, per-stage sizes) on the lp sweep's
# bench.  Usage: scripts/study/lp_levers.sh BUILD JOBS POINTS [FAMILY ...]
#   scripts/study/lp_levers.tcl writes the variants of POINTS (a Tcl file,
#   e.g. scripts/study/lp_levers_points.tcl) into BUILD/study/NAME, NAME
#   the points file's name without .tcl;
#   scripts/study/cells.sh builds, extracts and simulates them with their
#   bases (tt and ss leakage and delay, the lowest supply, against the kit
#   cells extracted like ours, BUILD/kit/rc); scripts/study/lp_table.tcl
#   prints the table (BUILD/study/NAME/table.md).  Needs the device
#   level of scripts/study/lp_sweep.sh (BUILD/study/lp_device/ss.tsv: the
#   sizes the models reject at ss).
set -u
[ $# -ge 3 ] || { echo "usage: $0 BUILD JOBS POINTS [FAMILY ...]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/../.." && pwd)
cd "$ROOT"
BUILD=$(realpath "$1"); JOBS=$2; POINTS=$(realpath "$3"); shift 3
C=$BUILD/study/$(basename "$POINTS" .tcl); D=$BUILD/study/lp_device
[ -s "$D/ss.tsv" ] || { echo "no $D/ss.tsv: run scripts/study/lp_sweep.sh first" >&2; exit 1; }
t0=$(date +%s)
rm -rf "$C"; mkdir -p "$C"
tclsh scripts/study/lp_levers.tcl "$BUILD/netlist" "$C" "$POINTS" "$@" || exit 1
scripts/study/cells.sh "$C" "$BUILD" "$JOBS" "$D/ss.tsv" || exit 1
tclsh scripts/study/lp_table.tcl "$BUILD" "$C" >"$C/table.md" || exit 1
echo "study lp levers: $(( $(date +%s) - t0 )) s -> $C/table.md"
