#!/bin/bash
# Usage: checks/views_openroad.sh LEF CELL...
# Reads the kit tech LEF, then LEF, in OpenROAD; fails on any [WARNING] or
# [ERROR] and unless every CELL is a master.  Prints "OpenROAD LEF: ..."
set -u
[ $# -ge 2 ] || { echo "usage: $0 LEF CELL..." >&2; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"
LEF=$(realpath "$1"); shift
TLEF=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
WORK=$(mktemp -d /tmp/ils_or.XXXXXX); trap 'rm -rf "$WORK"' EXIT
cat > "$WORK/read.tcl" <<TCL
read_lef $TLEF
read_lef $LEF
foreach lib [[ord::get_db] getLibs] {
    foreach m [\$lib getMasters] {
        puts "MASTER [\$m getName] [expr {[\$m getWidth] / 1000.0}] x [expr {[\$m getHeight] / 1000.0}] site [[\$m getSite] getName] pins [llength [\$m getMTerms]]"
    }
}
exit
TCL
openroad -no_init -no_splash -exit "$WORK/read.tcl" >"$WORK/log" 2>&1
rc=$?
cat "$WORK/log"
nw=$(grep -c -E '\[(WARNING|ERROR)' "$WORK/log")
missing=0
for c in "$@"; do grep -q "^MASTER $c " "$WORK/log" || { echo "FAIL: $c is not a master"; missing=$((missing+1)); }; done
if [ $rc -ne 0 ] || [ "$nw" -ne 0 ] || [ $missing -ne 0 ]; then
  echo "OpenROAD LEF: FAIL (rc=$rc, $nw warnings/errors, $missing cells missing)"; exit 1
fi
echo "OpenROAD LEF: $# macros read after the kit tech LEF, 0 warnings"
