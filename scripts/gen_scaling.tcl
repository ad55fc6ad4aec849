# The scaling series of the benchmark (specification S14.4): generated xschem
# schematics of growing cells, 2 to 62 devices, and their declared
# functions, written to tests/cases/scaling/ (committed; regenerate with
# `tclsh scripts/gen_scaling.tcl tests/cases/scaling`).
#   inverter chains      inv_chain_N   N = 1..30   (2N devices, N stages)
#   NAND-n and NOR-n     nand_n nor_n  n = 2..8    (2n devices)
#   at-least-k-of-n      atleast_KofN  series-parallel networks plus an
#                        output inverter: every k-subset of the inputs in
#                        series pulls Xb down, every (n-k+1)-subset pulls it
#                        up (maj3 is 2 of 3: 14 devices; 3 of 5: 62)
#   a full adder         fa_maj        the paper's, from majority stages
#                        (42 devices, 6 stages, outputs COUT and SUM)
set outdir [lindex $argv 0]
if {$outdir eq ""} { puts stderr "usage: tclsh scripts/gen_scaling.tcl OUTDIR"; exit 2 }
file mkdir $outdir

# A device: {name type d g s w}; every body on VNB/VPB.
proc sch_text {inputs output devices} {
    set t "v {xschem version=3.4.7 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set i 0; set y -600
    foreach p $inputs {
        append t "C {devices/ipin.sym} 0 $y 0 0 {name=p[incr i] lab=$p}\n"; incr y 30
    }
    foreach p $output {
        append t "C {devices/opin.sym} 200 $y 0 0 {name=p[incr i] lab=$p}\n"; incr y 30
    }
    foreach p {VGND VNB VPB VPWR} {
        append t "C {devices/iopin.sym} 400 $y 0 0 {name=p[incr i] lab=$p}\n"; incr y 30
    }
    set l 0; set x 100
    foreach dev $devices {
        lassign $dev name type d g s w
        set y [expr {$type eq "nfet" ? 0 : 200}]
        set sym [expr {$type eq "nfet" ? "nfet_01v8" : "pfet_01v8_hvt"}]
        set body [expr {$type eq "nfet" ? "VNB" : "VPB"}]
        append t "C {sky130_fd_pr/$sym.sym} $x $y 0 0 {name=$name\nL=0.15\nW=$w\nnf=1\nmult=1\n"
        append t "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
        append t "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
        append t "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=$sym\nspiceprefix=X\n}\n"
        # xschem's fet symbols: drain above, source below, gate left, body right
        foreach {dx dy flip net} [list 20 -30 1 $d 20 30 1 $s -20 0 0 $g 20 0 1 $body] {
            append t "C {devices/lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr l] sig_type=std_logic lab=$net}\n"
        }
        incr x 200
    }
    return $t
}

proc subsets {list k} {
    if {$k == 0} { return [list {}] }
    if {[llength $list] < $k} { return {} }
    set first [lindex $list 0]; set rest [lrange $list 1 end]
    set out {}
    foreach s [subsets $rest [expr {$k - 1}]] { lappend out [linsert $s 0 $first] }
    return [concat $out [subsets $rest $k]]
}

# Series chains from `top` to `rail`, one per subset, in parallel.
proc chains {type top rail sets w prefix devVar nVar} {
    upvar 1 $devVar devs $nVar n
    set c 0
    foreach s $sets {
        incr c
        set node $top
        set i 0
        foreach in $s {
            incr i
            set next [expr {$i == [llength $s] ? $rail : "${prefix}${c}_$i"}]
            lappend devs [list M[incr n] $type $node $in $next $w]
            set node $next
        }
    }
}

