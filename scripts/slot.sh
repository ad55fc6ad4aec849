#!/bin/bash
# Job slots of `make test`: tests/run.sh holds one slot per core and deals
# them out (slot_broker, below); every tool run of the suite holds one
# while it runs, so that no more of them run at once than there are cores,
# whatever stages run side by side.
#
#   scripts/slot.sh CMD...   runs CMD holding one slot, then gives it back;
#                            exits with CMD's status
#   source scripts/slot.sh   defines slot_take, slot_give and slot_run (the
#                            same for a shell function or a command)
#
# The slots are asked of the broker through the named pipe ILS_SLOTS (its
# path, set by tests/run.sh for the commands that start tool runs of
# their own); ILS_SLOT_PRIO is the asker's rank (a smaller number is served
# first).  Without ILS_SLOTS (a script run by hand, or by make outside
# make test) CMD runs at once, as it always did.  CMD runs with ILS_SLOTS
# unset: what it starts takes no slot of its own, so no holder of a slot
# ever waits for another one (no deadlock).  CMD's environment is the one
# it would have had without this script (ILS_SLOTS and ILS_SLOT_PRIO
# removed, the shell level as given): a tool's output can depend on its
# environment (Magic's extraction orders coupling capacitors by heap
# address, and the environment's size moves the heap).

# slot_take [K]: waits until K slots (default 1) are the caller's
slot_take() {
  local k=${1:-1} f fd r
  [ -n "${ILS_SLOTS:-}" ] || return 0
  # the reply comes through a pipe of the caller's own, opened before the
  # request so that the broker's reply never waits for a reader
  f=$(mktemp -u "${ILS_SLOTS%/*}/reply.XXXXXXXX") && mkfifo "$f" ||
    { echo "slot: no reply pipe in ${ILS_SLOTS%/*}" >&2; return 1; }
  exec {fd}<>"$f"
  echo "take ${ILS_SLOT_PRIO:-50} $k $f" >"$ILS_SLOTS"
  read -r -u "$fd" r
  exec {fd}<&-
  rm -f "$f"
  [ "$r" = go ] || { echo "slot: no slot ($r)" >&2; return 1; }
}

# slot_give [K]: gives K slots (default 1) back
slot_give() {
  [ -n "${ILS_SLOTS:-}" ] || return 0
  echo "give ${1:-1}" >"$ILS_SLOTS"
}

# slot_run CMD...: CMD (a command or a shell function) holding one slot,
# run with ILS_SLOTS unset; returns CMD's status
slot_run() {
  local rc
  slot_take 1 || return 125
  ( unset ILS_SLOTS ILS_SLOT_PRIO; "$@" ); rc=$?
  slot_give 1
  return $rc
}

# slot_broker CORES: the slots' dealer (tests/run.sh starts it with the
# request pipe as its standard input).  Requests, one line each:
#   take PRIO K REPLY   K slots for the asker, answered "go" through the
#                       pipe REPLY once granted
#   give K              K slots back
#   quit FILE           stop; FILE gets "BUSY_US SPAN_US": the slot-
#                       microseconds held and the microseconds it ran
# A freed slot goes to the waiting request of the smallest PRIO, the
# earliest among equals; a request for K slots waits at the head until K
# are free (the slots it waits for are not lent to later requests: no
# request waits forever).  K is at most CORES.
slot_broker() {
  local cores=$1 free=$1 seq=0 op a b c i best now last t0 busy=0
  local -a qp=() qs=() qk=() qf=()
  t0=${EPOCHREALTIME//[!0-9]/}; last=$t0
  while read -r op a b c; do
    now=${EPOCHREALTIME//[!0-9]/}
    busy=$(( busy + (cores - free) * (now - last) )); last=$now
    case $op in
      take) [ "$b" -gt "$cores" ] && b=$cores
            qp+=("$a"); qs+=("$seq"); qk+=("$b"); qf+=("$c"); seq=$((seq + 1)) ;;
      give) free=$((free + a)) ;;
      quit) echo "$busy $((now - t0))" >"$a"; return 0 ;;
      *) echo "slot_broker: unknown request '$op $a $b $c'" >&2 ;;
    esac
    while :; do
      best=""
      for i in "${!qp[@]}"; do
        if [ -z "$best" ] || [ "${qp[i]}" -lt "${qp[best]}" ] ||
           { [ "${qp[i]}" -eq "${qp[best]}" ] && [ "${qs[i]}" -lt "${qs[best]}" ]; }; then best=$i; fi
      done
      [ -n "$best" ] && [ "${qk[best]}" -le "$free" ] || break
      free=$((free - qk[best]))
      # (a reply pipe gone with its asker is skipped, not created)
      [ -p "${qf[best]}" ] && echo go 1<>"${qf[best]}"
      unset "qp[$best]" "qs[$best]" "qk[$best]" "qf[$best]"
    done
  done
}

# as a command: scripts/slot.sh CMD...
if [ "${BASH_SOURCE[0]}" = "$0" ]; then
  [ $# -ge 1 ] || { echo "usage: $0 CMD..." >&2; exit 2; }
  [ -n "${ILS_SLOTS:-}" ] || exec "$@"
  export SHLVL=$((SHLVL - 1))
  slot_run "$@"
  exit $?
fi
