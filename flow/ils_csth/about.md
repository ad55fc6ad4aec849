Design: `flow/ils_csth/`: a two-level vote over nine sensor flags
(`ils_csth.v`) with the paper's current-summing threshold gate alone
(`ils_hd__csth3_1`, section 5: k = 1.5, the three-input majority): three
first-level majorities (`u_m0`..`u_m2`, outputs `m[2:0]`) and their
majority (`u_top`, output `vote`), written by hand (instances.txt).  The
testbench (`tb.v`) applies all 512 input vectors and checks every output
against its function (the Verilog model ignores the bias).

**The bias VGG on met2.** Every instance's VGG is the top-level port `vgg`.
The router has no per-net layer range, so the net is laid out by
`flow/common/ils_bias.tcl` (ILS_BIAS_NET in config.mk): before global
placement the four instances are stacked in one column of neighbouring
rows (FIRM), their VGG pins (met2 strips, LEF) on one met2 track, the
column clear of the tap cells and 2 um from the power grid's met4 straps
(whose via stacks put met2 pads on the rails), and the port is placed on
met2 on the bottom edge below that track; before detailed routing one
met2 wire is drawn from the port up the track over every pin as the net's
own FIXED wiring, which the detailed router keeps (a special net would
too, but the placement checks count a special wire over a cell with a
met2 pin as a blocked layer, DPL-0010).  The `bias` check
(`checks/block_bias.tcl`) reads the routed database and requires every
wire, pin and port of `vgg` on met2 and no via: 1 met2 segment, 0 vias.

**Timing corner.** csth3_1 works only at a low supply (its pseudo-nMOS
output reaches neither rail at 1.6 to 1.95 V with any VGG that keeps the
function: docs/guide.md, "The current-summing gate"), so it is characterised at
0.6 V only; this block is built and timed with `lib/ils_hd__tt_025C_0v60.lib`
(`ILS_CORNER` in config.mk), VGG 0.464 V there.

**No kit Liberty at 0.6 V.** The kit ships sky130_fd_sc_hd Liberty from
1.28 V up only (tt 1.80 V, ss 1.28 to 1.76 V, ff 1.56 to 1.95 V): no kit
corner pairs with ours here (`ILS_KIT_CORNER = none`; the flows'
specification, its entry for this design).  The sign-off STA therefore
reads our 0.6 V Liberty alone, with the routed SPEF of sky130hd's one RC
corner, and requires every instance of the routed netlist to have a
Liberty cell at that corner: it does, since the block's only logic is its
four csth3_1.  The kit cells ORFS places (50 tapvpwrvgnd_1 and 485 fill
cells) are physical only, with no timing arc, and are left untimed; a kit
cell with arcs (a buffer or tie the resizer might insert) would fail the
check rather than be timed at 1.8 V beside our 0.6 V cells, the pair
checked before (that pair does not exist).  What stays open: ORFS's own
repair steps still read the platform's tt 1.8 V kit Liberty beside ours
for this block, and no kit logic can be used in it until the kit cells it
needs have a Liberty at 0.6 V; the list of figures not yet met keeps that
as a row (target flow_kit_corner).
