# The 8-bit adders at transistor level (specification S13)

Run: commit 5b85c3aeec01, 2026-12-17 (UTC), `make adders-sweep`.

Written by `make adders-sweep` (`scripts/adders/report.tcl md`) from the sweep's results (`BUILD/adders/sweep`, every row in adders_sweep.tsv); its wording since edited by hand (the project's terms, this note and the run line above; no figure changed), until the next `make adders-sweep` writes it again. `make test` (`tests/checks/55_adders.sh`) runs the named vectors (roles longest and named, below) at tt 1.8 V, ss 1.6 V and the lowest supplies stated here, and the list of figures not yet met (`reports/unmet.md`) takes the goals from it. Every figure and the plot here: the run of `make adders-sweep` of 2026-12-17, report written at commit 5b85c3aeec01.

## What is simulated

| adder | what |
|---|---|
| ripple-carry (ours) | ours, ripple-carry: eight ils_hd__fa_1 |
| carry-lookahead (ours) | ours, carry-lookahead from threshold cells |
| ripple-carry, lp cells (ours) | ours, ripple-carry from lp cells: eight ils_hd__falp_1 |
| carry-lookahead, lp cells (ours) | ours, carry-lookahead from lp cells (each cell of cla's lp twin) |
| kit RCA (kit SPICE) | kit RCA: eight sky130_fd_sc_hd__fa_1 from the kit SPICE netlist |
| kit RCA (kit layout extracted) | kit RCA, each fa_1 extracted from the kit's layout like ours (devices and C) |

- Our adders come from the routed block `flow/ils_adders` (its about.md gives the design): the merged `6_final.gds` extracted by Magic (`scripts/adders/extract.tcl`: devices and parasitic C, hierarchical, no R), then split into the two adders by connectivity (`scripts/adders/split.tcl`): each adder is what its own ports reach once the power nets are left out; every VPWR/VPB pin of its instances goes to its own supply, VGND/VNB to ground. A wiring capacitance between the two adders (they are placed side by side and interleave) stays in each with its far end at ground.
  `split rca: 9 instances (8xfa_1, 1xtielo_1), 202 nets, 1876 wiring C (286 across to other adders)`
  `split cla: 30 instances (10xtw22111_1, 1xha_1, 7xtw2111_1, 2xmaj3_1, 7xinv_1, 1xtielo_1, 1xtw211_1, 1xtiehi_1), 210 nets, 2355 wiring C (364 across to other adders)`
  `split rcalp: 9 instances (8xfalp_1, 1xtielo_1), 202 nets, 1960 wiring C (757 across to other adders)`
  `split clalp: 30 instances (1xhalp_1, 10xtw22111lp_1, 7xtw2111lp_1, 2xmaj3lp_1, 7xinvlp_1, 1xtielo_1, 1xtw211lp_1, 1xtiehi_1), 210 nets, 3056 wiring C (897 across to other adders)`
  `split: 0 instances in no adder, power pins only ()`
- Each adder has its own supply source (its energy and leakage are that source's); every output (S0..S7, COUT) is loaded by one kit inv_1 (kit SPICE) on a supply of its own, not counted. Inputs are ideal ramps (0.5 % of the window), the same for every adder; carry-in 0.
- ngspice 45, `combined/sky130.lib.spice`, method gear (the trapezoidal method rings in the supply current), gmin 1e-15, abstol 1e-15, the time step capped at 0.2 % of the window.
- **Settling time (the window)** is each adder's own and scales with the supply as a gate's C V / I: T(V) = 10 ns x (V / 1.8 V) x I(1.8 V) / I(V), I the smaller on-current of the 2-stacks of the adder's own devices (gates at the rail) at the corner: for each device type in the adder's extracted netlist (the subckts it reaches), a stack at the longest L and the narrowest W found there (`scripts/adders/lib.tcl`). Our standard adders and both kit RCAs have nfet_01v8 and pfet_01v8_hvt at W 0.42 L 0.15 only: their stacks and windows are the ones every adder had before the windows were per adder. Adders with different windows run in ngspice sessions of their own. Each state is held one window.
  At tt, rca, cla, kit, kitx (stacks nfet_01v8 W 0.42 L 0.15, pfet_01v8_hvt W 0.42 L 0.15): 1.800 V 10 ns, 1.600 V 13 ns, 1.200 V 39 ns, 0.900 V 310 ns, 0.600 V 23 us, 0.400 V 1.4 ms, 0.300 V 18 ms, 0.250 V 65 ms, 0.200 V 210 ms, 0.175 V 350 ms, 0.150 V 530 ms.
  At tt, rcalp (stacks nfet_01v8 W 0.42 L 0.18, pfet_01v8_hvt W 0.42 L 0.22): 1.800 V 10 ns, 1.600 V 14 ns, 1.200 V 48 ns, 0.900 V 620 ns, 0.600 V 62 us, 0.400 V 6.2 ms, 0.300 V 84 ms, 0.250 V 270 ms, 0.200 V 670 ms, 0.175 V 880 ms, 0.150 V 1 s.
  At tt, clalp (stacks nfet_01v8 W 0.42 L 0.18, pfet_01v8_hvt W 0.42 L 0.25): 1.800 V 10 ns, 1.600 V 14 ns, 1.200 V 51 ns, 0.900 V 760 ns, 0.600 V 84 us, 0.400 V 9.6 ms, 0.300 V 130 ms, 0.250 V 390 ms, 0.200 V 820 ms, 0.175 V 990 ms, 0.150 V 1.1 s.
  At ss, rca, cla, kit, kitx (stacks nfet_01v8 W 0.42 L 0.15, pfet_01v8_hvt W 0.42 L 0.15): 1.800 V 10 ns, 1.600 V 13 ns, 1.200 V 36 ns, 0.900 V 220 ns, 0.600 V 7.6 us, 0.400 V 230 us, 0.300 V 2.1 ms, 0.250 V 6.6 ms, 0.200 V 20 ms, 0.175 V 33 ms, 0.150 V 54 ms.
  At ss, rcalp (stacks nfet_01v8 W 0.42 L 0.18, pfet_01v8_hvt W 0.42 L 0.22): 1.800 V 10 ns, 1.600 V 13 ns, 1.200 V 39 ns, 0.900 V 260 ns, 0.600 V 9.4 us, 0.400 V 350 us, 0.300 V 6.9 ms, 0.250 V 30 ms, 0.200 V 120 ms, 0.175 V 220 ms, 0.150 V 350 ms.
  At ss, clalp (stacks nfet_01v8 W 0.42 L 0.18, pfet_01v8_hvt W 0.42 L 0.25): 1.800 V 10 ns, 1.600 V 13 ns, 1.200 V 40 ns, 0.900 V 280 ns, 0.600 V 10 us, 0.400 V 340 us, 0.300 V 6.4 ms, 0.250 V 28 ms, 0.200 V 110 ms, 0.175 V 200 ms, 0.150 V 320 ms.
- **Correct**: at the end of every window each sum bit and the carry out is within 10 % of the rail A + B wants; a transient passes for an adder when every state of the sequence does. **The sweep** (`scripts/adders/sweep.tcl`): the static levels at every 25 mV step from the top down (one DC sweep a state, every state of the sequence, every adder: seconds), and the transient (minutes a supply) at the top with every vector, at 0.6 V (tt) and 0.3 V, and at each adder's lowest supply with right static levels and 25 mV either side. **The lowest supply** of an adder is the lowest supply L at which the transient ran and passed, with every transient above it passing and the static levels right at every 25 mV step from the top down to L.
- **Delay**: from the inputs' 50 % point to the output's last 50 % crossing in the window; **settle**: to the last time any output is outside 10 % of the rail it ends at (the worst vector is the one with the largest settle).
- **Energy per addition**: VDD times the charge the adder's supply gives over the window of that addition (its inputs changing, the outputs settling, the rest of the window's hold), leakage over the window included. Below about 0.3 V the window's leakage is most of it, so the tables also give it less the standby leakage of the new state times the window (the switching energy alone).
- **Standby leakage**: the adder's supply current in a DC operating point (`.op`) of each of the sequence's 8 input states, mean over the states (a leakage op whose Newton iteration fails falls back to gmin stepping; its output levels are checked against the state).

The vector sequence (each state from the one before; make test runs states 0 to 6, the sweep runs them below the nominal supply, and all at the nominal one):

| state | A + B | role |
|---|---|---|
| 0 | 11111111 + 00000000 (start) | init |
| 1 | 11111111 + 00000001 (longest carry) | longest |
| 2 | 10101010 + 01010101 | named |
| 3 | 00000000 + 00000000 | named |
| 4 | 00000000 + 00000001 | setup |
| 5 | 11111111 + 11111111 | named |
| 6 | 10101010 + 01010101 after 11111111 + 11111111 (falling carry) | candidate |
| 7 | 11111111 + 00000001 after 10101010 + 01010101 | candidate |
| 8 | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) | candidate |
| 9 | 00000000 + 11111111 | setup |
| 10 | 00000001 + 11111111 (longest carry, operands swapped) | candidate |
| 11 | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) | candidate |

