# The 8-bit adders at transistor level (issue 19)

Written by `make adders-sweep` (`scripts/adders/report.tcl md`) from the sweep's results (`BUILD/adders/sweep`, every row in adders_sweep.tsv); never edited by hand. `make test` (`tests/checks/55_adders.sh`) runs the issue's vectors at tt 1.8 V, ss 1.6 V and the lowest supplies stated here, and the list of figures not yet met (`reports/unmet.md`) takes the goals from it.

## What is simulated

| adder | what |
|---|---|
| ripple-carry (ours) | ours, ripple-carry: eight ils_hd__fa_1 |
| carry-lookahead (ours) | ours, carry-lookahead from threshold cells |
| kit RCA (kit SPICE) | kit RCA: eight sky130_fd_sc_hd__fa_1 from the kit SPICE netlist |
| kit RCA (kit layout extracted) | kit RCA, each fa_1 extracted from the kit's layout like ours (devices and C) |

- Our adders come from the routed block `flow/ils_adders` (its about.md gives the design): the merged `6_final.gds` extracted by Magic (`scripts/adders/extract.tcl`: devices and parasitic C, hierarchical, no R), then split into the two adders by connectivity (`scripts/adders/split.tcl`): each adder is what its own ports reach once the power nets are left out; every VPWR/VPB pin of its instances goes to its own supply, VGND/VNB to ground. A wiring capacitance between the two adders (they are placed side by side and interleave) stays in each with its far end at ground.
  `split rca: 9 instances (8xfa_1, 1xtielo_1), 202 nets, 1385 wiring C (224 across to the other adder)`
  `split cla: 30 instances (10xtw22111_1, 1xha_1, 7xtw2111_1, 2xmaj3_1, 7xinv_1, 1xtielo_1, 1xtw211_1, 1xtiehi_1), 210 nets, 2196 wiring C (224 across to the other adder)`
  `split: 0 instances in neither adder, power pins only ()`
- Each adder has its own supply source (its energy and leakage are that source's); every output (S0..S7, COUT) is loaded by one kit inv_1 (kit SPICE) on a supply of its own, not counted. Inputs are ideal ramps (0.5 % of the window), the same for every adder; carry-in 0.
- ngspice 45, `combined/sky130.lib.spice`, method gear (the trapezoidal method rings in the supply current), gmin 1e-15, abstol 1e-15, the time step capped at 0.2 % of the window.
- **Settling time (the window)** scales with the supply as a gate's C V / I: T(V) = 10 ns x (V / 1.8 V) x I(1.8 V) / I(V), I the on-current of the slower of an nfet and an hvt pfet 2-stack (W 0.42, L 0.15, gates at the rail) at the corner. Each state is held one window.
  At tt: 1.800 V 10 ns, 1.600 V 13 ns, 1.200 V 39 ns, 0.900 V 310 ns, 0.600 V 23 us, 0.400 V 1.4 ms, 0.300 V 18 ms, 0.250 V 65 ms, 0.200 V 210 ms, 0.175 V 350 ms, 0.150 V 530 ms.
  At ss: 1.800 V 10 ns, 1.600 V 13 ns, 1.200 V 36 ns, 0.900 V 220 ns, 0.600 V 7.6 us, 0.400 V 230 us, 0.300 V 2.1 ms, 0.250 V 6.6 ms, 0.200 V 20 ms, 0.175 V 33 ms, 0.150 V 54 ms.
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

| corner | adder | correct | S7, longest carry | COUT, longest carry | worst vector (settle) | energy, longest carry | energy, mean of the issue's 4 | standby leakage (min..max over states) |
|---|---|---|---|---|---|---|---|---|
| tt 1.8 V | ripple-carry (ours) | yes | 3.16 ns | 2.67 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (6.57 ns) | 599 fJ | 530 fJ | 63.6 pA (32.3 pA..132 pA) |
| tt 1.8 V | carry-lookahead (ours) | yes | 1.32 ns | 957 ps | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (2.33 ns) | 466 fJ | 440 fJ | 63.3 pA (34.8 pA..120 pA) |
| tt 1.8 V | kit RCA (kit SPICE) | yes | 1.03 ns | 879 ps | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) (2.07 ns) | 156 fJ | 159 fJ | 35.9 pA (25.7 pA..55.1 pA) |
| tt 1.8 V | kit RCA (kit layout extracted) | yes | 1.74 ns | 1.52 ns | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) (3.49 ns) | 266 fJ | 258 fJ | 35.1 pA (24.7 pA..54.3 pA) |
| ss 1.6 V | ripple-carry (ours) | yes | 5.41 ns | 4.5 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (11.4 ns) | 474 fJ | 419 fJ | 139 pA (109 pA..163 pA) |
| ss 1.6 V | carry-lookahead (ours) | yes | 2.23 ns | 1.59 ns | 11111111 + 00000000 after 11111111 + 00000001 (falling carry) (4 ns) | 368 fJ | 347 fJ | 168 pA (133 pA..181 pA) |
| ss 1.6 V | kit RCA (kit SPICE) | yes | 1.71 ns | 1.44 ns | 00000000 + 11111111 after 00000001 + 11111111 (falling carry) (3.5 ns) | 122 fJ | 124 fJ | 35 pA (14.4 pA..59.5 pA) |

