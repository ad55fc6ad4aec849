# reports/adders.md and reports/adders_waves.png (sourced by
# scripts/adders/report.tcl md BUILD REPORTS ?--ci-seconds S?).
lassign $argv build reports
set ciseconds ""
foreach {k v} [lrange $argv 2 end] { if {$k eq "--ci-seconds"} { set ciseconds $v } }
set build [file normalize $build]
set sweep [file join $build adders sweep]
set tsv [file join $reports adders_sweep.tsv]
if {![file exists $tsv]} { fail "no $tsv (make adders-sweep)" }
set rows [read_tsv $tsv]
set all [results $sweep]
foreach c {tt ss} { if {![dict exists $all $c]} { fail "no $c results in $sweep (make adders-sweep)" } }
set top [dict create tt 1800 ss 1600]
foreach c {tt ss} { if {![dict exists $all $c [dict get $top $c]]} { fail "no $c [dict get $top $c] mV result in $sweep" } }
set names {}
foreach n $adders::names { if {[dict exists $all tt 1800 adder $n]} { lappend names $n } }
set label $adders::label
set composed [dict get $all tt 1800 composed]

# the run that made the figures: the commit of the tree the report is
# written from, the command, the sweep's date (its tt 1.8 V result)
set commit [expr {[catch {exec git -C $::ils_root describe --always --dirty --abbrev=12} c] ? "unknown" : $c}]
set swdate [clock format [file mtime [file join $sweep tt_1800.result]] -format %Y-%m-%d -gmt 1]
set run "the run of `make adders-sweep` of $swdate, report written at commit $commit"
set md {}
lappend md "# The 8-bit adders at transistor level (specification S13)" ""
lappend md "Written by `make adders-sweep` (`scripts/adders/report.tcl md`) from the sweep's results\
(`BUILD/adders/sweep`, every row in [file tail $tsv]); every figure in it is this run's. `make test`\
(`tests/checks/55_adders.sh`) runs the named vectors (roles longest and named, below) at tt 1.8 V, ss 1.6 V and the lowest\
supplies stated here, and the list of figures not yet met (`reports/unmet.md`) takes the goals from it.\
Every figure and the plot here: $run."
if {$composed} { lappend md "" "**The ripple-carry adder here is the stand-in composed from eight extracted fa_1, not the routed block.**" }
lappend md ""

