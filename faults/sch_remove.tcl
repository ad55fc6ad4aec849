# A copy of an xschem schematic without the named devices (fault 14: the
# Schmitt trigger's feedback devices removed).  Usage:
#   tclsh faults/sch_remove.tcl IN.sch "M5 M6" > OUT.sch
# A device is a component record "C {...sym} x y r f {name=NAME ...}" that
# runs to the line holding its closing brace; its wire labels stay (an
# unconnected label makes no net).  Fails if a named device is not found.
lassign $argv in names
set f [open $in]; set lines [split [read $f] \n]; close $f
set out {}; set skip 0; set found {}
foreach line $lines {
    if {$skip} { if {$line eq "\}"} { set skip 0 }; continue }
    if {[regexp {^C \{[^\}]*\} \S+ \S+ \S+ \S+ \{name=(\S+)} $line -> name] && $name in $names} {
        lappend found $name
        # a one-line record closes on its own line
        if {![regexp {\}\s*$} $line]} { set skip 1 }
        continue
    }
    lappend out $line
}
foreach n $names { if {$n ni $found} { puts stderr "sch_remove: no device $n in $in"; exit 1 } }
# the damaged copy says what it is (xschem reads a "*" line as a comment)
puts "* DELIBERATE TEST BUG (faults/sch_remove.tcl): devices [join $names {, }] removed from [file tail $in]"
puts -nonewline [join $out \n]
