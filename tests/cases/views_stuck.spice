* DELIBERATE TEST BUG: the pull-down's gate is tied to VGND, so Y never falls (the characteriser must refuse it)
* declared !A, but the pull-down's gate is tied to VGND: Y never falls
.subckt views_stuck A Y VGND VNB VPB VPWR
XM1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM2 Y VGND VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
