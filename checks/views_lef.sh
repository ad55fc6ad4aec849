#!/bin/bash
# Usage: checks/views_lef.sh BUILD OURS.lef CELL...
# Cross-checks our LEF against Magic's `lef write -toplayer` of the same
# .mag files (BUILD/mag): SIZE, pin names, layers, pin bounding boxes.
set -u
[ $# -ge 3 ] || { echo "usage: $0 BUILD OURS.lef CELL..." >&2; exit 2; }
source "$(dirname "$(realpath "$0")")/lib.sh"
BUILD=$(realpath "$1"); OURS=$(realpath "$2"); shift 2
WORK=$(mktemp -d /tmp/ils_lef.XXXXXX); trap 'rm -rf "$WORK"' EXIT
ILS_BUILD=$BUILD ILS_CELLS="$*" ILS_OUT=$WORK/magic ils_magic "$CHECKS/views_lef_magic.tcl" "$WORK/log"
[ $MAGIC_RC -eq 0 ] || { echo "LEF vs Magic: FAIL (magic rc=$MAGIC_RC)"; tail -15 "$WORK/log"; exit 1; }
tclsh "$CHECKS/views_lef_compare.tcl" "$OURS" "$WORK/magic" "$@"
