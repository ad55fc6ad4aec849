#!/usr/bin/env tclsh
# The nearest kit reference of a cell with no kit counterpart (specification S1.2):
# the smallest network of sky130_fd_sc_hd cells with the same function,
# built from the declared function (cells/cells.tcl), never by hand.
#
# Usage: tclsh scripts/kitnet.tcl BUILD ?--manifest F? ?--reports DIR? ?--out DIR?
#                                        ?--cells "C ..."?
#   Writes OUT (default BUILD/kitnet: Verilog, Yosys script and log,
#   netlists, ngspice decks and logs, STA script and log) and
#   REPORTS/kitnet.md and REPORTS/kitnet.tsv (REPORTS defaults to reports/).
#
# Which cells: every cell whose declared function is not its nearest kit
# cell's (the kit Liberty's function, pins mapped by scripts/sim/kitmap.tcl,
# complemented where the map says "inverted"); an lp variant (declared with
# `base`) takes its base cell's verdict and network.  --cells limits the
# list (each named cell must be one of them).
#
# The network, per distinct function:
#  1. Verilog: two modules per function, `assign OUT = SOP;` from
#     function_sum_of_products (src/function.tcl), its terms in that order
#     and reversed (`kitnet_forms`).
#  2. One Yosys run: proc, opt, techmap, then each ABC script of
#     `kitnet_scripts` (area-oriented, below) on a copy of the design, mapped
#     to the kit tt Liberty without the cells of ORFS sky130hd's
#     DONT_USE_CELLS (read from $FLOW_HOME/platforms/sky130hd/config.mk);
#     each result written as JSON.  Per function the network of fewest
#     sites over both forms and every script wins (then fewest cells, then
#     the first form and script).
#  3. Area: the kit cells' widths (kit LEF) summed, in sites of 0.46 um.
#  4. Leakage and levels: ngspice, one session per corner (tt 25 C 1.80 V,
#     ss 100 C 1.60 V; .lib combined/sky130.lib.spice CORNER; gmin 1e-15),
#     every network as a whole from the kit's SPICE netlist, each kit cell
#     on its own VPWR VPB VGND VNB sources (the network's leakage is their
#     sum, each cell's share is reported); one .op per input state.  Every
#     network's output must be at the declared level (within 10 % of the
#     rail) in every state at both corners, or the run fails: a wrong
#     mapping fails loud.  Leakage = current out of VPWR and VPB.
#  5. Delay: OpenSTA with the kit tt Liberty: worst input-to-output arrival
#     at 0.05 ns input transition and 5 fF load (the datasheets' point).
#  6. DC lowest supply (specification S4.7, target vmin_lp): each network as a subckt
#     of kit cells (OUT/networks.spice, OUT/networks.dict), the kit cells
#     extracted from their own layouts like ours (checks/extract_kit_rc.sh),
#     beside our cells on scripts/sim/vmin.tcl's bench (--kitnet), written
#     to OUT/vmin/vmin.result, which scripts/unmet.tcl reads for the cells no
#     kit cell matches.  Needs BUILD/rc/CELL.spice (make test's simulation).
#     The leakage sessions of step 4 then run again with those extracted
#     kit cells (OUT/tt_x.spice, OUT/ss_x.spice): the like-for-like
#     reference, column extracted_leakage_A of REPORTS/kitnet.tsv.
# Exit 1 with "FAIL" lines on any failure; the last line carries the
# figures.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sim common.tcl]
source [file join $root scripts kitnet_lib.tcl]
package require json

# Area-oriented ABC scripts, tried in this order.  map -a and amap are
# ABC's area mappers; &nf -a its area-oriented cut mapper; &deepsyn
# (fixed iterations and seed, no timeout: the same result every run)
# restructures the AIG towards fewer nodes before mapping.
set kitnet_scripts {
    map_a     {strash; dch -f; map -a; topo}
    amap      {strash; dch -f; amap; topo}
    nf_a      {strash; &get -n; &dch -f; &nf -a -R 1000; &put}
    deep_amap {strash; &get -n; &deepsyn -I 1 -J 50 -S 1; &put; dch -f; amap; topo}
    deep_nf_a {strash; &get -n; &deepsyn -I 1 -J 50 -S 1; &dch -f; &nf -a -R 1000; &put}
}
# The Verilog forms of each function: its sum of products with the terms in
# function_sum_of_products' order and reversed (ABC's restructuring starts
# from the AIG they give, and for maj5 the reversed order maps 1 site
# smaller); every script runs on both.
set kitnet_forms {sop forward sop_rev reverse}
set corners {
    tt {temp 25  vdd 1.80}
    ss {temp 100 vdd 1.60}
}
set slew_ns 0.05
set load_pf 0.005
set site_um 0.46

