* DELIBERATE TEST BUG: an instance of a subcircuit nobody defines, so ngspice fails (the characteriser must say so)
* an inverter with an instance of a subcircuit nobody defines: ngspice fails
.subckt views_ngfail A Y VGND VNB VPB VPWR
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM2 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XM3 Y A no_such_subckt_anywhere
.ends
