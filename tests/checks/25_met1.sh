# met1 straps (specification S2.4: multi-input cells as the kit's fa_1 routes them),
# sourced by tests/run.sh: a layout routed with met1 straps is clean in
# Magic drc(full) between taps and in the kit's KLayout deck, and LVS-clean
# against the cell's xschem netlist, and clean in an abutment array with kit
# cells that have met1 of their own.
met1_check() {
  local c=ils_hd__maj3_1 M="$BUILD/met1"
  rm -rf "$M"
  tclsh checks/met1_build.tcl "$BUILD" || return 1
  checks/drc_tapped.sh "$M" $c || return 1
  checks/klayout_drc.sh "$M/gds/$c.gds" $c || return 1
  checks/extract.sh "$M" $c >/dev/null || { echo "FAIL met1: extraction"; return 1; }
  checks/lvs.sh "$M/lvs/$c.ext.spice" "$M/netlist/$c.spice" $c "$M/lvs/$c.lvs" || return 1
  # beside kit cells that have met1 of their own (fa_1 runs inputs on met1)
  checks/array.sh "$M" $c sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__inv_1 || return 1
  checks/klayout_drc.sh "$M/gds/ils_hd_array.gds" ils_hd_array || return 1
  echo "met1 straps: $(grep -m1 '^met1:' "$OUT/met1.log" | sed 's/^met1: //; s/ -> .*//'); Magic DRC, KLayout and LVS clean"
}
# (every slot: checks/klayout_drc.sh runs KLayout in as many threads as
# cores)
run -k "$CORES" met1 met1_check
