# netgen setup for LVS against a CDL in the kit's conventions (lib/ils_hd.cdl,
# the kit's sky130_fd_sc_hd.cdl): the kit's own setup, then the CDL's
# transistors (M devices named by model: nfet_01v8, pfet_01v8_hvt) made the
# same device classes as the extracted sky130_fd_pr__ ones, with the same
# rules (source and drain permutable, parallel devices merged, the kit's
# w/l tolerance, layout-only properties ignored).
# Env: ILS_NETGEN_SETUP (the kit's sky130A_setup.tcl).
source $env(ILS_NETGEN_SETUP)
foreach {cdl dev} {nfet_01v8 sky130_fd_pr__nfet_01v8 pfet_01v8_hvt sky130_fd_pr__pfet_01v8_hvt} {
    foreach c {1 2} {
        if {[lsearch [set cells$c] $cdl] < 0} continue
        permute "-circuit$c $cdl" 1 3
        property "-circuit$c $cdl" parallel enable
        property "-circuit$c $cdl" parallel {l critical}
        property "-circuit$c $cdl" parallel {w add}
        property "-circuit$c $cdl" tolerance {w 0.01} {l 0.01}
        property "-circuit$c $cdl" delete as ad ps pd mult sa sb sd nf nrd nrs area perim topography
        set other [expr {3 - $c}]
        if {[lsearch [set cells$other] $dev] >= 0} {
            equate classes "-circuit$c $cdl" "-circuit$other $dev"
        }
    }
}
