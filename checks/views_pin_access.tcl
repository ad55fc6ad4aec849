# openroad -no_init -no_splash -exit checks/views_pin_access.tcl
# The block router's pin access for one cell: the cell alone in a small
# sky130hd floorplan (the kit's tech LEF and tracks, our LEF), every signal
# pin on its own net, OpenROAD's pin_access with the signal layers ORFS
# routes on (met1-met5).  Prints "PINACCESS CELL ok"; a pin without an
# access point stops pin_access with DRT-0073 naming it.
# Env: PDK_ROOT, FLOW_HOME, ILS_LEF, ILS_CELL.
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_lef $env(ILS_LEF)
set f [open pin_access_top.v w]
puts $f "module pin_access_top (); $env(ILS_CELL) u0 (); endmodule"
close $f
read_verilog pin_access_top.v
link_design pin_access_top
# the floorplan as wide as the cell needs (5 sites each side of it in the
# core; 32 sites fit the first one of 20.24 um)
set cw [expr {[[[ord::get_db] findMaster $env(ILS_CELL)] getWidth] / double([[ord::get_db_block] getDefUnits])}]
set sites [expr {max(32, int(ceil($cw / 0.46 - 1e-6)) + 10)}]
set core_w [expr {$sites * 0.46}]
initialize_floorplan -site unithd -die_area [list 0 0 [expr {$core_w + 5.52}] 10.88] -core_area [list 2.76 2.72 [expr {2.76 + $core_w}] 8.16]
source $env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl
place_inst -name u0 -location {5.06 2.72} -status PLACED
set block [ord::get_db_block]
set n 0
foreach it [[$block findInst u0] getITerms] {
    set mt [$it getMTerm]
    if {[$mt getSigType] ne "SIGNAL"} continue
    $it connect [odb::dbNet_create $block n_[$mt getName]]
    incr n
}
set_routing_layers -signal met1-met5
pin_access
puts "PINACCESS $env(ILS_CELL) ok ($n signal pins)"