# --- what is simulated ------------------------------------------------------
lappend md "## What is simulated" ""
lappend md "| adder | what |" "|---|---|"
foreach n $names { lappend md "| [dict get $label $n] | [dict get $adders::what $n] |" }
set blk [file join $build adders block]
set split ""
if {[file exists [file join $build adders block split.txt]]} { set split [string trim [ils_read [file join $build adders block split.txt]]] }
lappend md "" "- Our adders come from the routed block `flow/ils_adders` (its about.md gives the\
design): the merged `6_final.gds` extracted by Magic (`scripts/adders/extract.tcl`: devices and\
parasitic C, hierarchical, no R), then split into the two adders by connectivity\
(`scripts/adders/split.tcl`): each adder is what its own ports reach once the power nets are\
left out; every VPWR/VPB pin of its instances goes to its own supply, VGND/VNB to ground. A\
wiring capacitance between the two adders (they are placed side by side and interleave) stays in\
each with its far end at ground."
if {$split ne ""} { foreach l [split $split \n] { lappend md "  `$l`" } }
lappend md "- Each adder has its own supply source (its energy and leakage are that source's); every\
output (S0..S7, COUT) is loaded by one kit inv_1 (kit SPICE) on a supply of its own, not counted.\
Inputs are ideal ramps (0.5 % of the window), the same for every adder; carry-in 0."
lappend md "- ngspice 45, `combined/sky130.lib.spice`, method gear (the trapezoidal method rings in\
the supply current), gmin 1e-15, abstol 1e-15, the time step capped at [format %.2g [expr {$adders::step_frac * 100}]] % of the window."
lappend md "- **Settling time (the window)** is each adder's own and scales with the supply as a gate's C V / I: T(V) =\
[ft $adders::t_nom] x (V / 1.8 V) x I(1.8 V) / I(V), I the smaller on-current of the 2-stacks of the adder's own\
devices (gates at the rail) at the corner: for each device type in the adder's extracted netlist (the subckts it\
reaches), a stack at the longest L and the narrowest W found there (`scripts/adders/lib.tcl`). Our standard\
adders and both kit RCAs have nfet_01v8 and pfet_01v8_hvt at W 0.42 L 0.15 only: their stacks and windows are the\
ones every adder had before the windows were per adder. Adders with different windows run in ngspice sessions of\
their own. Each state is held one window."
# the stacks of each adder, from the netlists the sweep ran
set stk [dict create]
foreach n $names {
    set nf [file join $build adders net adder_$n.spice]
    if {![file exists $nf]} { fail "no $nf" }
    dict set stk $n [adders::stacks_of [ils_read $nf] $n]
}
set bykey [dict create]
dict for {n st} $stk { dict lappend bykey [adders::stack_names $st] $n }
foreach c {tt ss} {
    set f [file join $sweep stack_$c.tsv]
    if {![file exists $f]} { fail "no $f (the stack currents of the sweep)" }
    set table [adders::stack_table [ils_read $f]]
    dict for {key ns} $bykey {
        set cur [adders::stack_currents $table $key]
        set wl {}
        foreach mv {1800 1600 1200 900 600 400 300 250 200 175 150} {
            if {[dict exists $cur $mv]} { lappend wl "[format %.3f [expr {$mv / 1000.0}]] V [ft [adders::window $cur $mv]]" }
        }
        set what [join [lmap x $key {regsub {^(.*)_w(.*)_l(.*)$} $x {\1 W \2 L \3}}] ", "]
        lappend md "  At $c, [join $ns {, }] (stacks $what): [join $wl {, }]."
    }
}
lappend md "- **Correct**: at the end of every window each sum bit and the carry out is within 10 % of\
the rail A + B wants; a transient passes for an adder when every state of the sequence does.\
**The sweep** (`scripts/adders/sweep.tcl`): the static levels at every 25 mV step from the top\
down (one DC sweep a state, every state of the sequence, every adder: seconds), and the\
transient (minutes a supply) at the top with every vector, at 0.6 V (tt) and 0.3 V, and at each\
adder's lowest supply with right static levels and 25 mV either side. **The lowest supply** of\
an adder is the lowest supply L at which the transient ran and passed, with every transient above\
it passing and the static levels right at every 25 mV step from the top down to L."
lappend md "- **Delay**: from the inputs' 50 % point to the output's last 50 % crossing in the window;\
**settle**: to the last time any output is outside 10 % of the rail it ends at (the worst vector\
is the one with the largest settle)."
lappend md "- **Energy per addition**: VDD times the charge the adder's supply gives over the window of\
that addition (its inputs changing, the outputs settling, the rest of the window's hold), leakage\
over the window included. Below about 0.3 V the window's leakage is most of it, so the tables also\
give it less the standby leakage of the new state times the window (the switching energy alone)."
lappend md "- **Standby leakage**: the adder's supply current in a DC operating point (`.op`) of each of\
the sequence's [llength [dict get $all tt 1800 states]] input states, mean over the states (a\
leakage op whose Newton iteration fails falls back to gmin stepping; its output levels are\
checked against the state)."
lappend md "" "The vector sequence (each state from the one before; make test runs states 0 to $adders::short_end, the sweep runs them below the nominal supply, and all at the nominal one):" ""
lappend md "| state | A + B | role |" "|---|---|---|"
set k 0
foreach s $adders::sequence { lassign $s a b role lab; lappend md "| $k | $lab | $role |"; incr k }
lappend md ""

