# netgen -batch source checks/block_lvs.tcl
# LVS of the block: Magic extraction of 6_final.gds against the power-aware
# routed Verilog, with the kit's cell SPICE and our cells' SCHEMATIC netlists
# (xschem, BUILD/netlist/CELL.spice) as the cells' references.
# Env: ILS_EXT (extracted .spice), ILS_VLOG (write_verilog -include_pwr_gnd),
#      ILS_TOP, ILS_CELL_SPICE (our cells' netlists, space separated),
#      ILS_REF_ONLY (1: ILS_CELL_SPICE is the whole reference, kit cells too),
#      ILS_REPORT, PDK_ROOT.
set pdk $env(PDK_ROOT)/sky130A
set setup $pdk/libs.tech/netgen/sky130A_setup.tcl
set kit   $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set top $env(ILS_TOP)
set lay [readnet spice $env(ILS_EXT)]
# ILS_REF_ONLY=1: ILS_CELL_SPICE holds the kit cells too (a whole CDL)
set files $env(ILS_CELL_SPICE)
if {[info exists env(ILS_REF_ONLY)] && $env(ILS_REF_ONLY)} {
    set ref [readnet spice [lindex $files 0]]
    set files [lrange $files 1 end]
} else {
    set ref [readnet spice $kit]
}
foreach f $files { readnet spice $f $ref }
readnet verilog $env(ILS_VLOG) $ref
lvs "$lay $top" "$ref $top" $setup $env(ILS_REPORT) -json
