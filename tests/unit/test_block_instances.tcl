# Unit tests of the block's instances check (checks/block_instances.tcl,
# specification S3.10), without ORFS: a hand-written instance marked "sized" must come
# out of the flow as another drive of its own ils_hd family (its Liberty
# cell_footprint), every other one as written, and nothing added.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases block_instances]
# run INSTANCES ROUTED -> {rc output}
proc run {want routed} {
    set rc [catch {exec tclsh [file join $::root checks block_instances.tcl] [file join $::cases $want] \
        [file join $::cases $routed] [file join $::cases family.lib] blk} out]
    return [list $rc $out]
}
lassign [run instances.txt routed_swapped.v] rc out
check "sized within its family passes ($out)" {$rc == 0 && [string match "*swap u_drv: ils_hd__inv_1 -> ils_hd__inv_4 (cell_footprint ils_inv*" $out]
    && [string match "*1 sized by the resizer within its family as expected (u_drv ils_hd__inv_1 -> ils_hd__inv_4)*" $out]}
foreach {routed why} {
    routed_not_swapped.v  "*u_drv (ils_hd__inv_1) was to be sized by the resizer within ils_inv and was not*"
    routed_kit.v          "*u_drv sized from ils_hd__inv_1 to sky130_fd_sc_hd__inv_4, not an ils_hd cell of ils_inv*"
    routed_other_family.v "*u_drv sized from ils_hd__inv_1 (ils_inv) to ils_hd__buf_2, another family (ils_buf)*"
    routed_kept_changed.v "*u_keep written ils_hd__buf_2, routed ils_hd__inv_4*"
    routed_added.v        "*rebuffer3 (ils_hd__inv_1) added*"
} {
    lassign [run instances.txt $routed] rc out
    check "$routed fails ($out)" {$rc == 1 && [string match "*instances: FAIL*" $out] && [string match $why $out]}
}
lassign [run instances_bad.txt routed_swapped.v] rc out
check "a malformed line fails ($out)" {$rc == 1 && [string match "*line 2: want 'NAME ils_hd__CELL' or 'NAME ils_hd__CELL sized'*" $out]}
unit_done "unit block_instances"