# --- nominal -----------------------------------------------------------------
lappend md "## At tt 25 C 1.8 V and ss 100 C 1.6 V" ""
lappend md "| corner | adder | correct | S7, longest carry | COUT, longest carry | worst vector (settle) | energy, longest carry | energy, mean of the 4 named vectors | standby leakage (min..max over states) |"
lappend md "|---|---|---|---|---|---|---|---|---|"
foreach c {tt ss} {
    set res [dict get $all $c [dict get $top $c]]
    set k [longest $res]
    foreach n $names {
        if {![dict exists $res adder $n]} continue
        set a [dict get $res adder $n]; set x [dict get $a vectors $k]
        lassign [worst $res $n] wk ws
        set lk [dict values [dict get $a leak]]
        lappend md "| $c [format %.1f [expr {[dict get $top $c] / 1000.0}]] V | [dict get $label $n] | [expr {[dict get $a pass] ? "yes" : "**no**: [join [dict get $a fails] {; }]"}] |\
[ft [dict get $x delay s7]] | [ft [dict get $x delay cout]] | [lindex [dict get $res sequence] $wk 3] ([ft $ws]) | [fe [dict get $x energy]] |\
[fe [named_mean_energy $res $n]] | [fa [dict get $a leak_mean]] ([fa [tcl::mathfunc::min {*}$lk]]..[fa [tcl::mathfunc::max {*}$lk]]) |"
    }
}
lappend md ""

# --- lowest supply ---------------------------------------------------------
lappend md "## The lowest supply" ""
lappend md "| corner | adder | lowest passing supply | below it | window there | S7 there | energy there (less leakage) | standby leakage there |"
lappend md "|---|---|---|---|---|---|---|---|"
set lows [dict create]
foreach c {tt ss} {
    foreach n $names {
        # the kit layout extracted runs the transient at the top only: its
        # lowest supply is its static levels' (next table)
        if {$n eq "kitx"} continue
        if {![llength [lmap r $rows {expr {[dict get $r corner] eq $c && [dict get $r adder] eq $n ? 1 : [continue]}}]]} continue
        lassign [lowest_of $rows $c $n] low below
        dict set lows $c $n $low
        if {$low eq ""} { lappend md "| $c | [dict get $label $n] | none | | | | | |"; continue }
        set res [dict get $all $c $low]
        set k [longest $res]
        set why "-"
        if {$below ne "" && [dict exists $all $c $below adder $n] && ![dict get $all $c $below adder $n pass]} {
            set why "[format %.3f [expr {$below / 1000.0}]] V fails: [join [lrange [dict get $all $c $below adder $n fails] 0 1] {; }]"
        } elseif {$below ne ""} {
            set dc [ils_read [file join $sweep dc_$c.result]]
            set why "[format %.3f [expr {$below / 1000.0}]] V: the transient passes, but a static level is wrong ([lindex [dict get $dc adder $n $below wrong] 0])"
        } elseif {$below eq ""} { set why "no transient run below it" }
        lappend md "| $c | [dict get $label $n] | **[format %.3f [expr {$low / 1000.0}]] V** | $why | [ft [adders::window_of $res $n]] |\
[ft [dict get $res adder $n vectors $k delay s7]] | [fe [dict get $res adder $n vectors $k energy]] ([fe [e_less_leak $res $n $k]]) | [fa [dict get $res adder $n leak_mean]] |"
    }
}
lappend md ""

lappend md "The lowest supply with right static levels (every state of the sequence, one DC sweep a\
state, every 25 mV step; the transient's window cannot make up for a wrong static level):" ""
lappend md "| corner | [join [lmap n $adders::names {dict get $label $n}] { | }] |" "|---|[string repeat ---| [llength $adders::names]]"
foreach c {tt ss} {
    set dc [ils_read [file join $sweep dc_$c.result]]
    set line "| $c |"
    foreach n $adders::names {
        if {![dict exists $dc lowest $n]} { append line " - |"; continue }
        set l [dict get $dc lowest $n]
        set b [expr {$l eq "" ? "" : $l - 25}]
        append line " [expr {$l eq "" ? "none" : [format "%.3f V" [expr {$l / 1000.0}]]}][expr {$b ne "" && $b >= 25 ? " ([lindex [dict get $dc adder $n $b wrong] 0] at [format %.3f [expr {$b / 1000.0}]] V)" : ""}] |"
    }
    lappend md $line
}
lappend md ""

