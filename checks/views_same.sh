#!/bin/bash
# Usage: checks/views_same.sh COMMITTED REGENERATED
# The committed view must equal the regenerated one; a `date` line is the
# only difference allowed.  Prints "SAME FILE" or the first differences.
set -u
[ $# -eq 2 ] || { echo "usage: $0 COMMITTED REGENERATED" >&2; exit 2; }
[ -f "$1" ] || { echo "FAIL: $1 is missing (make views, then commit it)"; exit 1; }
[ -f "$2" ] || { echo "FAIL: $2 was not regenerated"; exit 1; }
d=$(diff <(grep -v -E '^\s*date\s*:' "$1") <(grep -v -E '^\s*date\s*:' "$2"))
if [ -n "$d" ]; then
  echo "FAIL: $1 differs from the regenerated $2 ($(echo "$d" | grep -c '^[<>]') lines; make views updates it):"
  echo "$d" | head -10
  exit 1
fi
echo "SAME $1 = regenerated $(basename "$2") ($(wc -l < "$1") lines)"
