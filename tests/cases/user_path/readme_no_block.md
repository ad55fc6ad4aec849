<!-- DELIBERATE TEST BUG (readme_no_block.md): README lines scripts/readme_lines.tcl must refuse -->
# a README
## Using ils_hd in an ORFS sky130hd design
a block of another kind:
```
not make
```
## Next section
```make
export NOT_THIS = 1
```
