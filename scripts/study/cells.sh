#!/bin/bash
# The leakage study's cell level, shared by its parts.
# Usage: scripts/study/cells.sh DIR BUILD JOBS DEVICE_SS_TSV
#   DIR holds manifest.tcl and variants.tsv (name family ... devices: the
#   type/w/l of every device of a variant).  Each variant and its family's
#   base cell is built by ilsynth (DIR), extracted (checks/extract_rc.sh)
#   and simulated with the library's benches: scripts/sim/sim.tcl at tt and
#   ss (leakage per state, delay per arc at 10 fF), scripts/sim/vmin.tcl
#   (DC lowest supply), against the kit cells extracted like ours
#   (BUILD/kit/rc, make kit-rc).  Cells are dealt over sessions of at most
#   8 cells, JOBS at once.  A variant holding a size the models reject at ss
#   (DEVICE_SS_TSV, rows "rejected") is not simulated at ss; it is listed
#   in DIR/ss_rejected.txt.  A cell that fails to build is kept in its log
#   (DIR/log) and reported as not built.  A cell already extracted in DIR
#   (DIR/rc) is not built again, and one already in a session's list
#   (DIR/sim/*.list) is not simulated again: a run resumes one that ended,
#   or adds the variants a generator has since added (the callers remove
#   DIR first for a fresh study).
set -u
[ $# -eq 4 ] || { echo "usage: $0 DIR BUILD JOBS DEVICE_SS_TSV" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/../.." && pwd)
cd "$ROOT"
C=$(realpath "$1"); BUILD=$(realpath "$2"); JOBS=$3; DEVSS=$4
t0=$(date +%s)
step() { echo "study: $(basename "$C"): $1 ($(( $(date +%s) - t0 )) s)"; }
VARIANTS=$(awk -F'\t' 'NR>1 {print $1}' "$C/variants.tsv")
BASES=$(awk -F'\t' 'NR>1 {print $2}' "$C/variants.tsv" | sort -u)
ALL="$BASES $VARIANTS"
# build and extract every cell, JOBS at once (a failure is kept in its log)
mkdir -p "$C/log"
TODO=$(for c in $ALL; do [ -s "$C/rc/$c.spice" ] || echo "$c"; done)
printf '%s\n' $TODO | xargs -r -P "$JOBS" -I{} sh -c \
  'bin/ilsynth build {} --manifest "$1/manifest.tcl" --build "$1" >"$1/log/{}.build" 2>&1 &&
   checks/extract_rc.sh "$1" {} >"$1/log/{}.rc" 2>&1 || echo "study: {} failed (build or extraction, $1/log)"' _ "$C"
step "built and extracted $(ls "$C"/rc/*.spice 2>/dev/null | grep -vc raw) of $(echo $ALL | wc -w) cells"
OK=$(for c in $ALL; do [ -s "$C/rc/$c.spice" ] && echo "$c"; done)

# the sizes the models reject at ss (device level) -> variants not run at ss
REJ=$(awk -F'\t' '$4=="rejected" {printf "%s/%g/%g\n", $1, $2, $3}' "$DEVSS")
SSOK=$(for c in $OK; do
  sizes=$(awk -F'\t' -v c="$c" '$1==c {print $NF}' "$C/variants.tsv")
  bad=0; for z in $sizes; do grep -qx "$z" <<<"$REJ" && bad=1; done
  [ $bad = 0 ] && echo "$c"
done)
printf '%s\n' $OK | grep -vxF -f <(printf '%s\n' $SSOK) >"$C/ss_rejected.txt"
# sessions of at most 8 cells per corner, JOBS at once, for the cells in
# no session yet
mkdir -p "$C/sim"
DONE=$(cat "$C"/sim/*.list 2>/dev/null | sort -u)
NEW=$(for c in $OK; do grep -qx "$c" <<<"$DONE" || echo "$c"; done)
NEWSS=$(for c in $SSOK; do grep -qx "$c" <<<"$NEW" && echo "$c"; done)
first=$(ls "$C"/sim/*.list 2>/dev/null | sed 's/.*_\([0-9]*\)\.list$/\1/' | sort -n | tail -1)
first=$(( ${first:--1} + 1 ))
i=0; for c in $NEW; do echo "$c" >>"$C/sim/tt_$((first + i / 8)).list"; i=$((i+1)); done
i=0; for c in $NEWSS; do echo "$c" >>"$C/sim/ss_$((first + i / 8)).list"; i=$((i+1)); done
for l in "$C"/sim/*.list; do b=$(basename "$l" .list); [ -d "$C/sim/$b" ] || echo "$l"; done | xargs -r -P "$JOBS" -I{} sh -c \
  'l={}; b=$(basename $l .list); corner=${b%_*};
   tclsh scripts/sim/sim.tcl "$1" $corner --manifest "$1/manifest.tcl" --out "$1/sim/$b" --kit-rc "$2/kit/rc" $(cat $l) >"$1/sim/$b.out" 2>&1;
   tail -1 "$1/sim/$b.out"' _ "$C" "$BUILD"
step "simulated at tt and ss ($(ls "$C"/sim/*.list | wc -l) sessions)"
# the lowest supply, one session per family (DIR/vmin/FAMILY): a session
# fails as a whole on an ngspice convergence message, so one variant that
# draws one costs its family's figures, not the study's
rm -rf "$C/vmin"; mkdir -p "$C/vmin"
for fam in $BASES; do
  cells=$(for c in $OK; do { [ "$c" = "$fam" ] || awk -F'\t' -v c="$c" -v f="$fam" '$1==c && $2==f {found=1} END {exit !found}' "$C/variants.tsv"; } && echo "$c"; done)
  [ -n "$cells" ] || continue
  echo "$fam"
done | xargs -r -P "$JOBS" -I{} sh -c \
  'f={}; cells=$(for c in $2; do { [ "$c" = "$f" ] || awk -F"\t" -v c="$c" -v f="$f" "\$1==c && \$2==f {found=1} END {exit !found}" "$1/variants.tsv"; } && echo "$c"; done);
   tclsh scripts/sim/vmin.tcl "$1" --manifest "$1/manifest.tcl" --out "$1/vmin/$f" --kit-rc "$3/kit/rc" $cells >"$1/vmin/$f.out" 2>&1;
   echo "$f: $(tail -1 "$1/vmin/$f.out" | cut -c1-200)"' _ "$C" "$OK" "$BUILD"
# a family whose session drew a failure: each of its cells in a session of
# its own (the same bench; the failure is the whole deck's first operating
# point, which none of them draws alone)
for fam in $BASES; do
  [ -f "$C/vmin/$fam/vmin.result" ] && grep -q ' fails {}$' "$C/vmin/$fam/vmin.result" && continue
  for c in $OK; do { [ "$c" = "$fam" ] || awk -F'\t' -v c="$c" -v f="$fam" '$1==c && $2==f {found=1} END {exit !found}' "$C/variants.tsv"; } && echo "$c"; done
done | xargs -r -P "$JOBS" -I{} sh -c \
  'tclsh scripts/sim/vmin.tcl "$1" --manifest "$1/manifest.tcl" --out "$1/vmin/cell_{}" --kit-rc "$2/kit/rc" {} >"$1/vmin/cell_{}.out" 2>&1' _ "$C" "$BUILD"
step "lowest supply"
