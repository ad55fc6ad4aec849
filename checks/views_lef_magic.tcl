# Magic's own LEF of every cell (ILS_CELLS) of ILS_BUILD/mag into ILS_OUT,
# for checks/views_lef.sh.  `lef write -toplayer`, as the kit's LEFs.
source [file join [file dirname [info script]] common.tcl]
ils_setup
file mkdir $env(ILS_OUT)
foreach cell $env(ILS_CELLS) {
    load $cell
    select top cell
    lef write [file join $env(ILS_OUT) $cell.lef] -toplayer
    puts "\[views_lef\] $cell: [file join $env(ILS_OUT) $cell.lef]"
}
exit 0
