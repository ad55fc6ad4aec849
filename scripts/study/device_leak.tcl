# Leakage study, device level: the off-state current of
# one sky130_fd_pr__nfet_01v8 and one sky130_fd_pr__pfet_01v8_hvt against
# channel length, at the widths the cells use, at tt (25 C, 1.80 V) and ss
# (100 C, 1.60 V), to show whether a long-L gain follows a smooth trend or
# lives in one model bin (the models are binned in L at 0.15, 0.18, 0.25,
# 0.5 um and in W at 0.42, 0.55, 1.0, 3.0 um).
#
# Usage: tclsh scripts/study/device_leak.tcl OUTDIR ?SIZES? ?LS?
#   SIZES: {nfet {W ...} pfet {W ...}} (default: the cells' widths below),
#   LS: the lengths in um (default 0.15 to 0.50 in 0.01 steps); the width
#   sweep of the lp sizes (scripts/study/lp_sweep.sh) passes its own.
#   One ngspice session per corner, every (type, W, L) an instance with its
#   own sources, one .op; models from libs.tech/combined/sky130.lib.spice,
#   gmin 1e-15 as scripts/sim/sim.tcl.  No junction areas (ad=as=0): the
#   channel alone, which is what L changes.  Off state: nfet D=VDD G=S=B=0,
#   current out of the VDD source on D; pfet S=B=VDD G=VDD D=0, current out
#   of S's and B's sources (B: GIDL into the well).  Writes OUTDIR/CORNER.tsv
#   (type w_um l_um leak_A bulk_A) and prints one line per corner.  A size
#   the models reject at a corner (a fatal BSIM4 parameter check) is left
#   out, the corner rerun, and the size listed as "rejected" (in the TSV
#   too); a corner that does not finish fails (exit 1).
source [file join [file dirname [file dirname [file normalize [info script]]]] sim common.tcl]
lassign $argv out sizes ls
if {$out eq ""} { puts stderr "usage: tclsh scripts/study/device_leak.tcl OUTDIR ?SIZES? ?LS?"; exit 2 }
file mkdir $out
set out [file normalize $out]
set corners {tt {25 1.80} ss {100 1.60}}
# widths: the cells' nfet 0.42/0.52/0.65, pfet 0.42/0.79/1.00
if {$sizes eq ""} { set sizes {nfet {0.42 0.65} pfet {0.42 0.79 1.0}} }
if {$ls eq ""} {
    for {set l 150} {$l <= 500} {incr l 10} { lappend ls [format %.2f [expr {$l / 1000.0}]] }
}
# the bin edges themselves, either side: 0.18 and 0.25 are in the list
set fails 0
foreach {corner tv} $corners {
    lassign $tv temp vdd
    # sizes the models reject at this corner (a BSIM4 parameter check is
    # fatal and names one instance a run): left out and rerun, each listed
    set rejected {}
    while 1 {
        set d [list "* device leakage against L, $corner (scripts/study/device_leak.tcl)" \
            ".lib [ils_pdk]/sky130A/libs.tech/combined/sky130.lib.spice $corner" \
            ".option gmin=1e-15 abstol=1e-15" ".temp $temp"]
        set ctl {}
        set plan {}
        set n 0
        foreach {type ws} $sizes {
            foreach w $ws {
                foreach l $ls {
                    set id "d[incr n]"
                    if {[list $type $w $l] in $rejected} continue
                    if {$type eq "nfet"} {
                        lappend d "v${id}d ${id}d 0 $vdd" "x$id ${id}d 0 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l"
                        lappend ctl "echo DEV $id \$&i(v${id}d) 0"
                    } else {
                        # G and S at VDD, D at 0, B on its own source
                        lappend d "v${id}s ${id}s 0 $vdd" "v${id}b ${id}b 0 $vdd" \
                            "x$id 0 ${id}s ${id}s ${id}b sky130_fd_pr__pfet_01v8_hvt w=$w l=$l"
                        lappend ctl "echo DEV $id \$&i(v${id}s) \$&i(v${id}b)"
                    }
                    lappend plan $id [list $type $w $l]
                }
            }
        }
        set deck [file join $out $corner.spice]
        set f [open $deck w]
        puts $f [join $d \n]
        puts $f ".control\n[ngspice_control_text]op\n[join $ctl \n]\necho STUDY DONE\n.endc\n.end"
        close $f
        set t0 [clock milliseconds]
        # the corner's own working folder (.spiceinit, bsim4v5.out), one thread
        catch {exec {*}[ngspice_cmd [file join $out $corner.run]] $deck > $out/$corner.log 2> $out/$corner.log.err}
        set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
        set text [ils_read $out/$corner.log]
        set err [ils_read $out/$corner.log.err]
        set new {}
        foreach {- inst} [regexp -all -inline {device instance m\.x(d[0-9]+)} $err] {
            if {[dict exists $plan $inst]} { lappend new [dict get $plan $inst] }
        }
        if {![llength $new] || [llength $rejected] > 40} break
        lappend rejected {*}$new
    }
    if {![regexp -line {^STUDY DONE} $text]} { puts "FAIL $corner: ngspice did not finish, see $out/$corner.log"; incr fails; continue }
    set got {}
    foreach {- id a b} [regexp -all -inline -line {^DEV (\S+) (\S+) (\S+)$} $text] { dict set got $id [list $a $b] }
    set t [open $out/$corner.tsv w]
    puts $t "type\tw_um\tl_um\tleak_A\tbulk_A"
    dict for {id p} $plan {
        if {![dict exists $got $id]} { puts "FAIL $corner: no result for $p"; incr fails; continue }
        lassign [dict get $got $id] a b
        # ngspice's i(V) is into the + terminal: out of the supply is -i
        set leak [expr {-($a + $b)}]
        puts $t [join [list {*}$p [format %.4e $leak] [format %.4e [expr {-$b}]]] \t]
    }
    foreach r $rejected { puts $t [join [list {*}$r rejected rejected] \t] }
    close $t
    puts [format "DEVICE %s (%d C, %.2f V): %d sizes, L %s..%s um, %d rejected by the models%s, ngspice %.1f s (last run) -> %s" \
        $corner $temp $vdd [dict size $plan] [lindex $ls 0] [lindex $ls end] [llength $rejected] \
        [expr {[llength $rejected] ? " ([join [lmap r $rejected {join $r /}] {, }])" : ""}] $secs $out/$corner.tsv]
}
exit [expr {$fails > 0}]