# --- against the kit RCA, a user's figures -----------------------------------
proc fig {c mv n what} {
    global all
    if {![dict exists $all $c $mv adder $n]} { return "-" }
    set res [dict get $all $c $mv]; set k [longest $res]
    # a delay or an energy where the adder fails there is no figure
    if {$what in {s7 e} && ![dict get $res adder $n pass]} { return "fails" }
    switch $what {
        s7 { ft [dict get $res adder $n vectors $k delay s7] }
        e { fe [dict get $res adder $n vectors $k energy] }
        leak { fa [dict get $res adder $n leak_mean] }
    }
}
lappend md "## Beside the kit RCA and a user's figures" ""
lappend md "The column \"a user (kit RCA)\" is what a new user measured on the kit RCA (eight kit fa_1 from the kit SPICE,\
each output loaded by an inv_1). Measured here:" ""
set hdr "| figure | a user (kit RCA) |"; set sep "|---|---|"
foreach n $names { append hdr " [dict get $label $n] |"; append sep "---|" }
lappend md $hdr $sep
proc lowtext {c n} {
    global lows sweep
    if {$n eq "kitx"} {
        set dc [ils_read [file join $sweep dc_$c.result]]
        if {![dict exists $dc lowest $n]} { return "-" }
        return [format "%.3f V (static levels)" [expr {[dict get $dc lowest $n] / 1000.0}]]
    }
    if {![dict exists $lows $c $n]} { return "-" }
    set l [dict get $lows $c $n]; expr {$l eq "" ? "-" : [format "%.3f V" [expr {$l / 1000.0}]]}
}
foreach {f theirs c mv what} {
    "S7 at 1.8 V, tt" "1.04 ns" tt 1800 s7
    "S7 at 0.6 V, tt" "2.02 us" tt 600 s7
    "S7 at the adder's lowest supply, tt" "-" tt low s7
    "energy per addition at 1.8 V, tt" "230 fJ" tt 1800 e
    "energy per addition at 0.6 V, tt" "-" tt 600 e
    "energy per addition at the adder's lowest supply, tt" "-" tt low e
    "standby leakage, tt 1.8 V" "44 pA" tt 1800 leak
    "standby leakage, ss 100 C 1.6 V" "-" ss 1600 leak
} {
    set line "| $f | $theirs |"
    foreach n $names {
        set m $mv
        # the adder's own lowest passing supply (the table above; the kit
        # layout extracted runs the transient at the top only)
        if {$mv eq "low"} { set m [expr {[dict exists $lows $c $n] ? [dict get $lows $c $n] : ""}] }
        append line " [expr {$m eq "" ? "-" : [fig $c $m $n $what]}] |"
    }
    lappend md $line
}
set line "| correct down to, tt | 0.175 V |"; foreach n $names { append line " [lowtext tt $n] |" }; lappend md $line
set line "| correct down to, ss 100 C | 0.16 V |"; foreach n $names { append line " [lowtext ss $n] |" }; lappend md $line
lappend md ""

