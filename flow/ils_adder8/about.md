Design: `flow/ils_adder8/`: an 8-bit ripple-carry adder with carry-in
whose carry chain is hand-written from ils_hd cells (instances.txt): bit 0
from a half adder (ha_1: generate and XOR propagate) and tw211_1, g6 and p6
from two maj3_1 with their third input tied by tielo_1 and tiehi_1 (AND
and OR); sum bits are synthesised from kit cells.  The testbench (`tb.v`) applies
every a, b and cin (2^17 vectors), 11111111 + 00000001 first.

Notes:

- Every ils_hd instance is dont_touch in the database from floorplan on
  (flow/common/ils_touch.tcl), except for the PDN stage: global_connect
  skips dont_touch instances (ODB-0383), which left their VPWR/VGND/VPB/VNB
  unconnected in the database (`_noconnect_` in write_verilog
  -include_pwr_gnd, LVS failing on the power nets).
- ILS_PAD_SITES (config.mk, 0 today) would keep empty sites each side of
  our cells; it worked around an npc.2 fault at the cells' left edge (npc
  0.075 um inside the boundary against a kit cell's npc at the boundary),
  since fixed in the generator, which runs edge npc to the boundary.
- Stage times are the sum of the steps' own "Elapsed time"; the wall time
  also holds ORFS's make overhead (each step re-reads its variables).
