# ils_hd__csth3_1: the current-summing gate at its operating points

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `scripts/sim/csth.tcl` (make test, `tests/checks/32_csth.sh`) from the R+C extraction `build/rc/ils_hd__csth3_1.spice`; kit models `sky130.lib.spice` (combined). The summing line is `a_34_413` of the extraction (the drain of the device gated by VGG). Static current: what VPWR and VPB deliver in the state (an operating point per state, gmin 1e-15). Beside it, the standby leakage of ils_hd__maj3_1 and of the kit's maj3_1, both extracted from their layouts, same session, same supply.

Unit devices: source pfet W 0.42 L 0.15, nfet W 0.42 L 0.5; drains at VDD/2.

## tt_0v625: tt 25 C, VDD 0.625 V, VGG 0.4827 V (unit match)

Unit current I0 9.89 nA (stated 9 to 11 nA). Stated swing: X at most 0.0625 V for 0, at least 0.562 V for 1; summing line at most 0.2 V for 1, at least VGG for 0; static current at most 3 I0.

| state | X want | X V | summing line V | static nA | ils_hd__maj3_1 pA | kit maj3_1 pA |
|---|---|---|---|---|---|---|
| A=0 B=0 C=0 | 0 | 0.0036 | 0.6024 | 26 | 0.0111 | 0.0112 |
| A=0 B=0 C=1 | 0 | 0.0057 | 0.5769 | 26 | 0.0227 | 0.0223 |
| A=0 B=1 C=0 | 0 | 0.0057 | 0.5769 | 26 | 0.0227 | 0.0214 |
| A=0 B=1 C=1 | 1 | 0.6250 | 0.0845 | 11.7 | 0.0365 | 0.0364 |
| A=1 B=0 C=0 | 0 | 0.0057 | 0.5769 | 26 | 0.0227 | 0.0227 |
| A=1 B=0 C=1 | 1 | 0.6250 | 0.0845 | 11.7 | 0.0377 | 0.0382 |
| A=1 B=1 C=0 | 1 | 0.6250 | 0.0845 | 11.7 | 0.0389 | 0.0371 |
| A=1 B=1 C=1 | 1 | 0.6250 | 0.0000 | 8.12e-05 | 0.035 | 0.0354 |
| mean | | | | 17.4 | 0.0284 | 0.0281 |

Mean static current 6.18e+05x the kit maj3_1's standby leakage (largest state 26 nA).

## ss_100C_0v625: ss 100 C, VDD 0.625 V, VGG 0.4814 V (unit match)

Unit current I0 22.1 nA. Stated swing: X at most 0.0625 V for 0, at least 0.562 V for 1; summing line at most 0.2 V for 1, at least VGG for 0; static current at most 3 I0.

| state | X want | X V | summing line V | static nA | ils_hd__maj3_1 pA | kit maj3_1 pA |
|---|---|---|---|---|---|---|
| A=0 B=0 C=0 | 0 | 0.0079 | 0.5977 | 58.5 | 3.71 | 3.9 |
| A=0 B=0 C=1 | 0 | 0.0120 | 0.5690 | 58.4 | 5.14 | 4.43 |
| A=0 B=1 C=0 | 0 | 0.0120 | 0.5691 | 58.4 | 4.43 | 4.97 |
| A=0 B=1 C=1 | 1 | 0.6250 | 0.0506 | 25 | 4.08 | 4.38 |
| A=1 B=0 C=0 | 0 | 0.0120 | 0.5691 | 58.4 | 3.72 | 3.9 |
| A=1 B=0 C=1 | 1 | 0.6250 | 0.0506 | 25 | 4.7 | 5.3 |
| A=1 B=1 C=0 | 1 | 0.6250 | 0.0506 | 25 | 5.32 | 4.84 |
| A=1 B=1 C=1 | 1 | 0.6250 | 0.0000 | 0.00546 | 4.08 | 4.37 |
| mean | | | | 38.6 | 4.4 | 4.51 |

Mean static current 8.55e+03x the kit maj3_1's standby leakage (largest state 58.5 nA).

## tt_1v80: tt 25 C, VDD 1.8 V, VGG 1.2500 V (stated)

Unit current I0 4.64e+04 nA. Stated swing: X at most 0.72 V for 0, at least 1.62 V for 1; summing line at most 1.0 V for 1, at least VGG for 0; static current at most 3 I0.

| state | X want | X V | summing line V | static nA | ils_hd__maj3_1 pA | kit maj3_1 pA |
|---|---|---|---|---|---|---|
| A=0 B=0 C=0 | 0 | 0.4851 | 1.5693 | 9.35e+04 | 1.52 | 1.52 |
| A=0 B=0 C=1 | 0 | 0.6797 | 1.4480 | 9.14e+04 | 1.57 | 1.57 |
| A=0 B=1 C=0 | 0 | 0.6277 | 1.4668 | 9.19e+04 | 1.57 | 1.57 |
| A=0 B=1 C=1 | 1 | 1.7561 | 0.7925 | 4.82e+04 | 6.87 | 6.87 |
| A=1 B=0 C=0 | 0 | 0.6635 | 1.4533 | 9.15e+04 | 1.58 | 1.58 |
| A=1 B=0 C=1 | 1 | 1.7561 | 0.7926 | 4.82e+04 | 4.71 | 2.54 |
| A=1 B=1 C=0 | 1 | 1.7560 | 0.7927 | 4.82e+04 | 2.54 | 4.71 |
| A=1 B=1 C=1 | 1 | 1.8000 | 0.0000 | 0.00686 | 6.87 | 6.87 |
| mean | | | | 6.41e+04 | 3.4 | 3.4 |

Mean static current 1.88e+07x the kit maj3_1's standby leakage (largest state 9.35e+04 nA).

## VGG at the Liberty corners

| corner | declared V | unit match V |
|---|---|---|
| tt_025C_1v80 | 1.25 | 1.4175 |
| ss_100C_1v60 | 1.3275 | 1.3273 |
| ff_n40C_1v95 | 1.4195 | 1.4192 |
| tt_025C_0v60 | 0.464 | 0.4638 |
| ss_n40C_0v60 | 0.3635 | 0.3630 |

## Checks

Every check passes.
