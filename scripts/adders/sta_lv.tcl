# The validation of the low-supply Liberty (specification S13.7): OpenSTA on the routed
# adders block (tests/checks/55_adders.sh) with lib/ils_hd__tt_025C_0v60.lib
# against the transistor-level delay of the same adders at tt 0.6 V
# (scripts/adders/bench.tcl, its longest carry: 11111111 + 00000000, then
# b0 rises: every carry rises, S7 falls, COUT rises).  OpenSTA times those
# edges (-rise_from b0, -fall_to S7, -rise_to COUT) with the bench's input
# ramp (20-80 %: 0.6 of its 0-100 % ramp) and the bench's load, one kit
# inv_1 (its A pin's capacitance in the kit's tt 1.8 V Liberty, read here
# as a number: the kit has no Liberty at 0.6 V).  Only our 0.6 V Liberty is
# read (the flows' specification: a block is timed only with corner pairs
# that exist for every cell in it); every instance of the routed netlist
# must have a Liberty cell there, else it fails naming them.
#
# Usage: tclsh scripts/adders/sta_lv.tcl BUILD DESIGN RESULT
#   RESULT: the bench's tt 600 mV result (BUILD/adders/sim/tt_600.result).
# Prints one line per adder and output and "STA-LV ..." last, writes the
# differences to RESULT's folder, sta_lv.tsv (the list of figures not yet
# met holds them against the bound of specification S13.7, 15 %: cells/targets.tcl
# adders_sta_lv); exit 1 when a figure is missing.
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] != 3} { puts stderr "usage: tclsh scripts/adders/sta_lv.tcl BUILD DESIGN RESULT"; exit 2 }
lassign $argv build design result
set build [file normalize $build]
set res [file join $build block $design orfs results sky130hd $design base]
foreach f [list $result $res/6_final.v $res/6_final.spef [file join $::ils_root lib ils_hd__tt_025C_0v60.lib]] {
    if {![file exists $f]} { puts "FAIL sta_lv: no $f"; exit 1 }
}
set r [ils_read $result]
if {[dict get $r corner] ne "tt" || [dict get $r mv] != 600} { puts "FAIL sta_lv: $result is not tt 600 mV"; exit 1 }
set seq [dict get $r sequence]
set k [lsearch -index 2 $seq longest]
if {$k < 1 || [lrange [lindex $seq [expr {$k - 1}]] 0 1] ne {0xFF 0x00} || [lrange [lindex $seq $k] 0 1] ne {0xFF 0x01}} {
    puts "FAIL sta_lv: the bench's longest carry is not 11111111 + 00000000 -> 11111111 + 00000001 in $result"; exit 1
}
# the ramp in ns, 20-80 %
set slew [expr {0.6 * [dict get $r ramp] * 1e9}]
set pdk [ils_pdk]
set kitlib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# the load: the kit inv_1's A pin capacitance (pF)
source [file join $::ils_root scripts liberty parse.tcl]
if {[catch {
    set h [open $kitlib]; set kt [read $h]; close $h
    set kc [lib_group [lib_parse_text [lib_cell_text $kt sky130_fd_sc_hd__inv_1]] cell sky130_fd_sc_hd__inv_1]
    set load [lib_attr [lib_body [lib_group [lib_body $kc] pin A]] capacitance]
} msg] || ![string is double -strict $load] || $load <= 0} {
    puts "FAIL sta_lv: no capacitance of sky130_fd_sc_hd__inv_1/A in $kitlib"; exit 1
}
set work [file join $build adders sta_lv]
file mkdir $work
set paths {}
# adder -> its ports (flow/ils_adders: a_rca b_rca s_rca cout_rca, ...)
foreach n {rca cla} {
    lappend paths $n s7 rise b_${n}\[0\] fall s_${n}\[7\] $n cout rise b_${n}\[0\] rise cout_$n
}
set t "read_liberty [file join $::ils_root lib ils_hd__tt_025C_0v60.lib]\n"
append t "read_verilog $res/6_final.v\nlink_design $design\n"
append t {set nu 0; foreach i [get_cells *] { set lc [get_lib_cells -quiet -of_objects $i]; if {$lc eq "" || $lc eq "NULL"} { puts "UNTIMED [get_full_name $i] [get_property $i ref_name]"; incr nu } }; if {$nu} { exit 1 }}
append t "\nread_spef $res/6_final.spef\n"
append t "set_input_transition $slew \[all_inputs\]\n"
append t "set_load $load \[all_outputs\]\n"
foreach {n o fr from tr to} $paths {
    append t "set pe \[lindex \[find_timing_paths -unconstrained -${fr}_from \[get_ports {$from}\] -${tr}_to \[get_ports {$to}\] -path_delay max\] 0\]\n"
    append t "set arr {}; foreach pt \[get_property \$pe points\] { set arr \[get_property \$pt arrival\] }\n"
    append t "puts \"ARRIVAL $n $o \$arr\"\n"
}
ils_write [file join $work sta_lv.tcl] $t
set rc [catch {exec sta -no_init -no_splash -exit [file join $work sta_lv.tcl] 2>@1} out]
ils_write [file join $work sta_lv.log] $out
set untimed [regexp -all -line -inline {^UNTIMED (.*)$} $out]
if {[llength $untimed]} {
    puts "FAIL sta_lv: [expr {[llength $untimed] / 2}] instances with no Liberty cell at tt_025C_0v60 (the kit has none there): [join [lrange [lmap {- x} $untimed {set x}] 0 9] {, }]"; exit 1
}
if {$rc} { puts "FAIL sta_lv: sta: [lindex [split $out \n] end]"; exit 1 }
set bad 0; set parts {}; set tsv "adder\toutput\tsta_ns\tspice_ns\terr_pct\n"
foreach {n o fr from tr to} $paths {
    if {![regexp -line "^ARRIVAL $n $o (\\S+)" $out -> sta_ns] || ![string is double -strict $sta_ns]} {
        puts "FAIL sta_lv: no OpenSTA arrival for $n $o (see [file join $work sta_lv.log])"; incr bad; continue
    }
    set d [dict get $r adder $n vectors $k delay [expr {$o eq "s7" ? "s7" : "cout"}]]
    if {$d eq ""} { puts "FAIL sta_lv: no transistor-level $o delay for $n in $result"; incr bad; continue }
    set spice_ns [expr {$d * 1e9}]
    set err [expr {100.0 * ($sta_ns - $spice_ns) / $spice_ns}]
    puts [format "%s %s (%s %s -> %s %s): OpenSTA %.0f ns, ngspice %.0f ns, %+.1f %%" $n $o $from $fr $to $tr $sta_ns $spice_ns $err]
    append tsv [format "%s\t%s\t%.1f\t%.1f\t%.2f\n" $n $o $sta_ns $spice_ns $err]
    lappend parts [format "%s %s %+.1f %%" $n $o $err]
}
if {!$bad} { ils_write [file join [file dirname $result] sta_lv.tsv] $tsv }
puts [format "STA-LV tt_025C_0v60 (input %.0f ns, load one kit inv_1) against ngspice at 0.6 V, longest carry: %s" $slew [join $parts {, }]]
exit [expr {$bad > 0}]