set letters {A B C D E F G H}
set cases {}
for {set N 1} {$N <= 30} {incr N} {
    set devs {}; set n 0
    set out [expr {$N % 2 ? "Y" : "X"}]
    for {set i 1} {$i <= $N} {incr i} {
        set a [expr {$i == 1 ? "A" : "y[expr {$i - 1}]"}]
        set y [expr {$i == $N ? $out : "y$i"}]
        lappend devs [list M[incr n] pfet $y $a VPWR 1] [list M[incr n] nfet $y $a VGND 0.65]
    }
    lappend cases inv_chain_$N [list A] $out [expr {$N % 2 ? {!$A} : {$A}}] $devs inv_1
}
for {set m 2} {$m <= 8} {incr m} {
    set ins [lrange $letters 0 [expr {$m - 1}]]
    set and [join [lmap a $ins {string cat {$} $a}] {&&}]
    set or [join [lmap a $ins {string cat {$} $a}] {||}]
    foreach kind {nand nor} {
        set devs {}; set n 0
        set par [expr {$kind eq "nand" ? "pfet" : "nfet"}]
        set ser [expr {$kind eq "nand" ? "nfet" : "pfet"}]
        foreach a $ins {
            lappend devs [list M[incr n] $par Y $a [expr {$par eq "pfet" ? "VPWR" : "VGND"}] [expr {$par eq "pfet" ? 1 : 0.65}]]
        }
        chains $ser Y [expr {$ser eq "pfet" ? "VPWR" : "VGND"}] [list $ins] [expr {$ser eq "pfet" ? 1 : 0.65}] s devs n
        lappend cases ${kind}_$m $ins Y [expr {$kind eq "nand" ? "!($and)" : "!($or)"}] $devs [expr {$m <= 4 ? "${kind}${m}_1" : "${kind}4_1"}]
    }
}
foreach {k m} {2 3 2 4 3 4 2 5 3 5} {
    set ins [lrange $letters 0 [expr {$m - 1}]]
    set devs {}; set n 0
    chains nfet Xb VGND [subsets $ins $k] 0.42 n devs n
    chains pfet Xb VPWR [subsets $ins [expr {$m - $k + 1}]] 0.42 p devs n
    lappend devs [list M[incr n] pfet X Xb VPWR 1] [list M[incr n] nfet X Xb VGND 0.65]
    lappend cases atleast_${k}of$m $ins X "[join [lmap a $ins {string cat {$} $a}] +] >= $k" $devs maj3_1
}

# a full adder as the paper builds it (section 6, Fig. 9(a)): the carry is
# the majority of A, B, CIN, the sum the majority of its inverse, CIN and
# the majority of A, B and that inverse; in CMOS each majority is an
# inverting majority stage and an inverter: six stages, two outputs
proc maji {a b c out devVar nVar tag} {
    upvar 1 $devVar devs $nVar n
    chains nfet $out VGND [subsets [list $a $b $c] 2] 0.42 n$tag devs n
    chains pfet $out VPWR [subsets [list $a $b $c] 2] 0.42 p$tag devs n
}
set devs {}; set n 0
maji A B CIN Cb devs n c
lappend devs [list M[incr n] pfet COUT Cb VPWR 1] [list M[incr n] nfet COUT Cb VGND 0.65]
maji A B Cb mb devs n m
lappend devs [list M[incr n] pfet m mb VPWR 0.42] [list M[incr n] nfet m mb VGND 0.42]
maji Cb CIN m Sb devs n s
lappend devs [list M[incr n] pfet SUM Sb VPWR 1] [list M[incr n] nfet SUM Sb VGND 0.65]
lappend cases fa_maj {A B CIN} {COUT SUM} [list {$A + $B + $CIN >= 2} {($A + $B + $CIN) % 2 == 1}] $devs fa_1

set man [open [file join $outdir scaling.tcl] w]
puts $man "# Declared functions of the generated scaling series (scripts/gen_scaling.tcl)."
foreach {name ins out fn devs kit} $cases {
    set f [open [file join $outdir $name.sch] w]
    puts -nonewline $f [sch_text $ins $out $devs]
    close $f
    puts $man [list declare_cell $name $out $fn $kit]
}
close $man
puts "scaling series: [expr {[llength $cases] / 6}] cells in $outdir"
