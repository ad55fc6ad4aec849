<!-- DELIBERATE TEST BUG (readme_unclosed.md): README lines scripts/readme_lines.tcl must refuse -->
# a README
## Using ils_hd in an ORFS sky130hd design
```make
# a comment
export ADDITIONAL_LEFS += $(ILS_HD)/lib/ils_hd.lef
export ADDITIONAL_LIBS += $(ILS_HD)/lib/ils_hd__tt_025C_1v80.lib
export ADDITIONAL_GDS  += $(ILS_HD)/build/gds/ils_hd.gds
override export CDL_FILE = $(ILS_HD)/build/orfs/x.cdl
```
```make
export ADDER_MAP_FILE = $(ILS_HD)/lib/ils_hd_adders.v
