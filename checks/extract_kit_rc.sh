#!/bin/bash
# Usage: checks/extract_kit_rc.sh BUILD KITCELL
# The kit cell KITCELL (e.g. sky130_fd_sc_hd__inv_1) extracted from its own
# layout ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag) exactly as our
# cells are: a copy of its .mag in BUILD/kit/mag, its subckt from the kit's
# SPICE netlist in BUILD/kit/netlist (the port order), then
# checks/extract_rc.sh on BUILD/kit -> BUILD/kit/rc/KITCELL.spice.
# Nothing here is committed.  Prints "EXT KITCELL: ok ..."; exit 1 on failure.
set -u
[ $# -eq 2 ] || { echo "usage: $0 BUILD KITCELL" >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
CHECKS=$(dirname "$(realpath "$0")")
KIT=$2; KB=$1/kit
KITDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
[[ $KIT == sky130_fd_sc_hd__* ]] || { echo "EXT $KIT: FAIL (not a sky130_fd_sc_hd cell)"; exit 1; }
[ -f "$KITDIR/mag/$KIT.mag" ] || { echo "EXT $KIT: FAIL (no $KITDIR/mag/$KIT.mag)"; exit 1; }
mkdir -p "$KB/mag" "$KB/netlist"
cp "$KITDIR/mag/$KIT.mag" "$KB/mag/" || exit 1
# the subckt, continuation lines included, from the kit netlist
awk -v c="$KIT" 'tolower($1)==".subckt" && $2==c {p=1} p {print} p && tolower($1)==".ends" {exit}' \
  "$KITDIR/spice/sky130_fd_sc_hd.spice" >"$KB/netlist/$KIT.spice"
grep -qi '^\.ends' "$KB/netlist/$KIT.spice" || { echo "EXT $KIT: FAIL (no subckt $KIT in the kit netlist)"; exit 1; }
exec "$CHECKS/extract_rc.sh" "$KB" "$KIT"