## At tt 25 C 1.8 V and ss 100 C 1.6 V

| corner | adder | correct | S7, longest carry | COUT, longest carry | worst vector (settle) | energy, longest carry | energy, mean of the 4 named vectors | standby leakage (min..max over states) |
|---|---|---|---|---|---|---|---|---|
| tt 1.8 V | ripple-carry (ours) | yes | 3.23 ns | 2.75 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (6.63 ns) | 616 fJ | 536 fJ | 63.6 pA (32.3 pA..132 pA) |
| tt 1.8 V | carry-lookahead (ours) | yes | 1.32 ns | 969 ps | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (2.37 ns) | 427 fJ | 432 fJ | 63.3 pA (34.8 pA..120 pA) |
| tt 1.8 V | ripple-carry, lp cells (ours) | yes | 4.95 ns | 4.6 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (6.43 ns) | 786 fJ | 709 fJ | 2.09 pA (1.26 pA..3.8 pA) |
| tt 1.8 V | carry-lookahead, lp cells (ours) | yes | 2.17 ns | 1.77 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (2.69 ns) | 489 fJ | 502 fJ | 4.17 pA (1.37 pA..11 pA) |
| tt 1.8 V | kit RCA (kit SPICE) | yes | 1.03 ns | 879 ps | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) (2.07 ns) | 156 fJ | 159 fJ | 35.9 pA (25.7 pA..55.1 pA) |
| tt 1.8 V | kit RCA (kit layout extracted) | yes | 1.74 ns | 1.52 ns | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) (3.49 ns) | 266 fJ | 258 fJ | 35.1 pA (24.7 pA..54.3 pA) |
| ss 1.6 V | ripple-carry (ours) | yes | 5.53 ns | 4.61 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (11.5 ns) | 488 fJ | 425 fJ | 136 pA (109 pA..163 pA) |
| ss 1.6 V | carry-lookahead (ours) | yes | 2.24 ns | 1.61 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (4.08 ns) | 337 fJ | 340 fJ | 162 pA (125 pA..178 pA) |
| ss 1.6 V | ripple-carry, lp cells (ours) | yes | 8.79 ns | 8.16 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (10.6 ns) | 622 fJ | 560 fJ | 113 pA (106 pA..121 pA) |
| ss 1.6 V | carry-lookahead, lp cells (ours) | yes | 3.84 ns | 3.15 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (4.47 ns) | 387 fJ | 396 fJ | 129 pA (102 pA..161 pA) |
| ss 1.6 V | kit RCA (kit SPICE) | yes | 1.71 ns | 1.44 ns | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) (3.5 ns) | 122 fJ | 124 fJ | 34.6 pA (14.4 pA..59.5 pA) |
| ss 1.6 V | kit RCA (kit layout extracted) | yes | 2.94 ns | 2.54 ns | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) (6.05 ns) | 211 fJ | 204 fJ | 80.4 pA (65.9 pA..101 pA) |

