# Unit tests of scripts/study/report_lib.tcl (the leakage study report's
# choices, specification S3.9): the lowest-supply reference of a cell with and
# without a kit counterpart, the kit networks' result read as
# scripts/unmet.tcl reads it, the library's lp variant of a family, and the
# generator's error line of a variant not built (tests/cases/study/log).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root scripts study report_lib.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# --- the kit networks' result (scripts/kitnet.tcl step 6)
set net {subject {
    ils_hd__th3of4_1 {kind ours vmin_mv 150 kit kitnet_th3of4_1}
    kitnet_th3of4_1 {kind kitnet vmin_mv 150}
    ils_hd__maj5_1 {kind ours vmin_mv 150 kit kitnet_maj5_1}
    kitnet_maj5_1 {kind kitnet vmin_mv 200}
    ils_hd__th2of4_1 {kind ours vmin_mv 150 kit kitnet_th2of4_1}
} fails {}}
lassign [study_kitnet_vmin $net f] kn why
check "kitnet: th3of4_1's network and its figure" {[dict get $kn ils_hd__th3of4_1] eq {kitnet_th3of4_1 150}}
check "kitnet: maj5_1's network at 200 mV" {[dict get $kn ils_hd__maj5_1] eq {kitnet_maj5_1 200}}
check "kitnet: a network without a figure gives none" {![dict exists $kn ils_hd__th2of4_1]}
check "kitnet: a network is no cell of its own" {![dict exists $kn kitnet_maj5_1]}
check "kitnet: no why when there are figures" {$why eq ""}
lassign [study_kitnet_vmin [dict replace $net fails {{gmin stepping failed}}] f.result] kn2 why2
check "kitnet: a result with failures gives no figure" {[dict size $kn2] == 0}
check "kitnet: and says why" {$why2 eq "f.result holds 1 failures"}
fails "kitnet: not a result" {study_kitnet_vmin {a b} f.result} "f.result: not a lowest-supply result*"
fails "kitnet: not a dict" {study_kitnet_vmin "a b c" f.result} "f.result: not a lowest-supply result*"

# --- the reference of each cell
set V {subject {
    ils_hd__maj3_1 {vmin_mv 150 kit sky130_fd_sc_hd__maj3_1}
    lp__maj3__pw100l022_nw042l018 {vmin_mv 175 kit sky130_fd_sc_hd__maj3_1}
    sky130_fd_sc_hd__maj3_1 {vmin_mv 150}
    lp__th3of4__pw100l022_nw042l018 {vmin_mv 175}
    lp__maj5__pw100l022_nw042l018 {vmin_mv 225}
}}
check "a cell with a kit cell: that kit cell, same session" \
    {[study_vmin_ref $V $kn lp__maj3__pw100l022_nw042l018 ils_hd__maj3_1 maj3_1] eq {175 150 {kit maj3_1}}}
check "a threshold cell: its family's kit network, not kit maj3_1" \
    {[study_vmin_ref $V $kn lp__maj5__pw100l022_nw042l018 ils_hd__maj5_1 maj3_1] eq {225 200 {kit network kitnet_maj5_1}}}
check "th3of4: its network at 150 mV" \
    {[study_vmin_ref $V $kn lp__th3of4__pw100l022_nw042l018 ils_hd__th3of4_1 maj3_1] eq {175 150 {kit network kitnet_th3of4_1}}}
check "no network figure: the nearest kit cell, named" \
    {[study_vmin_ref $V {} lp__maj5__pw100l022_nw042l018 ils_hd__maj5_1 maj3_1] eq {225 150 {kit maj3_1}}}
check "no reference at all: empty" \
    {[study_vmin_ref {subject {}} {} x ils_hd__maj5_1 maj3_1] eq {{} {} {}}}
check "not measured: no figure of ours, the reference kept" \
    {[study_vmin_ref $V $kn y ils_hd__maj5_1 maj3_1] eq {{} 200 {kit network kitnet_maj5_1}}}

# --- the library's lp variant of a family (the report once named the
# standard-cell study's std__maj3_1__l180, declared after the library)
set declared {
    ils_hd__maj3_1 {kit maj3_1}
    ils_hd__maj3lp_1 {kit maj3_1 base ils_hd__maj3_1 size {pfet {w 0.79 l 0.25}}}
    lp__maj3__ps_nw042 {kit maj3_1 base ils_hd__maj3_1 size {nfet {w 0.42}}}
    std__maj3_1__l180 {kit maj3_1 base ils_hd__maj3_1 long_l 0.18}
}
check "lp cell: the library's, not a study variant" \
    {[study_lp_cell {ils_hd__maj3_1 ils_hd__maj3lp_1} $declared ils_hd__maj3_1] eq "ils_hd__maj3lp_1"}
check "lp cell: none for a family without one" \
    {[study_lp_cell {ils_hd__maj3_1 ils_hd__maj3lp_1} $declared ils_hd__tw211_1] eq ""}

# --- why a variant was not built
set logs [file join $root tests cases study log]
check "not built: the generator's error line" \
    {[study_build_error $logs unrouted L] eq "ilsynth: error: lp__th3of4__pw100l018_ns: cannot be placed and routed: lp__th3of4__pw100l018_ns: cannot be routed on li1 in 19 sites (8 attempts) (L/unrouted.build)"}
check "not extracted: the extraction's last line" \
    {[study_build_error $logs unextracted L] eq "FAIL: unextracted: magic extraction gave no devices (L/unextracted.rc)"}
check "no log: says so" {[study_build_error $logs missing L] eq "no error line in L"}

unit_done "unit study_report"
