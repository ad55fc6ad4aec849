# Magic batch: one extraction of a layout for the adders' bench
# (scripts/adders/extract.sh runs it).
# Env: ILS_SRC gds|mag, ILS_FILE (the GDS, or the .mag), ILS_TOP (top
#      cell), ILS_OUT (the SPICE netlist to write; its folder takes the .ext
#      files), ILS_R (optional): none (default), wire or full.
#   none  devices and parasitic C, no R, hierarchical (one subckt per cell,
#         the top's wiring capacitances in the top).
#   full  devices, parasitic C and R (toolchain.md's recipe, tolerance 10),
#         flat: the top flattened into TOP_flat first, since Magic's
#         extresist cuts only nets between device terminals (or a port) of
#         one cell: on the hierarchical block it gives R on the top's port
#         and power nets alone, none on the nets between cells, and its R
#         extraction of the hierarchy reports an "Illegal overlap between
#         pwell and nwell" wherever one cell's well overlaps another's
#         (11061 on ils_adders; none flat, none without R).
#   wire  as full, with the sheet R of diffusion and the R of its licon
#         cuts set to 1 milliohm in a copy of the kit's extraction rules
#         (written next to ILS_OUT), the rest (poly, li1, mcon, met1..met5
#         and their vias) the kit's: the kit's FET models already carry a
#         device's source and drain resistance (rsh times nrs, nrd), so
#         Magic's diffusion and licon R would count it twice (the
#         characteriser's finding, reports/characterisation.md).
# Prints "EXT TOP: ok OUT (N devices, M C[, K R (MODE)])" or "EXT TOP: FAIL ..."; exit 1 on failure.
set src $env(ILS_SRC); set file $env(ILS_FILE); set top $env(ILS_TOP); set out $env(ILS_OUT)
# ILS_R (scripts/adders/extract.sh passes it for every extraction): the
# mode must be named, never taken by default from an unset variable
if {![info exists env(ILS_R)]} { puts "EXT $top: FAIL (ILS_R not set: none, wire or full)"; exit 1 }
set rmode $env(ILS_R)
if {$rmode ni {none wire full}} { puts "EXT $top: FAIL (ILS_R '$rmode': none, wire or full)"; exit 1 }
puts "\[extract\] $top: R mode $rmode"
set dir [file dirname $out]
if {$rmode eq "wire"} {
    set kit [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set f [open $kit]; set t [read $f]; close $f
    set nr [regsub -all -line {^(\s*resist\s+\(\*(?:mv)?[np]diff,\*?(?:mv)?[np]sd\)/active\s+)\d+} $t {\11} t]
    set nc [regsub -all -line {^(\s*contact\s+(?:mv)?[np][ds][a-z,]*\s+)\d+} $t {\11} t]
    if {$nr == 0 || $nc == 0} { puts "EXT $top: FAIL (no diffusion resist or contact line in $kit: $nr, $nc)"; exit 1 }
    set tech [file join $dir sky130A_wireR.tech]
    set f [open $tech w]; puts -nonewline $f $t; close $f
    tech load $tech -noprompt
    if {[tech name] ne "sky130A"} { puts "EXT $top: FAIL (tech load $tech)"; exit 1 }
}
drc off
if {$src eq "gds"} {
    gds readonly true
    gds rescale false
    gds read $file
    load $top -silent
} else {
    addpath [file dirname $file]
    load [file rootname [file tail $file]] -silent
}
select top cell
extract path $dir
if {$rmode eq "none"} {
    extract all
    ext2spice lvs
    # parasitic C kept (lvs drops them), no R extraction
    ext2spice cthresh 0
    ext2spice -p $dir -o $out
} else {
    set cell ${top}_flat
    flatten $cell
    load $cell
    select top cell
    extract do resistance
    extract all
    set nfb [feedback count]
    if {$nfb} { puts "EXT $top: FAIL ($nfb extraction errors (feedback) on $cell)"; exit 1 }
    ext2sim labels on
    ext2sim -p $dir
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p $dir -o $out
}
if {![file exists $out]} { puts "EXT $top: FAIL (no $out)"; exit 1 }
set f [open $out]; set t [read $f]; close $f
set ndev [regexp -all -line {^X\S*\s.*sky130_fd_pr__} $t]
set ncap [regexp -all -line {^C} $t]
set nres [regexp -all -line {^R} $t]
if {$ndev == 0} { puts "EXT $top: FAIL (no device in $out)"; exit 1 }
if {$rmode ne "none" && $nres == 0} { puts "EXT $top: FAIL (no resistor in $out)"; exit 1 }
puts "EXT $top: ok $out ($ndev devices, $ncap C[expr {$rmode eq "none" ? "" : ", $nres R ($rmode)"}])"
quit -noprompt
