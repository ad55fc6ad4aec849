# Determinism (specification S10.7), sourced by tests/run.sh: the same schematic built
# twice gives byte-identical GDS, also identical to the library build's,
# and spends the same count of tries.  Three cells: ha_1 (four stages),
# maj3_1 (routed by negotiation) and th3of4_1 (routed by rip-up and
# widen).  The second build is given exactly the tries the library build
# recorded as its budget: a budget only ends a search, it never changes
# which placement is found.
det_tries() { sed -n 's/.* tries \([0-9][0-9]*\) .*/\1/p' "$1"; }
det_check() {
  local c i n="" want got
  for c in ils_hd__ha_1 ils_hd__maj3_1 ils_hd__th3of4_1; do
    want=$(det_tries "$BUILD/cells/$c.dict")
    [ -n "$want" ] || { echo "FAIL: $c: no count of tries in $BUILD/cells/$c.dict"; return 1; }
    for i in 1 2; do
      rm -rf "$BUILD/det$i"
      if [ $i = 1 ]; then
        bin/ilsynth build $c --build "$BUILD/det$i" >/dev/null || { echo "FAIL: build $i of $c"; return 1; }
      else
        bin/ilsynth build $c --build "$BUILD/det$i" --budget "$want" >/dev/null || { echo "FAIL: build $i of $c (--budget $want)"; return 1; }
      fi
      got=$(det_tries "$BUILD/det$i/cells/$c.dict")
      [ "$got" = "$want" ] || { echo "FAIL: build $i of $c spent $got tries, the library build $want"; return 1; }
    done
    cmp "$BUILD/det1/gds/$c.gds" "$BUILD/det2/gds/$c.gds" || { echo "FAIL: two builds of $c differ"; return 1; }
    cmp "$BUILD/det1/gds/$c.gds" "$BUILD/gds/$c.gds" || { echo "FAIL: $c differs from the library build"; return 1; }
    n="$n $c ($want tries, $(stat -c %s "$BUILD/det1/gds/$c.gds") bytes)"
  done
  echo "determinism: built twice each (the second with --budget its count), GDS byte-identical, same as the library build:$n"
}
run determinism det_check
