# sta -no_init -no_splash -exit checks/block_sta.tcl
# OpenSTA on the routed block at its corner (flow/spec.tcl: our Liberty
# corner, the kit's, the RC corner of the SPEF): our Liberty + the kit's
# Liberty of the same corner, the routed netlist, its SDC and the routed
# SPEF.  Reports the worst (max) path and prints "STA ils_adder8: worst path
# START -> END arrival A ns, slack S ns"; exit 1 if an instance has no
# Liberty cell at the corner (the kit's cells where the kit ships no Liberty
# there), the SPEF does not annotate every net, or slack < 0.
# Env: ILS_LIB (our Liberty), ILS_KIT_LIB (the kit's of the same corner;
# empty: none exists, only ours is read), ILS_VLOG, ILS_SDC, ILS_SPEF,
# ILS_TOP.

# The path of least slack of PATHS (OpenSTA path ends), the first of
# those with the same: the block's worst, whatever order the path groups
# come in (one path a group: -group_path_count 1)
proc least_slack_path {paths} {
  set pe ""; set least ""
  foreach p $paths {
    set s [get_property $p slack]
    if {$least eq "" || $s < $least} { set pe $p; set least $s }
  }
  return $pe
}
if {$env(ILS_KIT_LIB) ne ""} { read_liberty $env(ILS_KIT_LIB) }
read_liberty $env(ILS_LIB)
read_verilog $env(ILS_VLOG)
link_design $env(ILS_TOP)
# every instance must be timed with a Liberty of this corner: OpenSTA would
# make a black box (no arcs: its paths silently untimed) of any other
set untimed {}
foreach inst [get_cells *] {
  set lc [get_lib_cells -quiet -of_objects $inst]
  if {$lc eq "" || $lc eq "NULL"} { lappend untimed "[get_full_name $inst] ([get_property $inst ref_name])" }
}
if {[llength $untimed]} {
  puts [format "STA %s: FAIL: %d instances with no Liberty cell at this corner: %s" \
    $env(ILS_TOP) [llength $untimed] [join [lrange $untimed 0 9] ", "]]
  exit 1
}
puts "every instance has a Liberty cell: [llength [get_cells *]] instances"
read_sdc $env(ILS_SDC)
read_spef $env(ILS_SPEF)
# every net must carry the routed parasitics; an output that drives no
# load has no wire (the router draws none) and so no parasitics: such a
# driver is counted and named apart, never as annotated
sta::redirect_string_begin; report_parasitic_annotation -report_unannotated; set ann [sta::redirect_string_end]
puts $ann
set unann -1
regexp {Found (\d+) unannotated drivers} $ann -> found
if {[info exists found]} {
    set unann 0; set dangling {}
    # the listed driver pins: the lines between "Found N unannotated
    # drivers." and the next "Found"
    set in 0
    foreach l [split $ann \n] {
        if {[regexp {^Found \d+ unannotated drivers} $l]} { set in 1; continue }
        if {[regexp {^Found } $l]} { set in 0; continue }
        if {!$in || [string trim $l] eq ""} continue
        set pin [get_pins -quiet [string trim $l]]
        set loads 0
        if {[llength $pin]} {
            foreach n [get_nets -quiet -of_objects $pin] {
                foreach q [get_pins -quiet -of_objects $n] { if {[get_property $q direction] eq "input"} { incr loads } }
                incr loads [llength [get_ports -quiet -of_objects $n]]
            }
        }
        if {$loads} { incr unann } else { lappend dangling [string trim $l] }
    }
    if {[llength $dangling]} { puts "outputs driving no load (no wire, no parasitics): [llength $dangling] ([join $dangling { }])" }
}
report_checks -path_delay max -fields {slew cap input_pins fanout} -digits 3
report_checks -path_delay min -digits 3
set pe [least_slack_path [find_timing_paths -path_delay max -group_path_count 1]]
set start [get_full_name [get_property $pe startpoint]]
set end   [get_full_name [get_property $pe endpoint]]
set slack [get_property $pe slack]
set arr 0
foreach pt [get_property $pe points] { set arr [get_property $pt arrival] }
# the ils_hd cells on the worst path
set ours {}
foreach pt [get_property $pe points] {
  set pin [get_property $pt pin]
  set inst [lindex [get_cells -quiet -of_objects $pin] 0]
  if {$inst ne "" && [string match ils_hd__* [get_property $inst ref_name]]} {
    lappend ours [get_full_name $inst]
  }
}
puts "ils cells on the worst path: [lsort -unique $ours]"
puts [format "STA %s: worst path %s -> %s arrival %.3f ns, slack %.3f ns" \
  $env(ILS_TOP) $start $end $arr $slack]
puts "SPEF: $unann unannotated drivers"
exit [expr {$slack < 0 || $unann != 0}]
