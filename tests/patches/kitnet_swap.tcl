# A deliberate test bug for scripts/kitnet.tcl: after choosing the kit
# networks, th2of4_1 and th3of4_1 (the same ports) swap them, so each is
# simulated against the other's function; the level check must then fail.
set file scripts/kitnet.tcl
set what "gives ils_hd__th2of4_1 the kit network of ils_hd__th3of4_1 and the other way round"
set anchors {
{# the chosen networks as Verilog (for OpenSTA and the reader), one file each}
{# DELIBERATE TEST BUG: two networks swapped
foreach {c1 c2} {ils_hd__th2of4_1 ils_hd__th3of4_1} {
    if {$c1 ni $cells || $c2 ni $cells} { fail "the test bug needs $c1 and $c2 (--cells)" }
    set n1 [dict get $net $c1]
    dict set net $c1 [dict get $net $c2]
    dict set net $c2 $n1
}
# the chosen networks as Verilog (for OpenSTA and the reader), one file each}
}
