#!/bin/bash
# Usage: checks/unmet_consistent.sh ROWS.tsv UNMET.md
# The list of figures not yet met is consistent: ROWS.tsv (one row per
# figure, written by scripts/unmet.tcl write) has as many rows as UNMET.md
# says in its "**N figures not yet met.**" line and holds in its table.
# Prints one line; exit 1 when they differ or a file or line is missing.
set -u
[ $# -eq 2 ] || { echo "usage: $0 ROWS.tsv UNMET.md" >&2; exit 2; }
rows=$1 md=$2
[ -f "$rows" ] || { echo "unmet: FAIL (no $rows)"; exit 1; }
[ -s "$md" ] || { echo "unmet: FAIL (no $md)"; exit 1; }
n=$(grep -c . "$rows")
m=$(sed -n 's/^\*\*\([0-9]*\) figures\? not yet met\.\*\*$/\1/p' "$md")
[ -n "$m" ] || { echo "unmet: FAIL ($md has no line '**N figures not yet met.**')"; exit 1; }
[ "$n" = "$m" ] || { echo "unmet: FAIL ($rows has $n rows, $md says $m)"; exit 1; }
# the row table: from its header to the first blank line
t=$(awk '/^\| target \| cell or design \|/{t=1; next} t && /^$/{t=0} t && /^\| [a-z]/' "$md" | wc -l)
[ "$t" = "$n" ] || { echo "unmet: FAIL ($md's table holds $t rows, not $n)"; exit 1; }
echo "unmet: $n rows, the same in $(basename "$rows") and $(basename "$md")"
