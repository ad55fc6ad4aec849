<!-- DELIBERATE TEST BUG (readme_no_section.md): README lines scripts/readme_lines.tcl must refuse -->
# a README
## Using ils_hd elsewhere
text

```make
# a comment
export ADDITIONAL_LEFS += $(ILS_HD)/lib/ils_hd.lef
override export CDL_FILE = $(ILS_HD)/build/orfs/x.cdl
```

more text, and a block of another kind:

```
not make
```

```make
export ADDER_MAP_FILE = $(ILS_HD)/lib/ils_hd_adders.v
```
## Next section
```make
export NOT_THIS = 1
```
