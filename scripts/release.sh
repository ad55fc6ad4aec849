#!/bin/bash
# make release VERSION=x.y (specification S1.3): tag HEAD as vx.y only when
#   - the working tree is clean (what is tested is what is tagged),
#   - a clean make test (.ci/run, on 2 cores where the machine has them)
#     passes: its log ends with "N passed, 0 failed" and it exits 0,
#   - the list of figures not yet met that .ci/run prints is empty (the
#     rows of reports/unmet.md plus the CI time), and the committed
#     reports/unmet.md holds no row either,
#   - HEAD did not move while it ran.
# Otherwise it refuses, with the reasons and the list, and exits 1.
#
#   bash scripts/release.sh VERSION
#   bash scripts/release.sh --check-log LOG RC VERSION
#       the same decision on a CI log already written (tests); never tags
set -u
cd "$(dirname "$0")/.." || exit 1
refuse() { echo "release refused: $*"; exit 1; }

if [ "${1:-}" = "--check-log" ]; then
  log=$2 rc=$3 version=${4:-}
  [[ "$version" =~ ^[0-9]+\.[0-9]+$ ]] || refuse "VERSION must be x.y (make release VERSION=1.0), got '$version'"
  tclsh scripts/unmet.tcl release-check "$log" "$rc" || exit 1
  echo "release $version: would tag v$version (check only, no tag made)"
  exit 0
fi

version=${1:-}
[[ "$version" =~ ^[0-9]+\.[0-9]+$ ]] || refuse "VERSION must be x.y (make release VERSION=1.0), got '$version'"
tag=v$version
git rev-parse -q --verify "refs/tags/$tag" >/dev/null && refuse "tag $tag exists"
dirty=$(git status --porcelain)
[ -z "$dirty" ] || refuse "the working tree is not clean: $(echo "$dirty" | head -5 | tr '\n' ' ')"
# the committed list must be empty too: a release carries its own reports
grep -q '^\*\*0 figures not yet met\.\*\*$' reports/unmet.md ||
  { echo "release refused: the committed reports/unmet.md holds figures not yet met:"
    grep -E '^\*\*[0-9]+ figure' reports/unmet.md
    awk '/^\| target \| cell or design \|/{t=1} t && /^$/{exit} t' reports/unmet.md; exit 1; }
head=$(git rev-parse HEAD)
log=$(mktemp /tmp/ilsynth_release.XXXXXX)
echo "release $version: running .ci/run (clean make test) at $head, log $log"
# the CI time target is for 2 cores (README: taskset -c 0,1 bash .ci/run)
if command -v taskset >/dev/null && [ "$(env -u OMP_NUM_THREADS nproc)" -ge 2 ]; then
  taskset -c 0,1 bash .ci/run 2>&1 | tee "$log"
else
  bash .ci/run 2>&1 | tee "$log"
fi
rc=${PIPESTATUS[0]}
[ "$(git rev-parse HEAD)" = "$head" ] || refuse "HEAD moved during the run"
tclsh scripts/unmet.tcl release-check "$log" "$rc" || exit 1
git tag -a "$tag" -m "ilsynth $version: make test passed, no figure not yet met (CI log: $log)" "$head" ||
  refuse "git tag failed"
echo "release $version: tagged $tag at $head"
