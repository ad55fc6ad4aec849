# netgen setup for LVS of a Magic extraction against a CDL in the kit's
# conventions (lib/ils_hd.cdl, the kit's sky130_fd_sc_hd.cdl, ORFS's
# cdl/sky130hd.cdl), each read as it is.  The extraction is read after
# lib/netgen_ils_hd_fets.spice, so that its FETs are transistors like the
# CDL's M devices (README, "Using ils_hd in an ORFS sky130hd design"):
#   set lay [readnet spice lib/netgen_ils_hd_fets.spice]
#   readnet spice EXTRACTED.spice $lay
#   set ref [readnet spice build/orfs/sky130hd_ils_hd.cdl]
#   readnet verilog ROUTED_WITH_POWER.v $ref
#   lvs "$lay TOP" "$ref TOP" lib/netgen_ils_hd.tcl REPORT
# The kit's own setup first, then each FET class on either side (the CDL's
# nfet_01v8, pfet_01v8_hvt; the extraction's sky130_fd_pr__ names) given
# the kit's rules for its FETs (parallel devices merged, W and L within
# 1 %, the layout-only properties ignored), and each CDL class made one
# with the extracted class of its name.
# The kit's setup: ILS_NETGEN_SETUP if set, else
# $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl.
if {[info exists env(ILS_NETGEN_SETUP)]} {
    set ils_kit_setup $env(ILS_NETGEN_SETUP)
} elseif {[info exists env(PDK_ROOT)]} {
    set ils_kit_setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
} else {
    error "netgen_ils_hd.tcl: neither ILS_NETGEN_SETUP nor PDK_ROOT is set"
}
source $ils_kit_setup
foreach {cdl dev} {nfet_01v8 sky130_fd_pr__nfet_01v8 pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt} {
    foreach c {1 2} {
        foreach d [list $cdl $dev] {
            if {[lsearch [set cells$c] $d] < 0} continue
            property "-circuit$c $d" parallel enable
            property "-circuit$c $d" parallel {l critical}
            property "-circuit$c $d" parallel {w add}
            property "-circuit$c $d" tolerance {w 0.01} {l 0.01}
            property "-circuit$c $d" delete as ad ps pd mult sa sb sd nf nrd nrs area perim topography
        }
        set other [expr {3 - $c}]
        if {[lsearch [set cells$c] $cdl] >= 0 && [lsearch [set cells$other] $dev] >= 0} {
            equate classes "-circuit$c $cdl" "-circuit$other $dev"
        }
    }
}