## The lowest supply

| corner | adder | lowest passing supply | below it | window there | S7 there | energy there (less leakage) | standby leakage there |
|---|---|---|---|---|---|---|---|
| tt | ripple-carry (ours) | **0.150 V** | 0.125 V fails: 11111111 + 00000001 (longest carry): s5 s6 s7 cout wrong; 10101010 + 01010101: s0 s1 s2 s3 s4 s5 s6 s7 wrong | 530 ms | 446 ms | 21.8 fJ (2.29 fJ) | 0.213 pA |
| tt | carry-lookahead (ours) | **0.150 V** | 0.125 V fails: 11111111 + 00000001 (longest carry): cout wrong; 10101010 + 01010101: s0 s1 s2 s3 s4 s5 s6 s7 wrong | 530 ms | 159 ms | 28.3 fJ (3.97 fJ) | 0.319 pA |
| tt | kit RCA (kit SPICE) | **0.175 V** | 0.150 V fails: 11111111 + 00000001 (longest carry): s3 s4 s5 s6 s7 cout wrong; 10101010 + 01010101: s0 s1 s2 s3 s4 s5 s6 s7 wrong | 350 ms | 64.4 ms | 57.2 fJ (0.406 fJ) | 0.907 pA |
| ss | ripple-carry (ours) | **0.275 V** | 0.250 V fails: 11111111 + 00000001 (longest carry): s1 s2 s3 s4 s5 s6 s7 wrong; 10101010 + 01010101: s0 s2 s4 s6 wrong | 3.7 ms | 2.64 ms | 122 fJ (7.36 fJ) | 103 pA |
| ss | carry-lookahead (ours) | **0.275 V** | 0.250 V: the transient passes, but a static level is wrong (00000001 + 11111111: cout 0.217 V) | 3.7 ms | 1.02 ms | 138 fJ (6.9 fJ) | 110 pA |
| ss | kit RCA (kit SPICE) | **0.175 V** | 0.150 V fails: 11111111 + 11111111: s1 s2 s3 s4 s5 s6 s7 wrong | 33 ms | 7.49 ms | 45.8 fJ (2.83 fJ) | 6.99 pA |

