#!/bin/bash
# Usage: scripts/report_stamp.sh COMMAND FILE.md|FILE.csv|FILE.tsv...
# Each Markdown report names its run in its first lines: after its title,
# the line
#   Run: commit C, DATE (UTC), `COMMAND`.
# A table (.csv, .tsv) names it in a last column, `run`, on its header line
# and every row ("commit C DATE (UTC) COMMAND", no separator in it), so
# that its readers, which take the first line for the header and find
# their columns by name or by their place before it, read it as before.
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
cell="commit $commit $(date -u +%Y-%m-%d) (UTC) $cmd"
for f in "$@"; do
  [ -s "$f" ] || { echo "report stamp: FAIL (no $f)"; exit 1; }
  case $f in
    *.csv|*.tsv)
      sep=','; [[ $f == *.tsv ]] && sep=$'\t'
      # a run column already there (the last) is replaced
      awk -v FS="$sep" -v OFS="$sep" -v v="$cell" '
        NR == 1 { hasrun = ($NF == "run"); if (hasrun) NF--; print $0, "run"; next }
        NF { if (hasrun) NF--; print $0, v }' "$f" >"$f.stamp" && mv "$f.stamp" "$f" ||
        { echo "report stamp: FAIL (could not write $f)"; exit 1; }
      n=$((n + 1)); continue ;;
  esac
  head -1 "$f" | grep -q '^# ' || { echo "report stamp: FAIL ($f has no title line)"; exit 1; }
  # title, the stamp, then the rest without any earlier stamp
  { head -1 "$f"; echo; echo "$line"; tail -n +2 "$f" | awk 'NR <= 3 && /^Run: commit / { skip = 1; next } skip && NR <= 4 && /^$/ { skip = 0; next } { skip = 0; print }'; } >"$f.stamp" &&
    mv "$f.stamp" "$f" || { echo "report stamp: FAIL (could not write $f)"; exit 1; }
  n=$((n + 1))
done
echo "report stamp: $n reports name their run ($line)"
