#!/bin/bash
# Usage: scripts/adders/extract.sh BUILD [DESIGN [wire|full]]
# Magic extraction (scripts/adders/extract.tcl) for the adders' bench, into
# BUILD/adders:
#   cells/ils_hd__fa_1.spice            our fa_1 from BUILD/mag (the stand-in
#                                       ripple-carry adder before the block)
#   cells/sky130_fd_sc_hd__fa_1.spice   the kit's fa_1 from its own layout
#                                       ($PDK_ROOT/.../sky130_fd_sc_hd/mag), the same way
#   block/DESIGN.spice                  with DESIGN (flow/DESIGN, default none):
#                                       the routed block's merged GDS
#                                       (BUILD/block/DESIGN/orfs/.../6_final.gds),
#                                       hierarchical, devices and C, split into
#                                       the two adders by scripts/adders/split.tcl
# With a third argument, the block alone with R as well (ILS_R of
# extract.tcl: wire, the wiring's R without the diffusion and licon R the
# kit's models already carry, or full, every R Magic finds), flat, into
# block_MODE/ (block_wire/, block_full/), split the same way.
# Prints one "EXT ..." line per extraction and the time of each; exit 1 on failure.
set -u
[ $# -ge 1 ] || { echo "usage: $0 BUILD [DESIGN [wire|full]]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
source "$ROOT/checks/lib.sh"
BUILD=$(cd "$1" && pwd) || exit 2
DESIGN=${2:-}
RMODE=${3:-}
case "$RMODE" in ""|wire|full) ;; *) echo "usage: $0 BUILD [DESIGN [wire|full]]" >&2; exit 2 ;; esac
[ -z "$RMODE" ] || [ -n "$DESIGN" ] || { echo "usage: $0 BUILD [DESIGN [wire|full]]" >&2; exit 2; }
A=$BUILD/adders
KITMAG=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag
mkdir -p "$A/cells" "$A/kitmag"

# ext NAME SRC FILE TOP OUT [RMODE]: one extraction in a scratch folder
ext() {
  local name=$1 src=$2 file=$3 top=$4 out=$5 rmode=${6:-none} t0 w
  [ -s "$file" ] || { echo "EXT $name: FAIL (no $file)"; return 1; }
  t0=$(date +%s)
  w=$(mktemp -d /tmp/ils_addext.XXXXXX)
  rm -f "$out"
  ILS_SRC=$src ILS_FILE=$file ILS_TOP=$top ILS_OUT=$w/$top.spice ILS_R=$rmode ils_magic "$ROOT/scripts/adders/extract.tcl" "$w/log"
  ils_show "$w/log" "EXT $name" || { rm -rf "$w"; return 1; }
  [ $MAGIC_RC -eq 0 ] && [ -s "$w/$top.spice" ] || { rm -rf "$w"; return 1; }
  cp "$w/$top.spice" "$out"; rm -rf "$w"
  echo "step: extract $name${rmode:+ (R: $rmode)} $(( $(date +%s) - t0 )) s"
}

if [ -z "$RMODE" ]; then
  ext ils_hd__fa_1 mag "$BUILD/mag/ils_hd__fa_1.mag" ils_hd__fa_1 "$A/cells/ils_hd__fa_1.spice" || exit 1
  cp "$KITMAG/sky130_fd_sc_hd__fa_1.mag" "$A/kitmag/" || exit 1
  ext sky130_fd_sc_hd__fa_1 mag "$A/kitmag/sky130_fd_sc_hd__fa_1.mag" sky130_fd_sc_hd__fa_1 "$A/cells/sky130_fd_sc_hd__fa_1.spice" || exit 1
fi

if [ -n "$DESIGN" ]; then
  GDS=$BUILD/block/$DESIGN/orfs/results/sky130hd/$DESIGN/base/6_final.gds
  B=$A/block${RMODE:+_$RMODE}
  mkdir -p "$B"
  # the R modes flatten the top into DESIGN_flat (extract.tcl)
  top=$DESIGN${RMODE:+_flat}
  ext "$DESIGN" gds "$GDS" "$DESIGN" "$B/$top.spice" "$RMODE" || exit 1
  t0=$(date +%s)
  tclsh "$ROOT/scripts/adders/split.tcl" "$B/$top.spice" "$top" "$B" >"$B/split.txt" || { cat "$B/split.txt"; exit 1; }
  cat "$B/split.txt"
  echo "step: split $DESIGN${RMODE:+ (R: $RMODE)} $(( $(date +%s) - t0 )) s"
fi
