#!/bin/bash
# The leakage study (issue 17 part 3), `make study`: not part of make test
# (about ten minutes on 8 cores).  Usage: scripts/study/run.sh BUILD [JOBS]
#   1. device level: scripts/study/device_leak.tcl -> BUILD/study/device
#      (kept if newer than the script)
#   2. cell level: the variants of scripts/study/variants.tcl, each built by
#      ilsynth (BUILD/study/cells), extracted (checks/extract_rc.sh) and
#      simulated with the library's benches: scripts/sim/sim.tcl at tt and
#      ss (leakage per state, delay per arc at 10 fF), scripts/sim/vmin.tcl
#      (DC lowest supply), against the kit cells extracted like ours
#      (BUILD/kit/rc, make kit-rc).  The variants are dealt over sessions of
#      at most 8 cells, JOBS at once (default nproc).  A variant holding a
#      size the models reject at ss (step 1 lists them) is not simulated at
#      ss; it is listed as such.
#   3. scripts/study/report.tcl -> reports/leakage_study.md and its plots.
# Prints the time of each step.
set -u
[ $# -ge 1 ] || { echo "usage: $0 BUILD [JOBS]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$(realpath "$0")")/../.." && pwd)
cd "$ROOT"
BUILD=$(realpath "$1"); JOBS=${2:-$(nproc)}
S=$BUILD/study; C=$S/cells
t0=$(date +%s)
step() { echo "study: $1 ($(( $(date +%s) - t0 )) s)"; }

# (kept when newer than its script: the ss corner reruns once per size the
# models reject, some minutes)
if [ "$S/device/tt.tsv" -nt scripts/study/device_leak.tcl ] && [ "$S/device/ss.tsv" -nt scripts/study/device_leak.tcl ]; then
  step "device level kept ($S/device)"
else
  tclsh scripts/study/device_leak.tcl "$S/device" || exit 1
  step "device level done"
fi

rm -rf "$C"; mkdir -p "$C"
tclsh scripts/study/variants.tcl "$BUILD/netlist" "$C" || exit 1
VARIANTS=$(awk -F'\t' 'NR>1 {print $1}' "$C/variants.tsv")
BASES=$(awk -F'\t' 'NR>1 {print $2}' "$C/variants.tsv" | sort -u)
ALL="$BASES $VARIANTS"
# build and extract every cell, JOBS at once (a failure is kept in its log)
mkdir -p "$C/log"
printf '%s\n' $ALL | xargs -P "$JOBS" -I{} sh -c \
  'bin/ilsynth build {} --manifest "$1/manifest.tcl" --build "$1" >"$1/log/{}.build" 2>&1 &&
   checks/extract_rc.sh "$1" {} >"$1/log/{}.rc" 2>&1 || echo "study: {} failed (build or extraction, $1/log)"' _ "$C"
step "built and extracted $(ls "$C"/rc/*.spice 2>/dev/null | grep -vc raw) of $(echo $ALL | wc -w) cells"
OK=$(for c in $ALL; do [ -s "$C/rc/$c.spice" ] && echo "$c"; done)

# the sizes the models reject at ss (device level) -> variants not run at ss
REJ=$(awk -F'\t' '$4=="rejected" {printf "%s/%g/%g\n", $1, $2, $3}' "$S/device/ss.tsv")
SSOK=$(for c in $OK; do
  sizes=$(awk -F'\t' -v c="$c" '$1==c {print $5}' "$C/variants.tsv")
  bad=0; for z in $sizes; do grep -qx "$z" <<<"$REJ" && bad=1; done
  [ $bad = 0 ] && echo "$c"
done)
printf '%s\n' $OK | grep -vxF -f <(printf '%s\n' $SSOK) >"$C/ss_rejected.txt"
# sessions of at most 8 cells per corner, JOBS at once
rm -rf "$C/sim"; mkdir -p "$C/sim"
jobs=()
i=0; for c in $OK; do echo "$c" >>"$C/sim/tt_$((i / 8)).list"; i=$((i+1)); done
i=0; for c in $SSOK; do echo "$c" >>"$C/sim/ss_$((i / 8)).list"; i=$((i+1)); done
ls "$C"/sim/*.list | xargs -P "$JOBS" -I{} sh -c \
  'l={}; b=$(basename $l .list); corner=${b%_*};
   tclsh scripts/sim/sim.tcl "$1" $corner --manifest "$1/manifest.tcl" --out "$1/sim/$b" --kit-rc "$2/kit/rc" $(cat $l) >"$1/sim/$b.out" 2>&1;
   tail -1 "$1/sim/$b.out"' _ "$C" "$BUILD"
step "simulated at tt and ss ($(ls "$C"/sim/*.list | wc -l) sessions)"
tclsh scripts/sim/vmin.tcl "$C" --manifest "$C/manifest.tcl" --out "$C/vmin" --kit-rc "$BUILD/kit/rc" $OK >"$C/vmin.out" 2>&1
tail -1 "$C/vmin.out" | cut -c1-300
step "lowest supply"
tclsh scripts/study/report.tcl "$BUILD" reports || exit 1
step "report"
