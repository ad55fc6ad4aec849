# Hysteresis of the Schmitt-trigger cells (specification S12.1)

Run: commit 07975de, 2026-12-18 (UTC), `make test`.

Written by `scripts/sim/hysteresis.tcl report` (`make hysteresis`, part of `make test`) from one ngspice run per corner; every cell post-extraction (R+C), the kit controls extracted from the kit's own layouts exactly as ours, 10 fF on every output, models `libs.tech/combined/sky130.lib.spice`. DC: the input swept up then down in 2 mV steps; VT+ and VT- are the inputs where the output crosses VDD/2. The bound asked of our cells is target `schmitt_hysteresis` (VT+ - VT- >= 0.10 VDD at every corner, `reports/unmet.md` if missed); the bench fails if a kit control shows more than 1 % of VDD.

The installed hd library has no Schmitt cell: its LEF, Liberty, SPICE and CDL (`libs.ref/sky130_fd_sc_hd/{lef,lib,spice,cdl}`) hold no cell or text matching "schmitt" or "hyst" (0 matches, counted by this run). The one Schmitt input structure the kit holds is `sky130_fd_io__xres_buf_hys` in `libs.ref/sky130_fd_io/spice/sky130_fd_io.spice` (the XRES pad's hysteresis buffer: a six-transistor stage whose feedback devices, gated by the buffered output, bypass the outer device of each stack, then an inverter; g5v0d10v5 devices, L 0.5 to 1 um); it is simulated from the kit netlist on the same bench at the corner's VDD (it is meant for the 3.3 V I/O supply: at tt 3.30 V it gives VT+ 1.657 V, VT- 1.553 V, hysteresis 0.105 V).

| corner | VDD | cell | VT+ (V) | VT- (V) | VT+ - VT- (V) | / VDD |
|---|---|---|---|---|---|---|
| tt 25 C | 1.80 | ils_hd__schmittinv_1 (ours) | 1.029 | 0.689 | 0.340 | 0.189 |
| tt 25 C | 1.80 | sky130_fd_sc_hd__inv_1 (kit) | 0.791 | 0.791 | 0.000 | 0.000 |
| tt 25 C | 1.80 | ils_hd__schmittbuf_1 (ours) | 1.143 | 0.589 | 0.554 | 0.308 |
| tt 25 C | 1.80 | sky130_fd_sc_hd__buf_1 (kit) | 0.803 | 0.803 | -0.000 | -0.000 |
| tt 25 C | 1.80 | sky130_fd_io__xres_buf_hys (kit-io) | 0.868 | 0.833 | 0.035 | 0.019 |
| ss 100 C | 1.60 | ils_hd__schmittinv_1 (ours) | 0.925 | 0.643 | 0.282 | 0.176 |
| ss 100 C | 1.60 | sky130_fd_sc_hd__inv_1 (kit) | 0.730 | 0.730 | 0.000 | 0.000 |
| ss 100 C | 1.60 | ils_hd__schmittbuf_1 (ours) | 1.027 | 0.549 | 0.478 | 0.299 |
| ss 100 C | 1.60 | sky130_fd_sc_hd__buf_1 (kit) | 0.742 | 0.742 | -0.000 | -0.000 |
| ss 100 C | 1.60 | sky130_fd_io__xres_buf_hys (kit-io) | 0.787 | 0.748 | 0.040 | 0.025 |
| ff -40 C | 1.95 | ils_hd__schmittinv_1 (ours) | 1.099 | 0.731 | 0.368 | 0.189 |
| ff -40 C | 1.95 | sky130_fd_sc_hd__inv_1 (kit) | 0.831 | 0.831 | 0.000 | 0.000 |
| ff -40 C | 1.95 | ils_hd__schmittbuf_1 (ours) | 1.241 | 0.621 | 0.620 | 0.318 |
| ff -40 C | 1.95 | sky130_fd_sc_hd__buf_1 (kit) | 0.849 | 0.849 | -0.000 | -0.000 |
| ff -40 C | 1.95 | sky130_fd_io__xres_buf_hys (kit-io) | 0.927 | 0.893 | 0.035 | 0.018 |
| tt 25 C | 0.60 | ils_hd__schmittinv_1 (ours) | 0.327 | 0.209 | 0.118 | 0.197 |
| tt 25 C | 0.60 | sky130_fd_sc_hd__inv_1 (kit) | 0.260 | 0.260 | 0.000 | 0.000 |
| tt 25 C | 0.60 | ils_hd__schmittbuf_1 (ours) | 0.363 | 0.211 | 0.152 | 0.253 |
| tt 25 C | 0.60 | sky130_fd_sc_hd__buf_1 (kit) | 0.275 | 0.275 | 0.000 | 0.000 |
| tt 25 C | 0.60 | sky130_fd_io__xres_buf_hys (kit-io) | 0.207 | 0.173 | 0.035 | 0.058 |

## Noisy input

A ramp 0 -> VDD over 4.0 us with a 20.0 MHz sine ripple (at 0.60 V 10^4 times slower, 40 ms and 2 kHz: below threshold the kit inv_1's output near its switching point moves at about a volt per ms into 10 fF, and a faster ripple is filtered away) whose peak-to-peak is 1.25 x the kit inv_1's transition band (VIH - VIL, where its DC gain is -1; near its threshold a plain inverter has no noise margin left, so a ripple wider than that band drives it through the whole band on every period). Edges: crossings of VDD/2 by the output. Our cells must give exactly 1, the kit controls at least 3.

| corner | VDD | kit inv_1 band (V) | ripple p-p (V) | ils_hd__schmittinv_1 edges | sky130_fd_sc_hd__inv_1 edges | ils_hd__schmittbuf_1 edges | sky130_fd_sc_hd__buf_1 edges | sky130_fd_io__xres_buf_hys edges |
|---|---|---|---|---|---|---|---|---|
| tt 25 C | 1.80 | 0.178 | 0.223 | 1 | 19 | 1 | 19 | 5 |
| ss 100 C | 1.60 | 0.140 | 0.175 | 1 | 15 | 1 | 17 | 1 |
| ff -40 C | 1.95 | 0.242 | 0.302 | 1 | 25 | 1 | 25 | 11 |
| tt 25 C | 0.60 | 0.064 | 0.080 | 1 | 13 | 1 | 17 | 1 |

ngspice seconds per corner (DC and transient): tt 18.8, ss 16.4, ff 18.5, tt0v60 14.9.