# --- the lp adders against their goals -----------------------------------------
# cells/targets.tcl adders_lp_*: leakage against the kit RCA extracted like
# ours (kitx, the reference of the lp cells' own goals), the lowest supply
set lp [lmap n {rcalp clalp} {expr {$n in $names ? $n : [continue]}}]
if {[llength $lp]} {
    lappend md "## The lp adders" ""
    lappend md "The two adders again, each cell its lp twin (flow/ils_adders/about.md, \"The lp adders\"; the tie\
cells are the standard tielo_1/tiehi_1: the library has no lp tie). Their goals (cells/targets.tcl,\
adders_lp_*): standby leakage at most 0.25x the kit RCA's at tt 25 C 1.8 V and 0.5x at ss 100 C 1.6 V,\
against the kit RCA extracted from the kit's layout like ours (the reference the lp cells' own goals\
take, `[dict get $label kitx]` here), and correct at 0.175 V or lower at tt. Beside them the\
standard adders and the kit SPICE netlist's RCA:" ""
    set hdr "| figure |"; set sep "|---|"
    foreach n $names { if {$n ne "kitx"} { append hdr " [dict get $label $n] |"; append sep "---|" } }
    lappend md $hdr $sep
    foreach {c mv} {tt 1800 ss 1600} {
        if {![dict exists $all $c $mv adder kitx]} continue
        set res [dict get $all $c $mv]
        set ref [dict get $res adder kitx leak_mean]
        set line "| standby leakage / the kit RCA extracted's ([fa $ref]), $c [format %.1f [expr {$mv / 1000.0}]] V |"
        foreach n $names {
            if {$n eq "kitx"} continue
            append line [expr {[dict exists $res adder $n] ? [format " %.3fx |" [expr {[dict get $res adder $n leak_mean] / $ref}]] : " - |"}]
        }
        lappend md $line
    }
    set line "| lowest passing supply, tt (25 mV steps) |"
    foreach n $names { if {$n ne "kitx"} { append line " [lowtext tt $n] |" } }
    lappend md $line ""
}
# (why the figures differ from a user's: notes written from the run of
# 2026-12-17, in docs/guide.md, never pasted here as this run's figures)
lappend md "Why these figures differ from a user's (the kit netlist's missing parasitics, what an energy\
counts, the states a leakage is the mean of): docs/guide.md, \"The adders' figures: notes from the run of\
2026-12-17\" (its figures are that run's, not this one's)." ""

# --- over the supply ---------------------------------------------------------
lappend md "## Longest-carry S7 delay over the supply (tt)" ""
set hdr "| supply | windows (each adder's own) |"; set sep "|---|---|"
foreach n $names { append hdr " [dict get $label $n] |"; append sep "---|" }
append hdr " lookahead / ripple | lp lookahead / lp ripple |"; append sep "---|---|"
lappend md $hdr $sep
set mvs [lsort -integer -decreasing [dict keys [dict get $all tt]]]
foreach mv $mvs {
    if {$mv % 100 && [lsearch [dict values [dict get $lows tt]] $mv] < 0 && $mv > 400} continue
    set res [dict get $all tt $mv]; set k [longest $res]
    set wins {}
    foreach n $names { if {[dict exists $res adder $n]} { set w [ft [adders::window_of $res $n]]; if {$w ni $wins} { lappend wins $w } } }
    set line "| [format %.3f [expr {$mv / 1000.0}]] V | [join $wins {, }] |"
    foreach n $names {
        if {![dict exists $res adder $n]} { append line " - |"; continue }
        set a [dict get $res adder $n]
        append line " [expr {[dict get $a pass] ? [ft [dict get $a vectors $k delay s7]] : "fails"}] |"
    }
    foreach {r c} {rca cla rcalp clalp} {
        if {[dict exists $res adder $r] && [dict exists $res adder $c] && [dict get $res adder $r pass] && [dict get $res adder $c pass]} {
            append line [format " %.2f |" [expr {[dict get $res adder $c vectors $k delay s7] / [dict get $res adder $r vectors $k delay s7]}]]
        } else { append line " - |" }
    }
    lappend md $line
}
lappend md "" "Standby leakage over the supply (tt, mean of the states; the goals, half the kit RCA's for ours and 0.25x the kit RCA extracted's for the lp adders, are judged at 1.8 V):" ""
set hdr "| supply |"; set sep "|---|"
foreach n $names { if {$n ne "kitx"} { append hdr " [dict get $label $n] |"; append sep "---|" } }
append hdr " ripple / kit | lookahead / kit | lp ripple / kit | lp lookahead / kit |"; append sep "---|---|---|---|"
lappend md $hdr $sep
foreach mv $mvs {
    set res [dict get $all tt $mv]
    set line "| [format %.3f [expr {$mv / 1000.0}]] V |"
    foreach n $names { if {$n ne "kitx"} { append line " [expr {[dict exists $res adder $n] ? [fa [dict get $res adder $n leak_mean]] : "-"}] |" } }
    foreach n {rca cla rcalp clalp} {
        append line [expr {[dict exists $res adder $n] && [dict exists $res adder kit] ? [format " %.2fx |" [expr {[dict get $res adder $n leak_mean] / [dict get $res adder kit leak_mean]}]] : " - |"}]
    }
    lappend md $line
}
lappend md "" "Every supply of the sweep, both corners, with energy and leakage: [file tail $tsv]." ""

