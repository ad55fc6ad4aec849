* netgen: the kit's transistors as transistors.  Magic extracts each
* sky130A FET as a subcircuit instance (X ... sky130_fd_pr__nfet_01v8 w= l=),
* which netgen, with no such subcircuit defined, reads as a black box with
* pins 1 to 4; a CDL in the kit's conventions (lib/ils_hd.cdl, the kit's
* own) writes M devices (nfet_01v8), which netgen reads as transistors.
* Read this file first into the extraction's netlist
*   set lay [readnet spice lib/netgen_ils_hd_fets.spice]
*   readnet spice EXTRACTED.spice $lay
* and the extracted FETs are transistors too (drain gate source bulk), of
* the classes lib/netgen_ils_hd.tcl makes one with the CDL's.  Its one
* subcircuit is never instantiated.
.subckt ils_hd_netgen_fets d g s b
M1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1
M2 d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=1
.ends
