Design: `flow/ils_tally/`: a tally an always-on domain might keep
(`ils_tally.v`), written as plain RTL with no cell named: a 4-bit sum with
carry in, a bitwise majority of three 4-bit words, at least 3 of five
flags, at least 2 of four, a weighted threshold and an inverted majority.
It is the user's path: its `config.mk` sets the design and includes the
README's ORFS lines as they stand ("Using ils_hd in an ORFS sky130hd
design", copied by `checks/block_flow.sh` into
`build/block/ils_tally/readme.mk`), with the adder map
`lib/ils_hd_adders.v`, and nothing else of ils_hd: no
`flow/common/ils.mk`, no `DONT_USE_CELLS` on the library, no dont_touch,
no instance written by hand.  Yosys and ABC choose among the kit's cells
and ours (those `dont_use` in our Liberty aside: the Schmitt triggers and
the current-summing gate).  The instances check lists what synthesis
picked (`1_2_yosys.v`) and what the resizer did by `6_final.v`, and fails
if synthesis picked none of ours, if a `dont_use` cell is in either
netlist, or if the adder map left none of our adders.  The testbench
(`tb.v`) applies all 2^14 input vectors and checks every output against
its function.
