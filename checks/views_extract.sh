#!/bin/bash
# Usage: checks/views_extract.sh BUILD CELL OUTDIR
# C-only Magic extraction of BUILD/mag/CELL.mag -> OUTDIR/CELL.spice.
set -u
[ $# -eq 3 ] || { echo "usage: $0 BUILD CELL OUTDIR" >&2; exit 2; }
source "$(dirname "$(realpath "$0")")/lib.sh"
BUILD=$(realpath "$1"); CELL=$2; mkdir -p "$3"; OUT=$(realpath "$3")
WORK=$(mktemp -d /tmp/ils_vext.XXXXXX); trap 'rm -rf "$WORK"' EXIT
ILS_BUILD=$BUILD ILS_CELL=$CELL ILS_OUT=$OUT ils_magic "$CHECKS/views_extract.tcl" "$WORK/log"
ils_show "$WORK/log" "EXT $CELL" || exit 1
[ $MAGIC_RC -eq 0 ] && [ -s "$OUT/$CELL.spice" ]
