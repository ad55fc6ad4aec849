#!/bin/bash
# Usage: scripts/report_stamp.sh COMMAND FILE.md...
# Each Markdown report names its run in its first lines: after its title,
# the line
#   Run: commit C, DATE (UTC), `COMMAND`.
# (C is `git describe --always` of the checkout, "+ uncommitted changes"
# when tracked files other than reports/ differ from it: the reports
# themselves change in the run that writes them).  A stamp already there is
# replaced.  Exit 1 with one line when git cannot name the commit or a file
# is missing or has no title line.
set -u
[ $# -ge 2 ] || { echo "usage: $0 COMMAND FILE.md..." >&2; exit 2; }
cmd=$1; shift
ROOT=$(cd "$(dirname "$(realpath "$0")")/.." && pwd)
commit=$(git -C "$ROOT" describe --always 2>/dev/null) || { echo "report stamp: FAIL (git cannot name the commit of $ROOT)"; exit 1; }
git -C "$ROOT" diff --quiet HEAD -- . ':!reports' 2>/dev/null || commit="$commit + uncommitted changes"
line="Run: commit $commit, $(date -u +%Y-%m-%d) (UTC), \`$cmd\`."
n=0
for f in "$@"; do
  [ -s "$f" ] || { echo "report stamp: FAIL (no $f)"; exit 1; }
  head -1 "$f" | grep -q '^# ' || { echo "report stamp: FAIL ($f has no title line)"; exit 1; }
  # title, the stamp, then the rest without any earlier stamp
  { head -1 "$f"; echo; echo "$line"; tail -n +2 "$f" | awk 'NR <= 3 && /^Run: commit / { skip = 1; next } skip && NR <= 4 && /^$/ { skip = 0; next } { skip = 0; print }'; } >"$f.stamp" &&
    mv "$f.stamp" "$f" || { echo "report stamp: FAIL (could not write $f)"; exit 1; }
  n=$((n + 1))
done
echo "report stamp: $n reports name their run ($line)"
