# Unit tests of the view writers' plain-data procs, without any tool:
# the sum of products shared by the Verilog and Liberty writers, and the
# Liberty max_capacitance that keeps max_transition.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root src function.tcl]
source [file join $root scripts liberty func.tcl]
source [file join $root scripts liberty write.tcl]
source [file join [file dirname [file normalize [info script]]] harness.tcl]
# sum of products: every state agrees with the declared expression
foreach {name expr want} {
    tw211 {2*$A + $B + $C >= 1.5}          {A {B C}}
    maj   {($A&&$B)||($A&&$C)||($B&&$C)}   {{A B} {A C} {B C}}
    xor   {$A != $B}                        {{!A B} {A !B}}
    one   {$A || !$A}                       {{}}
    zero  {$A && !$A}                       {}
} {
    declare_cell t_$name X $expr none
    set fn [cell_function t_$name]
    set sop [function_sum_of_products $fn]
    check "sop $name terms" {[lsort $sop] eq [lsort $want]}
    set bad 0
    foreach s [function_states $fn] {
        set v [expr {[llength $sop] == 0 ? 0 : $sop eq {{}} ? 1 : [fn_eval_liberty [fn_sop $fn] $s]}]
        if {$v != [eval_function $fn $s]} { incr bad }
    }
    check "sop $name equals the function on every state" {$bad == 0}
}
check "states: first input is the MSB" {[lindex [function_states [cell_function t_maj]] 1] eq {A 0 B 0 C 1}}

# max_capacitance: linear between loads where the worst transition reaches
# the limit (1.5 ns), over every arc, slew row and edge
set i2 {0.001 0.01 0.1}
set arc1 [dict create pin A tables [dict create \
    rise_transition {{0.1 0.5 2.5} {0.2 0.6 2.9}} fall_transition {{0.1 0.2 0.4} {0.1 0.2 0.4}}]]
set cell [dict create name t index2 $i2 arcs [list $arc1]]
# row 1: 0.6 at 0.01, 2.9 at 0.1 -> 0.01 + 0.09 * 0.9 / 2.3
check "max_capacitance where the slowest row crosses 1.5 ns" \
    {abs([max_load_for_transition $cell] - (0.01 + 0.09 * 0.9 / 2.3)) < 1e-12}
set fast [dict create pin A tables [dict create \
    rise_transition {{0.1 0.2 0.3}} fall_transition {{0.1 0.2 0.3}}]]
check "max_capacitance is the last load when never over" \
    {[max_load_for_transition [dict create name t index2 $i2 arcs [list $fast]]] == 0.1}
set slow [dict create pin B tables [dict create \
    rise_transition {{1.6 2.0 3.0}} fall_transition {{0.1 0.2 0.3}}]]
fails "a cell over max_transition at the smallest load" \
    {max_load_for_transition [dict create name t_slow index2 $i2 arcs [list $slow]]} \
    "cell t_slow arc B: rise_transition 1.6 ns at the smallest load is over max_transition 1.5 ns"

# R+C netlists in one canonical order whatever order Magic wrote them in
source [file join $root checks rc_canon.tcl]
set rc1 ".subckt x A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 A Y 0.1f\nC1 Y VGND 0.2f\nR0 A A.n0 12.5\nR1 Y Y.n1 3.0\n.ends"
set rc2 ".subckt x A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 Y VGND 0.2f\nC1 A Y 0.1f\nR0 Y Y.n1 3.0\nR1 A A.n0 12.5\n.ends"
check "canonical R+C: two orders give one text" {[canonical_rc $rc1] eq [canonical_rc $rc2]}
check "canonical R+C: elements kept, devices untouched" {[llength [split [canonical_rc $rc2] \n]] == 7 && [string match "*X0 Y A VGND*" [canonical_rc $rc2]] && [string match "*C1 Y VGND 0.200f*" [canonical_rc $rc2]]}
check "canonical R+C: capacitance to 1 aF" {[canonical_rc "C0 a b 0.14003f"] eq [canonical_rc "C5 a b 0.14004f"] && [canonical_rc "C0 a b 0.14003f"] eq "C0 a b 0.140f"}
# multi-output and tie cells (specification S8.2): arcs to every output with their
# sense, a Liberty function per output, constants as the kit's conb_1 writes
# them, max_capacitance over one output's arcs only
declare_cell t_ha {COUT SUM} {{$A && $B} {($A + $B) % 2 == 1}} ha_1
declare_cell t_hi HI 1 conb_1
set ha [cell_function t_ha]
check "ha: one output's function" {[dict get [function_output $ha SUM] expr] eq {($A + $B) % 2 == 1} && [dict get [function_output $ha SUM] output] eq "SUM"}
fails "ha: no such output" {function_output $ha X} "t_ha: X is not an output of the declared function"
set senses {}
foreach o {COUT SUM} { foreach a [fn_arcs [function_output $ha $o]] { lappend senses $o.[dict get $a pin].[dict get $a sense] } }
check "ha: arcs to both outputs, SUM non-unate" {$senses eq {COUT.A.positive_unate COUT.B.positive_unate SUM.A.non_unate SUM.B.non_unate}}
check "ha: Liberty functions" {[fn_liberty [function_output $ha COUT]] eq "A&B" && [fn_liberty [function_output $ha SUM]] eq "(!A&B) | (A&!B)"}
check "tie: Liberty function is the constant" {[fn_liberty [cell_function t_hi]] eq "1"}
check "tie: no arcs, one (empty) state" {[fn_arcs [cell_function t_hi]] eq {} && [function_states [cell_function t_hi]] eq {{}}}
set a1 [dict create pin A out COUT tables [dict create rise_transition {{0.1 0.5 2.5}} fall_transition {{0.1 0.2 0.4}}]]
set a2 [dict create pin A out SUM tables [dict create rise_transition {{0.1 0.2 0.3}} fall_transition {{0.1 0.2 0.3}}]]
set c2 [dict create name t_ha index2 $i2 arcs [list $a1 $a2]]
check "max_capacitance per output" {[max_load_for_transition $c2 SUM] == 0.1 && [max_load_for_transition $c2 COUT] < 0.1}
source [file join $root scripts sim kitmap.tcl]
source [file join $root scripts sim common.tcl]
set arcs [ils_arcs $ha]
check "bench arcs: 6 over both outputs" {[llength $arcs] == 6 && [llength [lsearch -all -index 3 $arcs SUM]] == 4}
check "bench unateness per output" {[ils_unate $ha A COUT] eq "positive" && [ils_unate $ha A SUM] eq "binate"}
unit_done views
