<!-- DELIBERATE TEST BUG (readme_bad_line.md): README lines scripts/readme_lines.tcl must refuse -->
# a README
## Using ils_hd in an ORFS sky130hd design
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
cp a b
```
## Next section
```make
export NOT_THIS = 1
```
