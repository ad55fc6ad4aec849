**Why flat, why the wiring R alone, and what the R+C netlist adds** (measured 2026-12-17 on the
longest carry at tt 1.8 V, the step cap at 0.4 % of the window, both adders in one session; the
C-only figures of this table come from the sweep at 0.2 %, so they differ from these by the step):

| extraction of the block | ripple-carry S7 / COUT / energy | lookahead S7 / COUT / energy |
|---|---|---|
| devices and C, hierarchical (the sweep's netlist) | 3.180 ns / 2.711 ns / 601 fJ | 1.379 ns / 0.997 ns / 451 fJ |
| devices and C, flattened first, no R pass | 3.188 ns / 2.719 ns / 606 fJ | 1.408 ns / 1.018 ns / 464 fJ |
| R+C, wiring R (`wire`, the one used) | 3.300 ns / 2.889 ns / 648 fJ | 1.535 ns / 1.138 ns / 536 fJ |
| the same netlist, every R shorted (`split.tcl --rmin Inf`) | 3.283 ns / 2.873 ns / 648 fJ | 1.528 ns / 1.131 ns / 536 fJ |
| R+C, every R Magic finds (`full`: diffusion and licon too) | 3.382 ns / 2.968 ns / 648 fJ | 1.590 ns / 1.178 ns / 536 fJ |

- **Flat.** Magic's R extraction (`extresist`) cuts only nets between device terminals (or a port) of one
  cell: on the hierarchical block it put resistors on the top's port nets (dangling beside the
  instance pins, which stay on the port node) and on the power nets, none on a net between two
  cells (52 of the top's 1036 nets), and the R extraction of the hierarchy reports 11061 errors
  ("check feedback entries"): every one "Illegal overlap between pwell and nwell (types do not
  connect)", slivers at the row boundaries where a cell's nwell meets its neighbour's pwell
  (the fill and tap cells' among them). The C-only extraction of the same GDS reports none, and
  so does the flattened R extraction (it fails on any). Flattened, every one of the 414 nets is
  cut (16074 resistors, 13551 of them in the power grid and wells, shorted).
- **The wiring R alone.** The kit's FET models carry the source and drain resistance (rsh times
  nrs, nrd), so Magic's diffusion and licon R counts it twice (the characteriser's finding,
  reports/characterisation.md). `wire` sets those (the `resist` of the diffusion types and the
  `contact` R of their licon cuts) to 1 milliohm in a copy of the kit's extraction rules and keeps
  poly, li1, mcon, met1..met5 and the vias; the milliohm pieces are shorted by the split (ngspice's
  operating point does not converge with them). `full` keeps them: 2.5 % (ripple) and 3.6 %
  (lookahead) more S7 than `wire`, the twice-counted part.
- **What the R+C netlist changes.** The wiring R itself, with its capacitances as they are, moves
  S7 by 0.5 % for both adders (the same netlist with every R shorted). The rest of the change
  against the C-only figures is capacitance: Magic's R+C netlist carries 73 % (ripple) and 77 %
  (lookahead) more C than the same flat extraction without the R pass (338 against 196 fF, 478
  against 271 fF, every C of the adder summed): `extresist` spreads each cut net's capacitance,
  its coupling capacitances moved to the substrate on both sides, over the pieces, while
  `ext2spice` keeps the original capacitors of a net whose piece keeps the net's name (the
  behaviour reported in Magic's issue tracker as number 550). Dropping the pieces' C instead leaves too little (S7
  2.25 ns, 1.17 ns): neither is exact, so the R+C figures here are Magic's netlist as it is, a
  pessimistic bound on capacitance, and the C-only figures stay the report's.
