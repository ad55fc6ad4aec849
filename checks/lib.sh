# Shared bash helpers for checks/*.sh (sourced).
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
CHECKS=$(dirname "$(realpath "${BASH_SOURCE[0]}")")
MAGICRC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

# Magic orders extracted coupling capacitors (and sums some of them) in an
# order that follows heap addresses, so two extractions of one cell can
# differ and so would the Liberty made from them; with address
# randomisation off (setarch -R) every run gives the same netlist.
# Without it Magic does not run: a result that may vary between runs is
# not one a check may pass on.
if setarch "$(uname -m)" -R true 2>/dev/null; then
  NORANDOM=(setarch "$(uname -m)" -R)
else
  NORANDOM=()
fi

# ils_magic SCRIPT.tcl LOG : run Magic in batch (env vars pass the arguments)
# from a scratch cwd, address randomisation off; sets MAGIC_RC (1, and a
# FAIL line in LOG, when setarch -R is unavailable)
ils_magic() {
  if [ ${#NORANDOM[@]} -eq 0 ]; then
    echo "FAIL: setarch -R unavailable: Magic would run with address randomisation, its extraction may vary between runs" >"$2"
    MAGIC_RC=1; return
  fi
  ( cd "$(dirname "$2")" && "${NORANDOM[@]}" magic -dnull -noconsole -rcfile "$MAGICRC" "$1" \
      </dev/null >"$2" 2>&1 )
  MAGIC_RC=$?
}

# ils_show LOG LABEL : print our lines from a Magic log; if the script printed
# neither a result nor FAIL, print a FAIL line and the log tail.
ils_show() {
  grep -E '^\[[a-z]+\]|^(DRC|EXT) .*(errors|FAIL|ok)|^FAIL|^  +[0-9]+  ' "$1"
  if ! grep -qE '^(DRC|EXT) .*(errors|ok)|^FAIL' "$1"; then
    echo "$2: FAIL (magic rc=$MAGIC_RC, no result line)"; tail -15 "$1"; return 1
  fi
}
