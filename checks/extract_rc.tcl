# Extract ILS_BUILD/mag/ILS_CELL.mag with parasitic R and C into
# ILS_BUILD/rc/CELL.spice, for simulation (scripts/sim).  Magic's R+C flow:
# extract do resistance; ext2sim; extresist; ext2spice extresist on,
# cthresh 0.  The .subckt port order must equal the schematic's
# (ILS_BUILD/netlist/CELL.spice); if Magic writes another order, the
# extracted subckt is renamed CELL__rc and a wrapper CELL with the
# schematic's order instantiates it.
source [file join [file dirname [info script]] common.tcl]
ils_setup
set cell $env(ILS_CELL)
set build [file normalize $env(ILS_BUILD)]
set out $build/rc
file mkdir $out
set target $out/$cell.spice
set raw $out/$cell.raw.spice
file delete -force $target $raw

# first .subckt line of a SPICE file -> {name port...}
proc subckt_line {path} {
    set f [open $path]; set text [read $f]; close $f
    # join continuation lines
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(.*)$} $line -> rest]} {
            set words {}
            foreach w $rest { if {[string first = $w] < 0} { lappend words $w } }
            return $words
        }
    }
    error "no .subckt in $path"
}

puts "\[extract_rc\] $cell ..."
load $cell
select top cell
extract path $out
cd $out
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $raw
if {![file exists $raw]} {
    puts "FAIL: EXT $cell: no R+C netlist written"; exit 1
}
set f [open $raw]; set text [read $f]; close $f
set nres [regexp -all -line {^R} $text]
set ncap [regexp -all -line {^C} $text]
set ndev [regexp -all -line {^X} $text]
if {$nres == 0 || $ncap == 0 || $ndev == 0} {
    puts "FAIL: EXT $cell: $ndev devices, $nres R, $ncap C (want all > 0)"; exit 1
}
set sch [subckt_line $build/netlist/$cell.spice]
set ext [subckt_line $raw]
if {[lindex $ext 0] ne $cell} {
    puts "FAIL: EXT $cell: extracted subckt is named [lindex $ext 0]"; exit 1
}
set sp [lrange $sch 1 end]; set ep [lrange $ext 1 end]
if {[lsort $sp] ne [lsort $ep]} {
    puts "FAIL: EXT $cell: ports {$ep} differ from the schematic's {$sp}"; exit 1
}
source [file join [file dirname [info script]] rc_canon.tcl]
set text [canonical_rc $text]
file delete $raw
if {$sp eq $ep} {
    set f [open $target w]; puts -nonewline $f $text; close $f
    set how "port order = schematic"
} else {
    regsub -nocase -line "^(\\s*\\.subckt\\s+)$cell\\M" $text "\\1${cell}__rc" text
    set f [open $target w]
    puts $f $text
    puts $f "* wrapper: schematic port order"
    puts $f ".subckt $cell $sp"
    puts $f "Xrc $ep ${cell}__rc"
    puts $f ".ends"
    close $f
    set how "ports reordered by a wrapper (Magic: $ep)"
}
puts "EXT $cell: ok $target ($ndev devices, $nres R, $ncap C; $how)"
exit 0
