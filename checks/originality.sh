#!/bin/bash
# Usage: checks/originality.sh BUILD CELL...
# XOR of every ils_hd cell (BUILD/gds/CELL.gds) against every kit
# sky130_fd_sc_hd cell of the same width (checks/originality.py, one KLayout
# batch run); writes reports/originality.md.  Exit 1 if any pair is equal.
set -u
[ $# -ge 2 ] || { echo "usage: $0 BUILD CELL..." >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
ROOT=$(cd "$(dirname "$0")/.." && pwd)
BUILD=$1; shift
klayout -b -r "$ROOT/checks/originality.py" -rd gds_dir="$BUILD/gds" -rd cells="$*" \
  -rd report="$ROOT/reports/originality.md"
