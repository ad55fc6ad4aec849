# netgen -batch source checks/block_lvs.tcl
# LVS of the block: Magic extraction of 6_final.gds against the power-aware
# routed Verilog, with the kit's cell SPICE and our cells' SCHEMATIC netlists
# (xschem, BUILD/netlist/CELL.spice) as the cells' references.
# Env: ILS_EXT (extracted .spice), ILS_VLOG (write_verilog -include_pwr_gnd),
#      ILS_TOP, ILS_CELL_SPICE (our cells' netlists, space separated),
#      ILS_REF_ONLY (1: ILS_CELL_SPICE is the whole reference, kit cells too),
#      ILS_REPORT, PDK_ROOT, ILS_SETUP (netgen setup; default the kit's),
#      ILS_PRELUDE (read into the extraction's netlist first; default none).
set pdk $env(PDK_ROOT)/sky130A
# the netgen setup: the kit's, or ILS_SETUP (lib/netgen_ils_hd.tcl for a
# reference in the kit's CDL conventions)
set setup $pdk/libs.tech/netgen/sky130A_setup.tcl
if {[info exists env(ILS_SETUP)] && $env(ILS_SETUP) ne ""} { set setup $env(ILS_SETUP) }
set kit   $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set top $env(ILS_TOP)
# ILS_PRELUDE: a netlist read into the extraction's first
# (lib/netgen_ils_hd_fets.spice: its FETs then read as transistors)
if {[info exists env(ILS_PRELUDE)] && $env(ILS_PRELUDE) ne ""} {
    set lay [readnet spice $env(ILS_PRELUDE)]
    readnet spice $env(ILS_EXT) $lay
} else {
    set lay [readnet spice $env(ILS_EXT)]
}
# ILS_REF_ONLY=1: ILS_CELL_SPICE holds the kit cells too (a whole CDL)
set files $env(ILS_CELL_SPICE)
# (checks/block_check.sh passes it on every run: 0 or 1, never a default)
if {![info exists env(ILS_REF_ONLY)] || $env(ILS_REF_ONLY) ni {0 1}} {
    puts "LVS: FAIL (ILS_REF_ONLY must be 0 or 1)"; exit 1
}
puts "\[lvs\] reference: [expr {$env(ILS_REF_ONLY) ? "ILS_CELL_SPICE alone (kit cells too)" : "the kit's SPICE + ILS_CELL_SPICE"}]; setup [expr {[info exists env(ILS_SETUP)] && $env(ILS_SETUP) ne "" ? $env(ILS_SETUP) : "the kit's"}]"
if {$env(ILS_REF_ONLY)} {
    set ref [readnet spice [lindex $files 0]]
    set files [lrange $files 1 end]
} else {
    set ref [readnet spice $kit]
}
foreach f $files { readnet spice $f $ref }
readnet verilog $env(ILS_VLOG) $ref
lvs "$lay $top" "$ref $top" $setup $env(ILS_REPORT) -json