## The lowest supply

| corner | adder | lowest passing supply | below it | window there | S7 there | energy there (less leakage) | standby leakage there |
|---|---|---|---|---|---|---|---|
| tt | ripple-carry (ours) | **0.150 V** | 0.125 V fails: 11111111 + 00000001 (longest carry): s5 s6 s7 cout wrong; 10101010 + 01010101: s0 s1 s2 s3 s4 s5 s6 s7 wrong | 530 ms | 459 ms | 21.9 fJ (2.33 fJ) | 0.213 pA |
| tt | carry-lookahead (ours) | **0.150 V** | 0.125 V fails: 11111111 + 00000001 (longest carry): cout wrong; 10101010 + 01010101: s0 s1 s2 s3 s4 s5 s6 s7 wrong | 530 ms | 160 ms | 28.4 fJ (4.12 fJ) | 0.318 pA |
| tt | ripple-carry, lp cells (ours) | **0.675 V** | 0.650 V fails: 10101010 + 01010101: s7 wrong; 10101010 + 01010101 after 11111111 + 11111111 (falling carry): s7 wrong | 17 us | 9.49 us | 90.6 fJ (90.6 fJ) | 0.224 pA |
| tt | carry-lookahead, lp cells (ours) | **0.225 V** | 0.200 V fails: 11111111 + 00000001 (longest carry): s6 wrong; 00000000 + 00000000: s6 s7 wrong | 600 ms | 438 ms | 25 fJ (6.78 fJ) | 0.119 pA |
| tt | kit RCA (kit SPICE) | **0.175 V** | 0.150 V fails: 11111111 + 00000001 (longest carry): s3 s4 s5 s6 s7 cout wrong; 10101010 + 01010101: s0 s1 s2 s3 s4 s5 s6 s7 wrong | 350 ms | 64.4 ms | 57.2 fJ (0.409 fJ) | 0.907 pA |
| ss | ripple-carry (ours) | **0.275 V** | 0.250 V fails: 11111111 + 00000001 (longest carry): s1 s2 s3 s4 s5 s6 s7 wrong; 10101010 + 01010101: s0 s2 s4 s6 wrong | 3.7 ms | 2.67 ms | 122 fJ (7.7 fJ) | 103 pA |
| ss | carry-lookahead (ours) | **0.275 V** | 0.250 V: the transient passes, but a static level is wrong (00000001 + 11111111: cout 0.223 V) | 3.7 ms | 1.03 ms | 132 fJ (6.93 fJ) | 105 pA |
| ss | ripple-carry, lp cells (ours) | **0.700 V** | 0.675 V fails: 10101010 + 01010101: s7 wrong; 10101010 + 01010101 after 11111111 + 11111111 (falling carry): s7 wrong | 2.4 us | 1.67 us | 102 fJ (102 fJ) | 111 pA |
| ss | carry-lookahead, lp cells (ours) | **0.450 V** | 0.425 V fails: 11111111 + 00000001 (longest carry): s6 s7 wrong | 130 us | 117 us | 32.9 fJ (23.7 fJ) | 124 pA |
| ss | kit RCA (kit SPICE) | **0.175 V** | 0.150 V fails: 11111111 + 11111111: s1 s2 s3 s4 s5 s6 s7 wrong | 33 ms | 7.49 ms | 45.8 fJ (2.83 fJ) | 6.99 pA |

