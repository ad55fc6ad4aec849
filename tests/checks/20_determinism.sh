# Determinism (issue 12), sourced by tests/run.sh: the same schematic built
# twice gives byte-identical GDS, also identical to the library build's.
det_check() {
  local c=ils_hd__maj3_1 i
  for i in 1 2; do
    rm -rf "$BUILD/det$i"
    bin/ilsynth build $c --build "$BUILD/det$i" >/dev/null || { echo "FAIL: build $i of $c"; return 1; }
  done
  cmp "$BUILD/det1/gds/$c.gds" "$BUILD/det2/gds/$c.gds" || { echo "FAIL: two builds of $c differ"; return 1; }
  cmp "$BUILD/det1/gds/$c.gds" "$BUILD/gds/$c.gds" || { echo "FAIL: $c differs from the library build"; return 1; }
  echo "determinism: $c built twice, GDS byte-identical ($(stat -c %s "$BUILD/det1/gds/$c.gds") bytes), same as the library build"
}
run determinism det_check