# --- with R ------------------------------------------------------------------
# reports/adders_rc.tsv (make adders-rc, run by adders-sweep): the longest
# carry with the block's wiring R beside the sweep's C-only figures
set rctsv [file join $reports adders_rc.tsv]
if {![file exists $rctsv]} { fail "no $rctsv (make adders-rc)" }
lappend md "## With R (the block extracted with its wiring resistance)" ""
lappend md "The routed block extracted again by Magic with R as well as C (`scripts/adders/extract.sh BUILD\
ils_adders wire`, `extract.tcl` with `ILS_R=wire`: flattened first, `extract do resistance`,\
`extresist tolerance 10`, `ext2spice extresist on`, the diffusion and licon R left to the kit's FET\
models), split the same way (`split.tcl`: a net is the nodes its resistors join; the power nets'\
R shorted, each adder on its own ideal supply as above; R under 1 ohm shorted), simulated on the same\
bench with the longest carry alone (from its previous state), the step cap as the sweep's.\
C-only: the sweep's figures at the same corner and supply (every row: [file tail $rctsv]). At the\
lowest supplies the wiring R is nothing against the devices' resistance: what moves there is the\
R+C netlist's capacitance (below)." ""
if {[file exists [file join $build adders block_wire split.txt]]} {
    foreach l [split [string trim [ils_read [file join $build adders block_wire split.txt]]] \n] { lappend md "  `$l`" }
    lappend md ""
}
lappend md "| corner | supply | adder | passes C / R+C | S7 C | S7 R+C | COUT C | COUT R+C | energy C | energy R+C | S7 R+C / C | energy R+C / C | ngspice with R |"
lappend md "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach r [read_tsv $rctsv] {
    set yn {{x} {expr {$x ? "yes" : "no"}}}
    lappend md "| [dict get $r corner] | [format %.3f [expr {[dict get $r mv] / 1000.0}]] V | [dict get $label [dict get $r adder]] |\
 [apply $yn [dict get $r pass_c]] / [apply $yn [dict get $r pass_rc]] | [ft [dict get $r s7_c_s]] | [ft [dict get $r s7_rc_s]] |\
 [ft [dict get $r cout_c_s]] | [ft [dict get $r cout_rc_s]] | [fe [dict get $r energy_c_J]] | [fe [dict get $r energy_rc_J]] |\
 [dict get $r s7_ratio] | [dict get $r energy_ratio] | [dict get $r ngspice_rc_s] s |"
}
lappend md ""
lappend md "Why the extraction with R is flattened and keeps the wiring R alone, and what the R+C netlist\
adds: docs/guide.md, \"The adders with R: notes from the run of 2026-12-17\"." ""

