# Magic batch: devices and parasitic C (no R) of a layout, hierarchical
# (one subckt per cell, the top's wiring capacitances in the top), for the
# adders' bench (scripts/adders/extract.sh runs it).
# Env: ILS_SRC gds|mag, ILS_FILE (the GDS, or the .mag), ILS_TOP (top
#      cell), ILS_OUT (the SPICE netlist to write; its folder takes the .ext
#      files).
# Prints "EXT TOP: ok OUT (N devices, M C)" or "EXT TOP: FAIL ..."; exit 1 on failure.
set src $env(ILS_SRC); set file $env(ILS_FILE); set top $env(ILS_TOP); set out $env(ILS_OUT)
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
set dir [file dirname $out]
extract path $dir
extract all
ext2spice lvs
# parasitic C kept (lvs drops them), no R extraction
ext2spice cthresh 0
ext2spice -p $dir -o $out
if {![file exists $out]} { puts "EXT $top: FAIL (no $out)"; exit 1 }
set f [open $out]; set t [read $f]; close $f
set ndev [regexp -all -line {^X\S*\s.*sky130_fd_pr__} $t]
set ncap [regexp -all -line {^C} $t]
if {$ndev == 0} { puts "EXT $top: FAIL (no device in $out)"; exit 1 }
puts "EXT $top: ok $out ($ndev devices, $ncap C)"
quit -noprompt
