** th3of4 (at least 3 of A B C D): one 16-device stage and an inverter, xschem netlist of ils_hd__th3of4_1.sch
.subckt ils_hd__th3of4_1 A B C D X VGND VNB VPB VPWR
*.PININFO A:I B:I C:I D:I X:O VGND:B VNB:B VPB:B VPWR:B
XM1 Xb A a_0_1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM2 a_0_1 B a_1_2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM3 a_1_2 C VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM4 a_1_2 D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM5 Xb C a_4_1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM6 a_4_1 D a_5_2 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM7 a_5_2 A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM8 a_5_2 B VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM9 b_8_1 A Xb VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM10 b_8_1 B Xb VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM11 VPWR C b_8_1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM12 VPWR D b_8_1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM13 b_12_1 A Xb VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM14 VPWR B b_12_1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM15 b_14_1 C Xb VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM16 VPWR D b_14_1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XM17 VPWR Xb X VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=1
XM18 X Xb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