proc usage {} {
    puts stderr "usage: tclsh scripts/kitnet.tcl BUILD ?--manifest F? ?--reports DIR? ?--out DIR? ?--cells \"CELL ...\"?"
    exit 2
}
proc fail {msg} { puts "FAIL kitnet: $msg"; exit 1 }

if {[llength $argv] < 1} usage
set argv [lassign $argv build]
set manifest ""; set reports [file join $root reports]; set only {}; set out ""
foreach {k v} $argv {
    switch -- $k {
        --manifest { set manifest $v }
        --reports  { set reports $v }
        --out      { set out $v }
        --cells    { set only $v }
        default    { usage }
    }
}
if {[llength $argv] % 2} usage
if {[catch {ils_load_manifest $manifest} msg]} { fail "manifest: $msg" }
set build [file normalize $build]
if {$out eq ""} { set out [file join $build kitnet] }
set out [file normalize $out]
file delete -force $out
file mkdir $out $reports
set pdk [ils_pdk]
set kitref [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set lib_tt [file join $kitref lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set kit_lef [file join $kitref lef sky130_fd_sc_hd.lef]
set flow [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform_mk [file join $flow platforms sky130hd config.mk]
foreach f [list $lib_tt $kit_lef [ils_kit_spice] $platform_mk] {
    if {![file readable $f]} { fail "cannot read $f" }
}
set libtext [ils_read $lib_tt]

# --- which cells, and their networks ------------------------------------
# (lp variants take their base's network)
if {[catch {kitnet_cells $libtext $::kit_pinmap $::declared} r]} { fail $r }
lassign $r cells all netof
if {[llength $only]} {
    foreach c $only {
        if {$c ni $all} { fail "$c is not a cell without a kit counterpart (those are: [join $all {, }])" }
    }
    set all $only
    set cells [lsort -unique [lmap c $all {dict get $netof $c}]]
}
if {![llength $cells]} { fail "no cell without a kit counterpart in the manifest" }

proc modname {cell} { kitnet_modname $cell }
proc output_function {fn o} { kitnet_output_function $fn $o }

# --- 1. Verilog of each function ------------------------------------------
set v "// The functions of the cells with no kit counterpart, as sums of\n"
append v "// products of their declared functions (cells/cells.tcl); written by\n// scripts/kitnet.tcl for Yosys and ABC.\n"
foreach cell $cells {
    foreach {form order} $kitnet_forms {
        append v [kitnet_function_verilog [modname $cell]__$form [cell_function $cell] $order]
    }
}
ils_write [file join $out kitnet.v] $v

# --- 2. Yosys and ABC ---------------------------------------------------------
# DONT_USE_CELLS of the ORFS sky130hd platform
if {[catch {kitnet_dont_use [ils_read $platform_mk]} dont_use]} { fail "$platform_mk: $dont_use" }
set du [join [lmap c $dont_use {string cat "-dont_use " $c}]]
set ys "# written by scripts/kitnet.tcl\nread_verilog [file join $out kitnet.v]\nhierarchy -check\nproc\nopt -full\ntechmap\nopt -full\ndesign -save rtl\n"
foreach {name script} $kitnet_scripts {
    ils_write [file join $out $name.abc] "$script\n"
    append ys "design -load rtl\nabc -script [file join $out $name.abc] -liberty $lib_tt $du\nopt_clean\nwrite_json [file join $out $name.json]\n"
}
ils_write [file join $out kitnet.ys] $ys
set ::env(TMPDIR) /tmp
if {[catch {exec yosys -q -l [file join $out yosys.log] -s [file join $out kitnet.ys] 2>@1} msg]} {
    fail "yosys: [lindex [split $msg \n] end] (see [file join $out yosys.log])"
}

# kit cell widths from the LEF
set leftext [ils_read $kit_lef]
proc kit_width {type} {
    global leftext
    if {![regexp "MACRO $type\\s.*?SIZE (\[0-9.\]+) BY" $leftext -> w]} { fail "kit cell $type not in the kit LEF" }
    return $w
}
# one network from Yosys's JSON: {sites cells insts ports}; insts: list of
# {name type conns(pin -> net)}; nets named by port, else n<bit>
proc read_network {jsonfile mod} {
    global site_um
    set d [json::json2dict [ils_read $jsonfile]]
    if {![dict exists $d modules $mod]} { fail "$jsonfile: no module $mod" }
    set m [dict get $d modules $mod]
    set bitname [dict create 0 CONST0 1 CONST1]
    set ports [dict create]
    dict for {p pd} [dict get $m ports] {
        set bits [dict get $pd bits]
        if {[llength $bits] != 1} { fail "$mod: port $p is [llength $bits] bits wide" }
        dict set bitname [lindex $bits 0] $p
        dict set ports $p [dict get $pd direction]
    }
    set insts {}; set w 0.0
    foreach {cname c} [dict get $m cells] {
        set type [dict get $c type]
        if {![string match sky130_fd_sc_hd__* $type]} { fail "$mod: unmapped cell $type after ABC" }
        set conns [dict create]
        dict for {pin bits} [dict get $c connections] {
            set b [lindex $bits 0]
            dict set conns $pin [expr {[dict exists $bitname $b] ? [dict get $bitname $b] : "n$b"}]
        }
        lappend insts [list "u[llength $insts]" $type $conns]
        set w [expr {$w + [kit_width $type]}]
    }
    # an output driven straight by an input or a constant has no cell
    set sites [expr {round($w / $site_um)}]
    if {abs($sites * $site_um - $w) > 1e-6} { fail "$mod: width $w um is not whole sites" }
    return [dict create sites $sites width $w cells [lsort [lmap i $insts {regsub {^sky130_fd_sc_hd__} [lindex $i 1] {}}]] insts $insts ports $ports]
}
set tries [dict create]
foreach cell $cells {
    set best ""
    foreach {form order} $kitnet_forms {
        foreach {name script} $kitnet_scripts {
            set n [read_network [file join $out $name.json] [modname $cell]__$form]
            if {![llength [dict get $n insts]]} { fail "$cell: script $name gives a network without cells" }
            dict set tries $cell $form $name [list [dict get $n sites] [llength [dict get $n insts]]]
            if {$best eq "" || [dict get $n sites] < [dict get $best sites] ||
                ([dict get $n sites] == [dict get $best sites] && [llength [dict get $n insts]] < [llength [dict get $best insts]])} {
                set best [dict replace $n script $name form $form]
            }
        }
    }
    dict set net $cell $best
}

# the chosen networks as Verilog (for OpenSTA and the reader), one file each
foreach cell $cells {
    set n [dict get $net $cell]
    set fn [cell_function $cell]
    set wires {}
    foreach i [dict get $n insts] {
        foreach x [dict values [lindex $i 2]] {
            if {![dict exists [dict get $n ports] $x] && $x ni $wires} { lappend wires $x }
        }
    }
    set t "// [modname $cell]: the kit network of $cell ([dict get $n form], ABC script [dict get $n script]), scripts/kitnet.tcl\n"
    append t "module [modname $cell]([join [dict keys [dict get $n ports]] {, }]);\n"
    dict for {p dir} [dict get $n ports] { append t "  $dir $p;\n" }
    foreach x $wires { if {$x ni {CONST0 CONST1}} { append t "  wire $x;\n" } }
    foreach i [dict get $n insts] {
        lassign $i name type conns
        set pins [lmap {p x} $conns {string cat "." $p "(" [string map {CONST0 1'b0 CONST1 1'b1} $x] ")"}]
        append t "  $type $name ([join $pins {, }]);\n"
    }
    append t "endmodule\n"
    ils_write [file join $out [modname $cell].v] $t
}

# --- 4. ngspice: levels and leakage, one session per corner ---------------------
proc node {k x} { string tolower "${k}_$x" }
set nstates 0
foreach cell $cells { set nstates [expr {max($nstates, [llength [function_states [cell_function $cell]]])}] }
set subtext [dict create]
foreach cell $cells {
    foreach i [dict get $net $cell insts] {
        set type [lindex $i 1]
        if {![dict exists $subtext $type]} {
            dict set subtext $type [ils_subckt_text [ils_kit_spice] $type]
            dict set subports $type [ils_subckt_ports [ils_kit_spice] $type]
        }
    }
}
# The networks' leakage and levels, one ngspice session per corner: each
# kit cell's subckt from SUBTEXT (type -> text: the kit's SPICE netlist, or
# its layout extracted like ours), WHAT naming them in the decks and
# errors, TAG in the file names (OUT/CORNER$TAG.spice, .log).  Returns
# cell -> corner -> state -> {label outputs total vpb_share per-cell}.
proc network_leakage {subtext what tag} {
    global corners pdk cells net subports nstates out ids
    set leak [dict create]
    foreach {corner cs} $corners {
        set temp [dict get $cs temp]; set vdd [dict get $cs vdd]
        set d [list "* kit networks of the cells with no kit counterpart, corner $corner: $temp C, VDD $vdd V, kit cells $what (scripts/kitnet.tcl)"]
        # the kit models: the .lib section cut to what the deck uses, once
        # every subckt is in (ils_models_line, below)
        lappend d "MODELS"
        lappend d ".option [ils_spice_options]" ".temp $temp"
        dict for {type t} $subtext { lappend d "* $type, $what" $t }
        set k 0
        foreach cell $cells {
            set id "k[incr k]"
            dict set ids $cell $id
            set fn [cell_function $cell]
            foreach p [dict get $fn inputs] { lappend d "v${id}_[string tolower $p] [node $id $p] 0 0" }
            # a tie to 1 (none today) has its own source, outside the leakage
            lappend d "v${id}_tie1 [node $id tie1] 0 $vdd"
            # each kit cell has its own VPWR VPB VGND VNB sources: the network's
            # leakage is their sum, and each cell's share is known
            foreach i [dict get $net $cell insts] {
                lassign $i name type conns
                foreach p [ils_power_pins] {
                    lappend d "v${id}_${name}_[string tolower $p] [node $id ${name}_$p] 0 [expr {$p in {VPWR VPB} ? $vdd : 0}]"
                }
                set nodes {}
                foreach p [dict get $subports $type] {
                    if {$p in [ils_power_pins]} { lappend nodes [node $id ${name}_$p]
                    } elseif {[dict exists $conns $p]} {
                        set x [dict get $conns $p]
                        lappend nodes [expr {$x eq "CONST0" ? 0 : ($x eq "CONST1" ? [node $id tie1] : [node $id $x])}]
                    } else { fail "$cell: $type pin $p is not connected" }
                }
                lappend d "x${id}_$name [join $nodes] $type"
            }
        }
        set ctl {}
        for {set s 0} {$s < $nstates} {incr s} {
            foreach cell $cells {
                set states [function_states [cell_function $cell]]
                set st [lindex $states [expr {$s % [llength $states]}]]
                set id [dict get $ids $cell]
                dict for {p x} $st { lappend ctl "alter v${id}_[string tolower $p] dc = [expr {$x ? $vdd : 0}]" }
            }
            lappend ctl "op"
            foreach cell $cells {
                set fn [cell_function $cell]
                if {$s >= [llength [function_states $fn]]} continue
                set id [dict get $ids $cell]
                set key "${id}s$s"
                set names [lmap i [dict get $net $cell insts] {lindex $i 0}]
                foreach q {vpwr vpb} {
                    lappend ctl "let ${key}_i$q = [join [lmap nm $names {string cat "i(v${id}_${nm}_$q)"}] { + }]"
                }
                foreach nm $names { lappend ctl "let ${key}_$nm = i(v${id}_${nm}_vpwr) + i(v${id}_${nm}_vpb)" }
                set is [lmap nm $names {string cat "\$&" $key "_" $nm}]
                set ys [lmap o [function_outputs $fn] {string cat "\$&" $key "_y_" [string tolower $o]}]
                foreach o [function_outputs $fn] { lappend ctl "let ${key}_y_[string tolower $o] = v([node $id $o])" }
                lappend ctl "echo STATIC $key \$&${key}_ivpwr \$&${key}_ivpb [join $is] [join $ys]"
            }
        }
        lappend d ".control" {*}[ngspice_control] {*}$ctl "echo BENCH DONE" ".endc" ".end"
        set d [lreplace $d 1 1 [ils_models_line $corner [join $d \n] [file join $out $corner$tag.run]]]
        set deck [file join $out $corner$tag.spice]
        ils_write $deck [join $d \n]\n
        set log [file join $out $corner$tag.log]
        # the corner's own working folder (.spiceinit, bsim4v5.out), one thread
        catch {exec {*}[ngspice_cmd [file join $out $corner$tag.run]] $deck > $log 2> $log.err}
        set text [ils_read $log]; set errtext [ils_read $log.err]
        if {![regexp -line {^BENCH DONE} $text]} { fail "ngspice $corner ($what) did not finish, see $log" }
        foreach line [split "$text\n$errtext" \n] {
            if {[regexp -nocase {timestep too small|singular matrix|no convergence|convergence problem|gmin stepping failed|source stepping failed|failed to converge|Error|fatal|aborted} $line] && ![string match "STATIC *" $line]} {
                fail "ngspice $corner ($what): [string trim $line] (see $log)"
            }
        }
        set got [dict create]
        foreach line [split $text \n] {
            if {[regexp {^STATIC (\S+) (.*)$} $line -> key rest]} { dict set got $key $rest }
        }
        set lo [expr {0.1 * $vdd}]; set hi [expr {0.9 * $vdd}]
        foreach cell $cells {
            set fn [cell_function $cell]
            set id [dict get $ids $cell]
            set s 0
            foreach st [function_states $fn] {
                set key "${id}s$s"
                if {![dict exists $got $key]} { fail "$corner $cell [ils_state_label $st]: no operating point" }
                set vals [dict get $got $key]
                foreach x $vals { if {![string is double -strict $x]} { fail "$corner $cell [ils_state_label $st]: ngspice gave '$x'" } }
                set ys [lassign $vals ipwr ipb]
                set ninst [llength [dict get $net $cell insts]]
                set per [lmap x [lrange $ys 0 $ninst-1] {expr {-$x}}]
                set ys [lrange $ys $ninst end]
                if {[llength $ys] != [llength [function_outputs $fn]]} { fail "$corner $cell [ils_state_label $st]: ngspice gave [llength $vals] values" }
                set outs {}
                foreach o [function_outputs $fn] y $ys {
                    set want [eval_function [output_function $fn $o] $st]
                    if {$want ? $y < $hi : $y > $lo} {
                        fail [format "%s %s %s: kit network output %s = %.3f V (%s), the declared function gives %d: wrong mapping" $corner $cell [ils_state_label $st] $o $y $what $want]
                    }
                    lappend outs $want
                }
                set total [expr {-($ipwr + $ipb)}]
                dict set leak $cell $corner $s [list [ils_state_label $st] [join $outs ""] $total [expr {$total > 0 ? -$ipb / $total : 0}] $per]
                incr s
            }
        }
    }
    return $leak
}
set leak [network_leakage $subtext "from [ils_kit_spice]" ""]

# --- 5. OpenSTA: worst input-to-output delay at the datasheet point ---------
set sta "# written by scripts/kitnet.tcl\nread_liberty $lib_tt\n"
foreach cell $cells {
    append sta "read_verilog [file join $out [modname $cell].v]\nlink_design [modname $cell]\n"
    append sta "create_clock -name vclk -period 100\nset_input_delay 0 -clock vclk \[all_inputs\]\nset_output_delay 0 -clock vclk \[all_outputs\]\n"
    append sta "set_input_transition $slew_ns \[all_inputs\]\nset_load $load_pf \[all_outputs\]\n"
    append sta "puts \"NETWORK [modname $cell]\"\nreport_checks -path_delay max -digits 4\n"
}
ils_write [file join $out sta.tcl] $sta
if {[catch {exec sta -no_init -no_splash -exit [file join $out sta.tcl] > [file join $out sta.log] 2>@1}]} {
    fail "sta failed, see [file join $out sta.log]"
}
set stalog [ils_read [file join $out sta.log]]
if {[regexp -line {^(Error|Warning).*$} $stalog m]} { fail "sta: $m (see [file join $out sta.log])" }
foreach cell $cells {
    set i [string first "NETWORK [modname $cell]\n" $stalog]
    set j [string first "\nNETWORK " $stalog [expr {$i + 1}]]
    set part [string range $stalog $i [expr {$j < 0 ? "end" : $j}]]
    if {$i < 0 || ![regexp {Startpoint: (\S+) } $part -> from] || ![regexp {Endpoint: (\S+) } $part -> to] ||
        ![regexp {([0-9.]+)\s+data arrival time} $part -> arr]} {
        fail "$cell: no path in the STA report (see [file join $out sta.log])"
    }
    if {$arr <= 0} { fail "$cell: STA delay $arr ns is not positive" }
    dict set net $cell delay $arr
    dict set net $cell path "$from -> $to"
}

# --- 6. DC lowest supply: each network of the kit cells extracted like ours
# (checks/extract_kit_rc.sh), beside ours on the lowest-supply bench
# (scripts/sim/vmin.tcl --kitnet: tt, 25 mV steps, every state within 10 %
# of the rails); needs our cells' R+C netlists (BUILD/rc, make test's
# simulation stage) ----------------------------------------------------------
# each network as a subckt of kit cells, its pins the cell's declared ones
set sp [list "* the kit networks as subckts of kit cells (scripts/kitnet.tcl); the kit cells are included apart"]
foreach cell $cells {
    set fn [cell_function $cell]
    lappend sp ".subckt [modname $cell] [join [concat [dict get $fn inputs] [function_outputs $fn] [ils_power_pins]]]"
    foreach i [dict get $net $cell insts] {
        lassign $i name type conns
        set nodes {}
        foreach p [dict get $subports $type] {
            if {$p in [ils_power_pins]} { lappend nodes $p; continue }
            set x [dict get $conns $p]
            lappend nodes [expr {$x eq "CONST0" ? "VGND" : ($x eq "CONST1" ? "VPWR" : $x)}]
        }
        lappend sp "x$name [join $nodes] $type"
    }
    lappend sp ".ends"
}
ils_write [file join $out networks.spice] [join $sp \n]\n
set nd [dict create]
set types {}
foreach cell $all {
    set b [dict get $netof $cell]
    set ts [lsort -unique [lmap i [dict get $net $b insts] {lindex $i 1}]]
    dict set nd $cell [dict create sub [modname $b] types $ts]
    foreach t $ts { if {$t ni $types} { lappend types $t } }
}
ils_write [file join $out networks.dict] $nd\n
foreach t $types {
    if {[file exists [file join $build kit rc $t.spice]]} continue
    if {[catch {exec [file join $root checks extract_kit_rc.sh] $build $t 2>@1} msg]} {
        fail "extracting $t: [lindex [split $msg \n] end]"
    }
}
# the same networks' leakage with their kit cells extracted like ours (the
# like-for-like reference, as reports/leakage.csv's kit_extracted_leakage_A
# is for a cell with a kit counterpart: the kit netlist has no junction
# areas, and at ss junctions are about half of an extracted cell's leakage)
set subtext_x [dict create]
dict for {type t} $subtext {
    dict set subtext_x $type [ils_subckt_text [file join $build kit rc $type.spice] $type]
    if {[ils_subckt_ports [file join $build kit rc $type.spice] $type] ne [dict get $subports $type]} {
        fail "$type: the extracted subckt's ports differ from the kit netlist's"
    }
}
set leakx [network_leakage $subtext_x "extracted from their layouts ([ils_rel [file join $build kit rc]])" _x]
set vout [file join $out vmin]
set vargs [list --kitnet $out --out $vout]
if {$manifest ne ""} { lappend vargs --manifest $manifest }
if {[catch {exec tclsh [file join $root scripts sim vmin.tcl] $build {*}$vargs {*}$all 2>@1} msg]} {
    fail "lowest supply: [join [lrange [split $msg \n] 0 2] {; }] (see [file join $vout vmin.log])"
}
set vmin [ils_read [file join $vout vmin.result]]

# --- reports ------------------------------------------------------------------
proc mean_leak {cell corner {which leak}} {
    set sum 0.0; set n 0
    dict for {s r} [dict get [set ::$which] $cell $corner] { set sum [expr {$sum + [lindex $r 2]}]; incr n }
    return [expr {$sum / $n}]
}
# ours beside the network, where the build and this make test's leakage
# bench have them (scripts/unmet.tcl holds the targets)
proc our_sites {cell} {
    set f [file join $::build cells $cell.dict]
    if {![file exists $f]} { return "" }
    return [dict get [ils_read $f] sites]
}
set ourleak [dict create]
set lcsv [file join $reports leakage.csv]
if {[file exists $lcsv]} {
    set lines [split [string trim [ils_read $lcsv]] \n]
    set head [split [lindex $lines 0] ,]
    set ic [lsearch $head cell]; set io [lsearch $head corner]; set il [lsearch $head leakage_A]
    if {$ic >= 0 && $io >= 0 && $il >= 0} {
        foreach line [lrange $lines 1 end] {
            lassign [lmap i [list $ic $io $il] {lindex [split $line ,] $i}] c co l
            dict lappend ourleak $c,$co $l
        }
    }
}
proc our_mean {cell corner} {
    if {![dict exists $::ourleak $cell,$corner]} { return "" }
    set v [dict get $::ourleak $cell,$corner]
    return [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
}

set tsv [list [join {cell network kit_cells n_cells sites delay_ns verilog_form abc_script corner state out leakage_A vpb_share extracted_leakage_A} \t]]
foreach cell $all {
    set b [dict get $netof $cell]
    set n [dict get $net $b]
    foreach corner [dict keys $corners] {
        dict for {s r} [dict get $leak $b $corner] {
            lassign $r lbl o total share
            lappend tsv [join [list $cell [modname $b] [join [dict get $n cells] " "] [llength [dict get $n insts]] \
                [dict get $n sites] [format %.4f [dict get $n delay]] [dict get $n form] [dict get $n script] $corner $lbl $o \
                [format %.4e $total] [format %.3f $share] [format %.4e [lindex [dict get $leakx $b $corner $s] 2]]] \t]
        }
    }
}
ils_write [file join $reports kitnet.tsv] [join $tsv \n]\n

set md "# The nearest kit reference of the cells with no kit counterpart\n\n"
append md "Written by `make test` (`scripts/kitnet.tcl`, `tests/checks/70_kitnet.sh`); never edited by hand.\
    As specification S1.2 has it, a cell whose declared function no kit cell has is compared with the smallest network of\
    `sky130_fd_sc_hd` cells with that function. Each network is built from the declared function\
    (`cells/cells.tcl`): a sum of products (`function_sum_of_products`) in Verilog, written twice (`sop`: its\
    terms in order, `sop_rev`: reversed, since ABC's result depends on the structure it starts from), mapped by\
    one Yosys run with ABC to the kit tt Liberty without the cells of ORFS sky130hd's `DONT_USE_CELLS`\
    ([llength $dont_use] cells, read from `\$FLOW_HOME/platforms/sky130hd/config.mk`). Five area-oriented ABC\
    scripts run on each form and the network of fewest sites is kept (then fewest cells, then the first form\
    and script). It is the smallest network this search finds, not a proven minimum:\n\n"
foreach {name script} $kitnet_scripts { append md "- `$name`: `$script`\n" }
append md "\nArea: the kit cells' LEF widths summed, in sites of 0.46 um. Leakage: ngspice on the network as a\
    whole, each kit cell from the kit's SPICE netlist, at tt (25 C, 1.80 V) and ss (100 C, 1.60 V),\
    `.lib combined/sky130.lib.spice`, gmin 1e-15, each kit cell on its own VPWR VPB VGND VNB sources, one\
    session per corner: the current out of VPWR and VPB, mean over every input state. The kit netlist has\
    no junction areas, so at ss (where junctions are about half of an extracted cell's leakage, specification S4.2)\
    a ratio of ours (R+C extracted) to the network reads high, as `leak_ss_*` against the kit cell does. So the same\
    sessions run once more with each kit cell extracted from its own layout exactly as ours are\
    (`checks/extract_kit_rc.sh`, R and C): the like-for-like reference (\"extracted\" columns, the `kitnet_leakx_*`\
    targets), as a cell with a kit counterpart is judged against `kit_extracted_leakage_A`. In every state at both\
    corners, from the netlist and extracted, the network's output is at the level of the declared function (a wrong mapping fails the check).\
    Delay: OpenSTA with the kit tt Liberty, worst input-to-output arrival at 0.05 ns input transition and\
    5 fF load (the datasheets' point). lp variants share their base cell's network. Ours beside it: sites\
    from the build, leakage (R+C extracted) from `reports/leakage.csv` where the leakage bench has the\
    cell (`-` where not). Targets (area at most 0.7x the network, lp 1.25x; leakage 0.5x, lp 0.25x against the netlist;\
    lp 0.1x at tt and 0.5x at ss against the network extracted): `kitnet_*` in `cells/targets.tcl`,\
    rows not met in `reports/unmet.md`. Per state: `reports/kitnet.tsv`.\n\n"
append md "| cell | kit network | kit cells | sites | ours (sites) | leakage tt (pA) | extracted tt (pA) | ours tt (pA) | leakage ss (pA) | extracted ss (pA) | ours ss (pA) | delay tt (ns) | worst path | form, ABC script |\n"
append md "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
foreach cell $all {
    set b [dict get $netof $cell]; set n [dict get $net $b]
    set os [our_sites $cell]
    set ot [our_mean $cell tt]; set oss [our_mean $cell ss]
    append md "| $cell | [modname $b] | [join [dict get $n cells] {, }] | [dict get $n sites] | [expr {$os eq "" ? "-" : $os}] |\
        [format %.2f [expr {[mean_leak $b tt]*1e12}]] | [format %.2f [expr {[mean_leak $b tt leakx]*1e12}]] | [expr {$ot eq "" ? "-" : [format %.2f [expr {$ot*1e12}]]}] |\
        [format %.2f [expr {[mean_leak $b ss]*1e12}]] | [format %.2f [expr {[mean_leak $b ss leakx]*1e12}]] | [expr {$oss eq "" ? "-" : [format %.2f [expr {$oss*1e12}]]}] |\
        [format %.3f [dict get $n delay]] | [dict get $n path] | [dict get $n form], [dict get $n script] |\n"
}
append md "\n## Every form and ABC script (sites / cells)\n\n| network | form | [join [dict keys $kitnet_scripts] { | }] |\n|---|---[string repeat |--- [dict size $kitnet_scripts]]|\n"
foreach cell $cells {
    dict for {form t} [dict get $tries $cell] {
        append md "| [modname $cell] | $form | [join [lmap {k x} $t {string cat [lindex $x 0] " / " [lindex $x 1]}] { | }] |\n"
    }
}
append md "\n## Leakage per input state (pA)\n"
foreach cell $cells {
    set fn [cell_function $cell]
    append md "\n### [modname $cell] ([join [dict get [dict get $net $cell] cells] {, }])\n\n"
    append md "Mean per kit cell (the states it sees in the network): "
    set k 0
    set parts {}
    foreach i [dict get [dict get $net $cell] insts] {
        set m {}
        foreach corner {tt ss} {
            set sum 0.0; set ns 0
            dict for {s r} [dict get $leak $cell $corner] { set sum [expr {$sum + [lindex $r 4 $k]}]; incr ns }
            lappend m [format %.2f [expr {$sum / $ns * 1e12}]]
        }
        lappend parts "[lindex $i 0] [regsub {^sky130_fd_sc_hd__} [lindex $i 1] {}] [join $m { / }] pA"
        incr k
    }
    append md "[join $parts {; }] (tt / ss).\n\n"
    append md "| state | [join [function_outputs $fn] {, }] | tt | ss | tt extracted | ss extracted |\n|---|---|---|---|---|---|\n"
    dict for {s r} [dict get $leak $cell tt] {
        set rs [dict get $leak $cell ss $s]
        append md "| [lindex $r 0] | [lindex $r 1] | [format %.3f [expr {[lindex $r 2]*1e12}]] | [format %.3f [expr {[lindex $rs 2]*1e12}]] |\
            [format %.3f [expr {[lindex [dict get $leakx $cell tt $s] 2]*1e12}]] | [format %.3f [expr {[lindex [dict get $leakx $cell ss $s] 2]*1e12}]] |\n"
    }
}
append md "\n## DC lowest supply\n\nThe lowest supply at which every input state gives the declared levels (within 10 % of the rails), tt 25 C,\
    25 mV steps from 1.80 V down (`scripts/sim/vmin.tcl`, as `reports/sim.md` measures each cell against its kit cell): ours\
    (R+C extracted) and the network, its kit cells extracted from their own layouts exactly as ours are\
    (`checks/extract_kit_rc.sh`), on one bench. Target: an lp variant at most 25 mV above the reference\
    (`vmin_lp` in `cells/targets.tcl`).\n\n| cell | kit network | network (mV) | ours (mV) | ours - network (mV) |\n|---|---|---|---|---|\n"
foreach cell $all {
    set sub [dict get $nd $cell sub]
    set vn [dict get $vmin subject $sub vmin_mv]; set vo [dict get $vmin subject $cell vmin_mv]
    append md "| $cell | $sub | $vn | $vo | [format %+d [expr {$vo - $vn}]] |\n"
}
ils_write [file join $reports kitnet.md] $md

foreach cell $cells {
    set n [dict get $net $cell]
    puts [format "KITNET %s: %s (%d cells, %d sites, ABC %s), leakage tt %.2f pA ss %.2f pA, extracted %.2f / %.2f pA (mean of %d states, levels ok), delay %.3f ns (%s)" \
        $cell [join [dict get $n cells] " "] [llength [dict get $n insts]] [dict get $n sites] "[dict get $n form] [dict get $n script]" \
        [expr {[mean_leak $cell tt]*1e12}] [expr {[mean_leak $cell ss]*1e12}] \
        [expr {[mean_leak $cell tt leakx]*1e12}] [expr {[mean_leak $cell ss leakx]*1e12}] [dict size [dict get $leak $cell tt]] \
        [dict get $n delay] [dict get $n path]]
}
set vs [lmap cell $all {format "%s %d/%d" [regsub {^ils_hd__} $cell {}] [dict get $vmin subject $cell vmin_mv] [dict get $vmin subject [dict get $nd $cell sub] vmin_mv]}]
puts "KITNET lowest supply mV ours/network: [join $vs {, }]"
puts "KITNET [llength $cells] networks for [llength $all] cells ([join $all {, }]): every state at the declared level at tt and ss -> [ils_rel [file join $reports kitnet.md]], [ils_rel [file join $reports kitnet.tsv]]"