# --- the paper -------------------------------------------------------------
lappend md "## The paper's figures (reported only)" ""
lappend md "The paper (section 6, Fig. 10) simulates the longest carry, 11111111 + 00000001, in its 0.35 um\
process at a monitor current of 10 nA (about 0.6 V, as the user reads it): S7 after 5.1 us for its ripple-carry adder and\
3.4 us for its lookahead adder, with 9 and 5 threshold gates from X0, Y0 to S7 (ours: 10 and 4,\
flow/ils_adders/about.md; their lp twins the same). Beside them, ours at tt 0.6 V:\
ripple-carry [fig tt 600 rca s7], lookahead [fig tt 600 cla s7]; from lp cells, ripple-carry\
[fig tt 600 rcalp s7], lookahead [fig tt 600 clalp s7]. Different process, device sizes and\
supply definition: no figure here is judged against the paper's." ""

# --- plot ------------------------------------------------------------------
# panels: tt 1.8 V with every adder of ours, then each pair (the standard
# adders, the lp ones) at the lowest supply at which both of the pair pass
set outdir [file join $build adders report]
file mkdir $outdir
set ours [lmap n {rca cla rcalp clalp} {expr {$n in $names ? $n : [continue]}}]
set panels [list [wave_panel $sweep tt 1800 "tt 1.8 V: 11111111 + 00000001" $ours]]
set pairs {}
foreach {r c what} {rca cla "" rcalp clalp ", lp cells"} {
    if {$r ni $names || $c ni $names} continue
    set low [lowest_of_both [list [dict get $lows tt $r] [dict get $lows tt $c]]]
    if {$low eq "" || $low == 1800} continue
    if {![file exists [file join $sweep tt_$low.data]]} continue
    if {[dict exists $all tt $low adder $r] && [dict exists $all tt $low adder $c]} {
        lappend panels [wave_panel $sweep tt $low "tt [format %.3f [expr {$low / 1000.0}]] V, the lowest of both$what: 11111111 + 00000001" [list $r $c]]
        lappend pairs "[format %.3f [expr {$low / 1000.0}]] V ($r and $c)"
        continue
    }
    # the pair's lowest supplies were found apart (the sweep's refinement
    # runs an adder alone): each at its own
    foreach n [list $r $c] {
        set l [dict get $lows tt $n]
        if {$l eq "" || ![dict exists $all tt $l adder $n] || ![file exists [file join $sweep tt_$l.data]]} continue
        lappend panels [wave_panel $sweep tt $l "tt [format %.3f [expr {$l / 1000.0}]] V, the lowest of $n: 11111111 + 00000001" [list $n]]
        lappend pairs "[format %.3f [expr {$l / 1000.0}]] V ($n)"
    }
}
plot_waves [file join $outdir adders_waves.mvg] $panels [string map {` ""} $run]
set png [file join $reports adders_waves.png]
if {[catch {exec convert mvg:[file join $outdir adders_waves.mvg] $png} err]} { fail "convert: $err" }
lappend md "## Waveforms" ""
lappend md "S0..S7 and COUT of our adders on the longest carry, at tt 1.8 V (all [llength $ours])[expr {[llength $pairs] ? " and, for the\
standard pair and the lp pair, at the lowest supply at which both of the pair pass, or each at its own where\
the sweep found them apart ([join $pairs {, }])" : ""}], as the paper's Fig. 10 (drawn by scripts/adders/report.tcl in ImageMagick's vector\
format, PNG by its convert; the waveforms stay in BUILD/adders/sweep; $run):" "" "!\[longest-carry waveforms\](adders_waves.png)" ""

# --- times -----------------------------------------------------------------
lappend md "## Time" ""
set secs 0.0; set n 0
dict for {c l} $all { dict for {mv res} $l { set secs [expr {$secs + [dict get $res seconds]}]; incr n } }
lappend md [format "The sweep: %d supplies at two corners, ngspice analysis %.0f s in all (two sessions at once)." $n $secs]
set ci [file join [file dirname [file normalize [info script]]] report_ci.md]
if {[file exists $ci]} { lappend md "" [string trim [ils_read $ci]] }
set f [open [file join $reports adders.md] w]; puts $f [join $md \n]; close $f
puts "adders report: [file join $reports adders.md], $png"
