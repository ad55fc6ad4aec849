Why the figures differ (written from the measurements above; `scripts/adders/report_notes.md`):

- **Kit RCA, S7 at 1.8 V**: the kit SPICE chain here gives the user's figure (1.03 ns against
  1.04 ns): same netlist, same load; the step cap and the ramps account for the rest. The same
  chain extracted from the kit's own layout (devices and wiring C inside each fa_1) is about 1.7x
  slower: the kit netlist has no parasitic capacitance at all. Our adders carry their cells' and
  the block's wiring C, so the like-for-like reference for our delay and energy is the extracted
  column, not the kit netlist's.
- **Kit RCA, energy per addition**: 156 fJ here against the user's 230 fJ. Here only the adder's
  own supply is counted, over one window; the nine load inverters are on a supply of their own and
  the inputs are ideal sources. Counting the load inverters' switching (and the drivers of the
  inputs' gate charge) as well gives more; the user does not say what the 230 fJ counts.
- **Kit RCA, standby leakage**: 35.9 pA, the mean over the bench's 8 input states (25.7 to
  55.1 pA by state) of the adder's supply alone; the user's 44 pA is within that range, and the
  nine load inverters (0.82 pA each, reports/sim.md) would add about 7 pA to a measurement that
  counts them.
- **Kit RCA, lowest supply**: its static levels are right down to 0.175 V at tt, as the user
  found; at ss 100 C this bench steps by 25 mV, so the user's 0.16 V falls between our 0.175 V
  and 0.150 V.
- **Our ripple-carry adder is about 3x slower than the kit's netlist (1.8x its extracted
  layout)**: in our fa_1 (cells/ils_hd__fa_1.sch) the carry Cb = MAJI(A, B, CIN) pulls up
  through two minimum hvt pfets in series (W 0.42), and Cb drives six gates (the COUT inverter
  and the Mb stage); COUT drives four gates of the cell's own SUM stage besides the next bit's
  six CIN gates. A falling carry waits on those series pfets, so the falling ripple (11111111 +
  00000000 after 11111111 + 00000001) is the worst vector for both RCAs, about twice the rising
  one for ours.
- **Energy**: our fa_1 has 40 transistors against the kit's 28, the block adds its routing, and
  a carry through a bit switches Cb, COUT, Mb and SUM.
- **Leakage**: at tt 1.8 V both our adders leak about 1.8x the kit RCA (mean of the states),
  so the goal of half is missed there; at 0.6 V and below the order turns: the ripple-carry adder
  leaks 0.38x the kit RCA at 0.6 V and 0.25x at 0.2 V, the lookahead 0.62x and 0.39x (the table
  above). At 1.8 V the off current of our cells' many minimum hvt pfets grows with the drain
  voltage (GIDL into VPB, toolchain notes) where the kit's fa_1 has fewer such devices; at the
  supplies the adders are for, their stacks leak less. The kit layout extracted like ours leaks
  about as its netlist at tt, so the gap at 1.8 V is not the extraction's.
- **Our adders at ss 100 C** keep their static levels only down to 0.275 V, where the kit layout
  extracted keeps them to 0.225 V and the kit netlist to 0.175 V: at 100 C the junction and off
  currents of our minimum-width series pfets against their on-current set the level; part of the
  kit netlist's margin is its missing junction leakage.
  At ss 100 C 1.6 V our adders leak about 4x the kit netlist's RCA (139 and 168 pA against
  35 pA), which at 100 C lacks the junction leakage our extraction has (toolchain notes: the kit
  netlist reads 45-59 % low at ss 100 C against its own layout extracted).
- **The lp adders** (the same two netlists, each cell its lp twin; measured by this sweep,
  `make adders-sweep` at the commit named above, 2026-12-17/18): at tt 1.8 V they leak 2.09 pA
  (ripple-carry) and 4.17 pA (lookahead), 0.060x and 0.119x the kit RCA extracted like ours
  (35.1 pA; 0.058x and 0.116x the kit netlist's), within the goal of 0.25x; at ss 100 C 1.6 V
  113 and 129 pA, 1.41x and 1.60x the kit RCA extracted (80.4 pA), far over the goal of 0.5x,
  as their cells are (falp_1 alone is 1.29x the kit fa_1 extracted at ss, cells/cells.tcl): at
  100 C the leakage is the drains' junctions, and the lp cells keep the kit's drain shapes at
  wider pfets. At 1.8 V they are 1.5x (ripple-carry, S7 4.95 ns) and 1.6x (lookahead, 2.17 ns)
  slower than our standard pair and take 1.3x and 1.1x its energy.
- **Their windows are their own.** Each adder's window scales with the on-current of the
  2-stacks of its own devices (the longest L and narrowest W of each device type in its
  netlist): for the lp ripple-carry adder nfet_01v8 W 0.42 L 0.18 and pfet_01v8_hvt W 0.42
  L 0.22, for the lp lookahead L 0.18 and L 0.25 (the narrowest pfet, W 0.42, is the standard
  tie cell's); at tt 0.6 V that is 62 us and 84 us against the standard adders' 23 us, at
  0.3 V 84 ms and 130 ms against 18 ms. With the windows of the standard devices (before
  2026-12-18) the lp adders passed only down to 1.050 V (ripple-carry) and 0.725 V (lookahead)
  at tt; with their own, the lowest supplies are the ones in the table above. The goal of
  0.175 V is judged there (reports/unmet.md).
- **OpenSTA at 0.6 V** (`scripts/adders/sta_lv.tcl`, adders_sta_lv) covers the standard
  adders (rca, cla) only: lib/ils_hd__tt_025C_0v60.lib is held against the bench's delay of
  those two; the lp adders are not part of that comparison.
