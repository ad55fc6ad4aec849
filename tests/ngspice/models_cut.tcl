# models_cut.tcl BUILD WORK: the kit models cut to a deck's devices and
# size bins (ils_models_line, scripts/sim/models.tcl), which the library
# bench, the lowest-supply bench and the characteriser read, give the
# same numbers as the whole libs.tech/combined/sky130.lib.spice section.
# One deck at tt and at ss: our inv_1 and maj3lp_1 (long L), the kit's
# conb_1 extracted from its layout (its poly resistors: a device that is
# not a FET), each in every input state (.op: the supply currents and the
# outputs), and inv_1 switching into 10 fF (delays).  Printed to 6
# significant digits, the full section and the cut must agree to the last
# digit; the other corner's cut must differ.  Then a cut that drops the bins inv_1's devices fall in must fail
# (ngspice finds no model for them): the comparison can fail.
# Exit 0 when both hold, 1 otherwise (FAIL lines).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts sim common.tcl]

lassign $argv build work
if {$build eq "" || $work eq ""} { puts "usage: tclsh tests/ngspice/models_cut.tcl BUILD WORK"; exit 2 }
set build [file normalize $build]; set work [file normalize $work]
file delete -force $work; file mkdir $work
set inv  [file join $build rc ils_hd__inv_1.spice]
set maj  [file join $build rc ils_hd__maj3lp_1.spice]
set conb [file join $build kit rc sky130_fd_sc_hd__conb_1.spice]
foreach f [list $inv $maj $conb] {
    if {![file exists $f]} { puts "FAIL models_cut: no $f"; exit 1 }
}
set full [file join [ils_pdk] sky130A libs.tech combined sky130.lib.spice]

# the deck at CORNER with MODELS as its second line; prints NAME = VALUE
proc deck {corner models} {
    global inv maj conb
    set vdd [expr {$corner eq "tt" ? 1.8 : 1.6}]
    set d [list "* models cut against the whole section, $corner" $models \
        ".option [ils_spice_options]" ".temp [expr {$corner eq "tt" ? 25 : 100}]" \
        ".include $inv" ".include $maj" ".include $conb" "vdd vdd 0 $vdd" \
        "va a 0 0" "vb b 0 0" "vc c 0 0" \
        "vi1 vdd p1 0" "xi1 a y1 0 0 p1 p1 ils_hd__inv_1" \
        "vi2 vdd p2 0" "xi2 a b c y2 0 0 p2 p2 ils_hd__maj3lp_1" \
        "vi3 vdd p3 0" "xi3 0 0 p3 p3 hi lo sky130_fd_sc_hd__conb_1" \
        "vt vdd pt 0" "vin in 0 pwl(0 0 1n 0 1.1n $vdd 3n $vdd 3.1n 0)" \
        "xt in yt 0 0 pt pt ils_hd__inv_1" "ct yt 0 10f"]
    set ctl {}
    foreach {a b c} {0 0 0 1 0 0 1 1 0 1 1 1} {
        lappend ctl "alter va dc = [expr {$a * $vdd}]" "alter vb dc = [expr {$b * $vdd}]" "alter vc dc = [expr {$c * $vdd}]" "op"
        foreach v {i(vi1) i(vi2) i(vi3) v(y1) v(y2) v(hi) v(lo)} {
            lappend ctl "let r = $v" "echo RESULT $a$b$c $v \$&r"
        }
    }
    lappend ctl "tran 2p 5n" \
        "meas tran dr trig v(in) val=[expr {$vdd / 2}] rise=1 targ v(yt) val=[expr {$vdd / 2}] fall=1" \
        "meas tran df trig v(in) val=[expr {$vdd / 2}] fall=1 targ v(yt) val=[expr {$vdd / 2}] rise=1" \
        "echo RESULT tran dr \$&dr" "echo RESULT tran df \$&df"
    lappend d ".control" {*}[ngspice_control] "set numdgt=6" {*}$ctl ".endc" ".end"
    return [join $d \n]
}
# run a deck; its RESULT lines, or an error
proc run {name text} {
    global work
    set deck [file join $work $name.spice]
    ils_write $deck $text\n
    set rc [catch {exec {*}[ngspice_cmd [file join $work $name.run]] $deck > [file join $work $name.log] 2>@1}]
    set out [ils_read [file join $work $name.log]]
    set res [lmap l [split $out \n] {if {![string match "RESULT *" $l]} continue; set l}]
    if {$rc || [llength $res] != 30 || [regexp -nocase {error|no such|unknown subckt|could not find} $out]} {
        error "$name: ngspice rc $rc, [llength $res] of 30 results"
    }
    return $res
}

# the port order the deck assumes, read from the files
foreach {f sub want} [list $inv ils_hd__inv_1 {A Y VGND VNB VPB VPWR} \
        $maj ils_hd__maj3lp_1 {A B C X VGND VNB VPB VPWR} \
        $conb sky130_fd_sc_hd__conb_1 {VGND VNB VPB VPWR HI LO}] {
    if {[ils_subckt_ports $f $sub] ne $want} {
        puts "FAIL models_cut: $sub ports {[ils_subckt_ports $f $sub]}, the deck assumes {$want}"; exit 1
    }
}
set fail 0
foreach corner {tt ss} {
    set wholed [deck $corner ".lib $full $corner"]
    set cut [ils_models_line $corner $wholed [file join $work cut_$corner]]
    if {[catch {run whole_$corner $wholed} a]} { puts "FAIL models_cut: $a"; incr fail; continue }
    if {[catch {run cut_$corner [deck $corner $cut]} b]} { puts "FAIL models_cut: $b"; incr fail; continue }
    set n 0
    foreach x $a y $b {
        if {$x ne $y} { puts "FAIL models_cut $corner: whole section '$x', cut '$y'"; incr fail; incr n }
    }
    if {!$n} { puts "ok $corner: [llength $a] values equal to the last of 6 digits (.op in 4 states of 3 cells, 2 delays)" }
    # the comparison sees a wrong model: the other corner's cut, same deck
    set other [expr {$corner eq "tt" ? "ss" : "tt"}]
    set wrong [ils_models_line $other $wholed [file join $work wrong_$corner]]
    if {[catch {run wrong_$corner [deck $corner $wrong]} w]} {
        puts "FAIL models_cut: $w"; incr fail
    } else {
        set same 0
        foreach x $a y $w { if {$x eq $y} { incr same } }
        if {$same == [llength $a]} {
            puts "FAIL models_cut $corner: the $other models' cut gives the same values: the comparison sees nothing"; incr fail
        } else { puts "ok $corner: the $other models' cut differs in [expr {[llength $a] - $same}] of [llength $a] values" }
    }
    # the damaged cut: inv_1's nfet bin (W 0.65, L 0.15) left out
    set bad [file join $work bad_$corner]
    set devs [dict create sky130_fd_pr__nfet_01v8 {{0.15 5} {0.18 0.42}} sky130_fd_pr__pfet_01v8_hvt {} sky130_fd_pr__res_generic_po {}]
    lassign [sim_models_file [dict create model $corner] $devs $bad] path
    if {![catch {run bad_$corner [deck $corner ".include $path"]} c]} {
        puts "FAIL models_cut $corner: a cut without inv_1's nfet bin ran"; incr fail
    } else { puts "ok $corner: a cut without inv_1's nfet bin fails ($c)" }
}
if {$fail} { puts "FAIL models_cut: $fail"; exit 1 }
puts "models cut: the same numbers as the whole section at tt and ss; a cut missing a bin fails"