The lowest supply with right static levels (every state of the sequence, one DC sweep a state, every 25 mV step; the transient's window cannot make up for a wrong static level):

| corner | ripple-carry (ours) | carry-lookahead (ours) | kit RCA (kit SPICE) | kit RCA (kit layout extracted) |
|---|---|---|---|---|
| tt | 0.150 V (11111111 + 00000000: s0 0.101 V at 0.125 V) | 0.150 V (11111111 + 00000000: s0 0.105 V at 0.125 V) | 0.175 V (11111111 + 00000000: s0 0.113 V at 0.150 V) | 0.150 V (11111111 + 00000000: s0 0.104 V at 0.125 V) |
| ss | 0.275 V (11111111 + 00000001: s1 0.032 V at 0.250 V) | 0.275 V (00000001 + 11111111: cout 0.217 V at 0.250 V) | 0.175 V (11111111 + 11111111: s1 0.110 V at 0.150 V) | 0.225 V (11111111 + 00000000: s0 0.177 V at 0.200 V) |

## Beside the kit RCA and the issue's figures

The issue gives what a new user measured on the kit RCA (eight kit fa_1 from the kit SPICE, each output loaded by an inv_1). Measured here:

| figure | the issue (kit RCA) | ripple-carry (ours) | carry-lookahead (ours) | kit RCA (kit SPICE) | kit RCA (kit layout extracted) |
|---|---|---|---|---|---|
| S7 at 1.8 V, tt | 1.04 ns | 3.16 ns | 1.32 ns | 1.03 ns | 1.74 ns |
| S7 at 0.6 V, tt | 2.02 us | 8.12 us | 3.53 us | 1.94 us | - |
| energy per addition at 1.8 V, tt | 230 fJ | 599 fJ | 466 fJ | 156 fJ | 266 fJ |
| standby leakage, tt 1.8 V | 44 pA | 63.6 pA | 63.3 pA | 35.9 pA | 35.1 pA |
| correct down to, tt | 0.175 V | 0.150 V | 0.150 V | 0.175 V | 0.150 V (static levels) |
| correct down to, ss 100 C | 0.16 V | 0.275 V | 0.275 V | 0.175 V | 0.225 V (static levels) |

Why the figures differ (written from the measurements above; `scripts/adders/report_notes.md`):

- **Kit RCA, S7 at 1.8 V**: the kit SPICE chain here gives the issue's figure (1.03 ns against
  1.04 ns): same netlist, same load; the step cap and the ramps account for the rest. The same
  chain extracted from the kit's own layout (devices and wiring C inside each fa_1) is about 1.7x
  slower: the kit netlist has no parasitic capacitance at all. Our adders carry their cells' and
  the block's wiring C, so the like-for-like reference for our delay and energy is the extracted
  column, not the kit netlist's.
- **Kit RCA, energy per addition**: 156 fJ here against the issue's 230 fJ. Here only the adder's
  own supply is counted, over one window; the nine load inverters are on a supply of their own and
  the inputs are ideal sources. Counting the load inverters' switching (and the drivers of the
  inputs' gate charge) as well gives more; the issue does not say what its 230 fJ counts.
- **Kit RCA, standby leakage**: 35.9 pA, the mean over the bench's 8 input states (25.7 to
  55.1 pA by state) of the adder's supply alone; the issue's 44 pA is within that range, and the
  nine load inverters (0.82 pA each, reports/sim.md) would add about 7 pA to a measurement that
  counts them.
- **Kit RCA, lowest supply**: its static levels are right down to 0.175 V at tt, as the issue
  found; at ss 100 C this bench steps by 25 mV, so the issue's 0.16 V falls between our 0.175 V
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

## Longest-carry S7 delay over the supply (tt)

| supply | window | ripple-carry (ours) | carry-lookahead (ours) | kit RCA (kit SPICE) | kit RCA (kit layout extracted) | lookahead / ripple |
|---|---|---|---|---|---|---|
| 1.800 V | 10 ns | 3.16 ns | 1.32 ns | 1.03 ns | 1.74 ns | 0.42 |
| 0.600 V | 23 us | 8.12 us | 3.53 us | 1.94 us | - | 0.43 |
| 0.300 V | 18 ms | 10.5 ms | 4.13 ms | 2.46 ms | - | 0.39 |
| 0.200 V | 210 ms | 131 ms | 49.6 ms | 32 ms | - | 0.38 |
| 0.175 V | 350 ms | 242 ms | 89.2 ms | 64.4 ms | - | 0.37 |
| 0.150 V | 530 ms | 446 ms | 159 ms | fails | - | 0.36 |
| 0.125 V | 700 ms | fails | fails | fails | - | - |