The lowest supply with right static levels (every state of the sequence, one DC sweep a state, every 25 mV step; the transient's window cannot make up for a wrong static level):

| corner | ripple-carry (ours) | carry-lookahead (ours) | ripple-carry, lp cells (ours) | carry-lookahead, lp cells (ours) | kit RCA (kit SPICE) | kit RCA (kit layout extracted) |
|---|---|---|---|---|---|---|
| tt | 0.150 V (11111111 + 00000000: s0 0.101 V at 0.125 V) | 0.150 V (11111111 + 00000000: s0 0.105 V at 0.125 V) | 0.200 V (11111111 + 00000000: s0 0.153 V at 0.175 V) | 0.200 V (00000000 + 00000000: s1 0.131 V at 0.175 V) | 0.175 V (11111111 + 00000000: s0 0.113 V at 0.150 V) | 0.150 V (11111111 + 00000000: s0 0.104 V at 0.125 V) |
| ss | 0.275 V (11111111 + 00000001: s1 0.032 V at 0.250 V) | 0.275 V (00000001 + 11111111: cout 0.223 V at 0.250 V) | 0.325 V (00000000 + 00000000: s0 0.135 V at 0.300 V) | 0.325 V (11111111 + 00000001: s3 0.296 V at 0.300 V) | 0.175 V (11111111 + 11111111: s1 0.110 V at 0.150 V) | 0.225 V (11111111 + 00000000: s0 0.177 V at 0.200 V) |

## Beside the kit RCA and a user's figures

The column "a user (kit RCA)" is what a new user measured on the kit RCA (eight kit fa_1 from the kit SPICE, each output loaded by an inv_1). Measured here:

| figure | a user (kit RCA) | ripple-carry (ours) | carry-lookahead (ours) | ripple-carry, lp cells (ours) | carry-lookahead, lp cells (ours) | kit RCA (kit SPICE) | kit RCA (kit layout extracted) |
|---|---|---|---|---|---|---|---|
| S7 at 1.8 V, tt | 1.04 ns | 3.23 ns | 1.32 ns | 4.95 ns | 2.17 ns | 1.03 ns | 1.74 ns |
| S7 at 0.6 V, tt | 2.02 us | 8.46 us | 3.57 us | fails | 40.2 us | 1.94 us | - |
| S7 at the adder's lowest supply, tt | - | 459 ms | 160 ms | 9.49 us | 438 ms | 64.4 ms | - |
| energy per addition at 1.8 V, tt | 230 fJ | 616 fJ | 427 fJ | 786 fJ | 489 fJ | 156 fJ | 266 fJ |
| energy per addition at 0.6 V, tt | - | 61.1 fJ | 41.4 fJ | fails | 43.7 fJ | 13.2 fJ | - |
| energy per addition at the adder's lowest supply, tt | - | 21.9 fJ | 28.4 fJ | 90.6 fJ | 25 fJ | 57.2 fJ | - |
| standby leakage, tt 1.8 V | 44 pA | 63.6 pA | 63.3 pA | 2.09 pA | 4.17 pA | 35.9 pA | 35.1 pA |
| standby leakage, ss 100 C 1.6 V | - | 136 pA | 162 pA | 113 pA | 129 pA | 34.6 pA | 80.4 pA |
| correct down to, tt | 0.175 V | 0.150 V | 0.150 V | 0.675 V | 0.225 V | 0.175 V | 0.150 V (static levels) |
| correct down to, ss 100 C | 0.16 V | 0.275 V | 0.275 V | 0.700 V | 0.450 V | 0.175 V | 0.225 V (static levels) |

## The lp adders

The two adders again, each cell its lp twin (flow/ils_adders/about.md, "The lp adders"; the tie cells are the standard tielo_1/tiehi_1: the library has no lp tie). Their goals (cells/targets.tcl, adders_lp_*): standby leakage at most 0.25x the kit RCA's at tt 25 C 1.8 V and 0.5x at ss 100 C 1.6 V, against the kit RCA extracted from the kit's layout like ours (the reference the lp cells' own goals take, `kit RCA (kit layout extracted)` here), and correct at 0.175 V or lower at tt. Beside them the standard adders and the kit SPICE netlist's RCA:

| figure | ripple-carry (ours) | carry-lookahead (ours) | ripple-carry, lp cells (ours) | carry-lookahead, lp cells (ours) | kit RCA (kit SPICE) |
|---|---|---|---|---|---|
| standby leakage / the kit RCA extracted's (35.1 pA), tt 1.8 V | 1.815x | 1.805x | 0.060x | 0.119x | 1.023x |
| standby leakage / the kit RCA extracted's (80.4 pA), ss 1.6 V | 1.694x | 2.009x | 1.406x | 1.605x | 0.431x |
| lowest passing supply, tt (25 mV steps) | 0.150 V | 0.150 V | 0.675 V | 0.225 V | 0.175 V |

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

## Longest-carry S7 delay over the supply (tt)

| supply | windows (each adder's own) | ripple-carry (ours) | carry-lookahead (ours) | ripple-carry, lp cells (ours) | carry-lookahead, lp cells (ours) | kit RCA (kit SPICE) | kit RCA (kit layout extracted) | lookahead / ripple | lp lookahead / lp ripple |
|---|---|---|---|---|---|---|---|---|---|
| 1.800 V | 10 ns | 3.23 ns | 1.32 ns | 4.95 ns | 2.17 ns | 1.03 ns | 1.74 ns | 0.41 | 0.44 |
| 1.200 V | 48 ns | - | - | 19 ns | - | - | - | - | - |
| 0.900 V | 620 ns | - | - | 257 ns | - | - | - | - | - |
| 0.675 V | 17 us | - | - | 9.49 us | - | - | - | - | - |
| 0.600 V | 23 us, 62 us, 84 us | 8.46 us | 3.57 us | fails | 40.2 us | 1.94 us | - | 0.42 | - |
| 0.300 V | 18 ms, 84 ms, 130 ms | 10.8 ms | 4.16 ms | fails | 74.8 ms | 2.46 ms | - | 0.38 | - |
| 0.225 V | 120 ms, 450 ms, 600 ms | 73.1 ms | 27.2 ms | fails | 438 ms | 16.8 ms | - | 0.37 | - |
| 0.200 V | 210 ms, 670 ms, 820 ms | 136 ms | 49.7 ms | fails | fails | 32 ms | - | 0.37 | - |
| 0.175 V | 350 ms, 880 ms, 990 ms | 250 ms | 89.5 ms | fails | fails | 64.4 ms | - | 0.36 | - |
| 0.150 V | 530 ms | 459 ms | 160 ms | - | - | fails | - | 0.35 | - |
| 0.125 V | 700 ms | fails | fails | - | - | fails | - | - | - |

Standby leakage over the supply (tt, mean of the states; the goals, half the kit RCA's for ours and 0.25x the kit RCA extracted's for the lp adders, are judged at 1.8 V):

| supply | ripple-carry (ours) | carry-lookahead (ours) | ripple-carry, lp cells (ours) | carry-lookahead, lp cells (ours) | kit RCA (kit SPICE) | ripple / kit | lookahead / kit | lp ripple / kit | lp lookahead / kit |
|---|---|---|---|---|---|---|---|---|---|
| 1.800 V | 63.6 pA | 63.3 pA | 2.09 pA | 4.17 pA | 35.9 pA | 1.77x | 1.76x | 0.06x | 0.12x |
| 1.200 V | - | - | 0.289 pA | - | - | - | - | - | - |
| 0.900 V | - | - | 0.194 pA | - | - | - | - | - | - |
| 0.750 V | - | - | 0.15 pA | - | - | - | - | - | - |
| 0.675 V | - | - | 0.224 pA | - | - | - | - | - | - |
| 0.650 V | - | - | 0.163 pA | - | - | - | - | - | - |
| 0.625 V | - | - | 0.225 pA | - | - | - | - | - | - |
| 0.600 V | 0.458 pA | 0.737 pA | 0.172 pA | 0.198 pA | 1.2 pA | 0.38x | 0.61x | 0.14x | 0.17x |
| 0.300 V | 0.292 pA | 0.45 pA | 0.116 pA | 0.129 pA | 1.02 pA | 0.29x | 0.44x | 0.11x | 0.13x |
| 0.225 V | 0.246 pA | 0.382 pA | 0.103 pA | 0.119 pA | 0.964 pA | 0.25x | 0.40x | 0.11x | 0.12x |
| 0.200 V | 0.233 pA | 0.361 pA | 0.0901 pA | 0.111 pA | 0.94 pA | 0.25x | 0.38x | 0.10x | 0.12x |
| 0.175 V | 0.22 pA | 0.332 pA | 0.0852 pA | 0.0933 pA | 0.907 pA | 0.24x | 0.37x | 0.09x | 0.10x |
| 0.150 V | 0.213 pA | 0.318 pA | - | - | 0.844 pA | 0.25x | 0.38x | - | - |
| 0.125 V | 0.206 pA | 0.305 pA | - | - | 0.692 pA | 0.30x | 0.44x | - | - |

Every supply of the sweep, both corners, with energy and leakage: adders_sweep.tsv.

## With R (the block extracted with its wiring resistance)

The routed block extracted again by Magic with R as well as C (`scripts/adders/extract.sh BUILD ils_adders wire`, `extract.tcl` with `ILS_R=wire`: flattened first, `extract do resistance`, `extresist tolerance 10`, `ext2spice extresist on`, the diffusion and licon R left to the kit's FET models), split the same way (`split.tcl`: a net is the nodes its resistors join; the power nets' R shorted, each adder on its own ideal supply as above; R under 1 ohm shorted), simulated on the same bench with the longest carry alone (from its previous state), the step cap as the sweep's. C-only: the sweep's figures at the same corner and supply (every row: adders_rc.tsv). At the lowest supplies the wiring R is nothing against the devices' resistance: what moves there is the R+C netlist's capacitance (below).

  `split rca: 322 instances (161xpfet_01v8_hvt, 161xnfet_01v8), 202 nets, 811 wiring R (265 under 1.0 ohm shorted), 1659 wiring C (98 across to other adders)`
  `split cla: 380 instances (190xpfet_01v8_hvt, 190xnfet_01v8), 210 nets, 1047 wiring R (383 under 1.0 ohm shorted), 2092 wiring C (160 across to other adders)`
  `split rcalp: 322 instances (161xpfet_01v8_hvt, 161xnfet_01v8), 202 nets, 820 wiring R (258 under 1.0 ohm shorted), 1698 wiring C (237 across to other adders)`
  `split clalp: 380 instances (190xpfet_01v8_hvt, 190xnfet_01v8), 210 nets, 1093 wiring R (376 under 1.0 ohm shorted), 2326 wiring C (329 across to other adders)`
  `split: 0 instances in no adder, power pins only (), 15375 power-net R shorted`

| corner | supply | adder | passes C / R+C | S7 C | S7 R+C | COUT C | COUT R+C | energy C | energy R+C | S7 R+C / C | energy R+C / C | ngspice with R |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.800 V | ripple-carry (ours) | yes / yes | 3.23 ns | 3.41 ns | 2.75 ns | 2.98 ns | 616 fJ | 682 fJ | 1.056 | 1.108 | 53.2 s |
| tt | 1.800 V | carry-lookahead (ours) | yes / yes | 1.32 ns | 1.52 ns | 969 ps | 1.13 ns | 427 fJ | 520 fJ | 1.15 | 1.218 | 53.2 s |
| tt | 1.800 V | ripple-carry, lp cells (ours) | yes / yes | 4.95 ns | 5.21 ns | 4.6 ns | 4.87 ns | 786 fJ | 868 fJ | 1.052 | 1.105 | 53.2 s |
| tt | 1.800 V | carry-lookahead, lp cells (ours) | yes / yes | 2.16 ns | 2.5 ns | 1.77 ns | 2.04 ns | 489 fJ | 585 fJ | 1.154 | 1.197 | 53.2 s |
| tt | 0.675 V | ripple-carry, lp cells (ours) | yes / yes | 9.49 us | 11.2 us | 8.52 us | 10.3 us | 90.6 fJ | 102 fJ | 1.175 | 1.121 | 7.7 s |
| tt | 0.225 V | carry-lookahead, lp cells (ours) | yes / no | 438 ms | 557 ms | 339 ms | 444 ms | 25 fJ | 24.4 fJ | 1.27 | 0.977 | 14.0 s |
| tt | 0.150 V | ripple-carry (ours) | yes / no | 459 ms | 513 ms | 431 ms | 487 ms | 21.9 fJ | 21.9 fJ | 1.119 | 1.001 | 23.1 s |
| tt | 0.150 V | carry-lookahead (ours) | yes / yes | 160 ms | 196 ms | 148 ms | 183 ms | 28.4 fJ | 28.7 fJ | 1.224 | 1.011 | 23.1 s |
| ss | 1.600 V | ripple-carry (ours) | yes / yes | 5.53 ns | 5.71 ns | 4.61 ns | 4.89 ns | 488 fJ | 539 fJ | 1.033 | 1.105 | 53.3 s |
| ss | 1.600 V | carry-lookahead (ours) | yes / yes | 2.24 ns | 2.53 ns | 1.61 ns | 1.86 ns | 337 fJ | 411 fJ | 1.131 | 1.219 | 53.3 s |
| ss | 1.600 V | ripple-carry, lp cells (ours) | yes / yes | 8.79 ns | 9.11 ns | 8.16 ns | 8.51 ns | 622 fJ | 685 fJ | 1.037 | 1.102 | 53.3 s |
| ss | 1.600 V | carry-lookahead, lp cells (ours) | yes / yes | 3.84 ns | 4.39 ns | 3.15 ns | 3.59 ns | 388 fJ | 463 fJ | 1.143 | 1.196 | 53.3 s |
| ss | 0.700 V | ripple-carry, lp cells (ours) | yes / yes | 1.67 us | 1.86 us | 1.51 us | 1.73 us | 102 fJ | 114 fJ | 1.119 | 1.109 | 8.2 s |
| ss | 0.450 V | carry-lookahead, lp cells (ours) | yes / no | 117 us | - | 91.2 us | 112 us | 33 fJ | 36.1 fJ | - | 1.095 | 13.1 s |
| ss | 0.275 V | ripple-carry (ours) | yes / yes | 2.67 ms | 2.49 ms | 2.31 ms | 2.15 ms | 122 fJ | 124 fJ | 0.934 | 1.014 | 20.4 s |
| ss | 0.275 V | carry-lookahead (ours) | yes / yes | 1.03 ms | 1.08 ms | 900 us | 943 us | 132 fJ | 134 fJ | 1.054 | 1.015 | 20.4 s |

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

## The paper's figures (reported only)

The paper (section 6, Fig. 10) simulates the longest carry, 11111111 + 00000001, in its 0.35 um process at a monitor current of 10 nA (about 0.6 V, as the user reads it): S7 after 5.1 us for its ripple-carry adder and 3.4 us for its lookahead adder, with 9 and 5 threshold gates from X0, Y0 to S7 (ours: 10 and 4, flow/ils_adders/about.md; their lp twins the same). Beside them, ours at tt 0.6 V: ripple-carry 8.46 us, lookahead 3.57 us; from lp cells, ripple-carry fails, lookahead 40.2 us. Different process, device sizes and supply definition: no figure here is judged against the paper's.

## Waveforms

S0..S7 and COUT of our adders on the longest carry, at tt 1.8 V (all 4) and, for the standard pair and the lp pair, at the lowest supply at which both of the pair pass, or each at its own where the sweep found them apart (0.150 V (rca and cla), 0.675 V (rcalp), 0.225 V (clalp)), as the paper's Fig. 10 (drawn by scripts/adders/report.tcl in ImageMagick's vector format, PNG by its convert; the waveforms stay in BUILD/adders/sweep; the run of `make adders-sweep` of 2026-12-17, report written at commit 5b85c3aeec01):

![longest-carry waveforms](adders_waves.png)

## Time

The sweep: 32 supplies at two corners, ngspice analysis 9477 s in all (two sessions at once).

**The step cap.** The kit RCA's S7 at tt 1.8 V with the time step capped at 0.05 % of the
window (5 ps): 1.011 ns; at the sweep's 0.2 % (20 ps): 1.027 ns (+1.6 %); at make test's 0.4 %
(40 ps): 1.051 ns (+4 %); ours move less (ripple-carry 3.156 -> 3.179 ns, lookahead 1.323 ->
1.328 ns from 0.2 to 0.4 %). Pass or fail, the leakage (.op) and the lookahead/ripple ratio do
not depend on it.

**make test** (`tests/checks/55_adders.sh`, measured on cores 2 and 3 with
`taskset -c 2,3`, other jobs on the machine, load average about 12): extraction of the block
15 s, then four sessions two at a time (tt 1.8 V the named vectors, rca + cla + kit; tt 0.150 V
the named vectors, rca + cla; the static levels at tt, every 25 mV; ss 1.6 V the longest carry
and the leakage) 231 s; **250 s wall, 255 s CPU** in all, 8 checks. The two cores were shared
(CPU time about equal to wall time: one core's worth), so on two free cores it should take
about 130 to 190 s: at or over the 3 minutes given to it. The full sweep (make adders-sweep):
the tt corner 31 minutes, ss 25, two at once, on cores 2-7 shared with other jobs.

**make test with R** (the same file's last part, measured on cores 4 and 5, load average about
8, the cores shared): the R extraction (6 s), split (2 s) and netlists, then the longest carry
with R at tt 1.8 V and at 0.150 V, two sessions at once (ngspice 46 and 51 s): **81 s wall**;
the whole file 359 s wall, 350 s CPU, 14 checks. With the two sweep sessions on the same two
cores the R part took 170 s. `make adders-rc`: the two corners at once, 183 s (tt) and 165 s
(ss) of ngspice, about 4 minutes wall, on the same cores.

**make test with the lp adders** (`tests/checks/55_adders.sh` at the lp adders' commit,
2026-12-18, run by hand with tests/run.sh's slot broker on 2 slots, `taskset -c 4,5`; cores 6
and 7 ran the same file as it was before the lp adders, on the same routed block, at the same
time; cores 0 to 3 busy with other work): **620 s wall** (23 passed, 2 failed), against
**257 s** for the file before them (15 passed, 1 failed): **363 s added** on 2 cores. By session
(wall s, before -> after): tt 1.8 V 92 -> 252 (rcalp, clalp, kitx added), ss 1.6 V 63 -> 164,
static levels at tt 38 -> 114 (ngspice), R at 1.8 V 41 -> 102; new: tt 1.050 V 31 and
0.725 V 41 (the lp adders' stated lowest supplies), the steps below 29 and 37 (their static
levels are right there, so a transient must fail), with R at 1.050 and 0.725 V 15 and 21. The
two failures are the with-R checks at the stated lowest supplies: our ripple-carry adder at
tt 0.150 V (its longest carry settles 0.528 s into the 0.53 s window with the re-routed
block's R; it failed in the file before the lp adders too, on the same block) and the lp
lookahead at 0.725 V.

**make test with per-adder windows** (`tests/checks/55_adders.sh` at the commit of this
report's per-adder windows, 2026-12-18, run by hand with tests/run.sh's slot broker on 2 slots,
`taskset -c 4,5`, cores 6 and 7 running other ngspice work): **440 s wall**, 27 passed, 0
failed (against 620 s with the lp adders before, 257 s without them: 183 s added). The lp
adders run their longest carry alone at tt 1.8 V and at their stated lowest supplies, and
their and the kit RCA extracted's leakage by .op alone at tt 1.8 V and ss 1.6 V (the states
of the session). By session (wall s): tt 1.8 V 136, ss 1.6 V 90, static levels at tt 106,
tt 0.150 V 63, 0.675 V 16, 0.225 V 24, the steps below 26 and 35, tt 0.6 V 36; with R
1.8 V 103, at the stated lowest supplies 38, 17 and 22. The with-R longest carry at the
stated lowest supplies is recorded (BUILD/adders/sim/rc_lowest.tsv; reports/unmet.md,
adders_rc_lowest): in that run our ripple-carry adder at 0.150 V (settles 0.5275 s into
0.53 s) and the lp lookahead at 0.225 V (0.597 s into 0.6 s) fail with R, the lp
ripple-carry at 0.675 V and our lookahead at 0.150 V pass.