Standby leakage over the supply (tt, mean of the states; the goal of half the kit RCA's is judged at 1.8 V):

| supply | ripple-carry (ours) | carry-lookahead (ours) | kit RCA (kit SPICE) | ripple / kit | lookahead / kit |
|---|---|---|---|---|---|
| 1.800 V | 63.6 pA | 63.3 pA | 35.9 pA | 1.77x | 1.76x |
| 0.600 V | 0.458 pA | 0.744 pA | 1.2 pA | 0.38x | 0.62x |
| 0.300 V | 0.292 pA | 0.451 pA | 1.02 pA | 0.29x | 0.44x |
| 0.200 V | 0.233 pA | 0.364 pA | 0.94 pA | 0.25x | 0.39x |
| 0.175 V | 0.22 pA | 0.334 pA | 0.907 pA | 0.24x | 0.37x |
| 0.150 V | 0.213 pA | 0.319 pA | 0.844 pA | 0.25x | 0.38x |
| 0.125 V | 0.206 pA | 0.309 pA | 0.692 pA | 0.30x | 0.45x |

Every supply of the sweep, both corners, with energy and leakage: adders_sweep.tsv.

## The paper's figures (reported only)

The paper (section 6, Fig. 10) simulates the longest carry, 11111111 + 00000001, in its 0.35 um process at a monitor current of 10 nA (about 0.6 V, as the issue reads it): S7 after 5.1 us for its ripple-carry adder and 3.4 us for its lookahead adder, with 9 and 5 threshold gates from X0, Y0 to S7 (ours: 10 and 4, flow/ils_adders/about.md). Beside them, ours at tt 0.6 V: ripple-carry 8.12 us, lookahead 3.53 us. Different process, device sizes and supply definition: no figure here is judged against the paper's.

## Waveforms

S0..S7 and COUT of both adders on the longest carry, at tt 1.8 V and at the lowest supply at which both pass, as the paper's Fig. 10 (drawn by scripts/adders/report.tcl in ImageMagick's vector format, PNG by its convert; the waveforms stay in BUILD/adders/sweep):

![longest-carry waveforms](adders_waves.png)

## Time

The sweep: 14 supplies at two corners, ngspice analysis 2724 s in all (two sessions at once).

**The step cap.** The kit RCA's S7 at tt 1.8 V with the time step capped at 0.05 % of the
window (5 ps): 1.011 ns; at the sweep's 0.2 % (20 ps): 1.027 ns (+1.6 %); at make test's 0.4 %
(40 ps): 1.051 ns (+4 %); ours move less (ripple-carry 3.156 -> 3.179 ns, lookahead 1.323 ->
1.328 ns from 0.2 to 0.4 %). Pass or fail, the leakage (.op) and the lookahead/ripple ratio do
not depend on it.

**make test** (`tests/checks/55_adders.sh`, measured on cores 2 and 3 with
`taskset -c 2,3`, other jobs on the machine, load average about 12): extraction of the block
15 s, then four sessions two at a time (tt 1.8 V the issue's vectors, rca + cla + kit; tt 0.150 V
the issue's vectors, rca + cla; the static levels at tt, every 25 mV; ss 1.6 V the longest carry
and the leakage) 231 s; **250 s wall, 255 s CPU** in all, 8 checks. The two cores were shared
(CPU time about equal to wall time: one core's worth), so on two free cores it should take
about 130 to 190 s: at or over the 3 minutes given to it. The full sweep (make adders-sweep):
the tt corner 31 minutes, ss 25, two at once, on cores 2-7 shared with other jobs.
