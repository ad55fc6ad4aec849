v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -570 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 0 -540 0 0 {name=p3 lab=C}
C {devices/ipin.sym} 0 -510 0 0 {name=p4 lab=D}
C {devices/ipin.sym} 0 -480 0 0 {name=p5 lab=E}
C {devices/opin.sym} 200 -450 0 0 {name=p6 lab=X}
C {devices/iopin.sym} 400 -420 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} 400 -390 0 0 {name=p8 lab=VNB}
C {devices/iopin.sym} 400 -360 0 0 {name=p9 lab=VPB}
C {devices/iopin.sym} 400 -330 0 0 {name=p10 lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=n1_1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=n1_2}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l14 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l15 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M5
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 sig_type=std_logic lab=n2_1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l18 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 880 0 0 0 {name=l19 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=n2_2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l22 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l23 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l25 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l26 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l27 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l28 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l29 sig_type=std_logic lab=n3_1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l30 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l31 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l32 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l33 sig_type=std_logic lab=n3_2}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l34 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l35 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l36 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M10
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l37 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l38 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l39 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l40 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l41 sig_type=std_logic lab=n4_1}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l42 sig_type=std_logic lab=n4_2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l43 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l44 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l45 sig_type=std_logic lab=n4_2}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l46 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l47 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l48 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M13
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l49 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l50 sig_type=std_logic lab=n5_1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l51 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l52 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M14
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l53 sig_type=std_logic lab=n5_1}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l54 sig_type=std_logic lab=n5_2}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l55 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l56 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l57 sig_type=std_logic lab=n5_2}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l58 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l59 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l60 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M16
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l61 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l62 sig_type=std_logic lab=n6_1}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l63 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l64 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l65 sig_type=std_logic lab=n6_1}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l66 sig_type=std_logic lab=n6_2}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l67 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l68 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l69 sig_type=std_logic lab=n6_2}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l70 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l71 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l72 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3700 0 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 -30 0 1 {name=l73 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l74 sig_type=std_logic lab=n7_1}
C {devices/lab_pin.sym} 3680 0 0 0 {name=l75 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 3720 0 0 1 {name=l76 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=M20
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l77 sig_type=std_logic lab=n7_1}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l78 sig_type=std_logic lab=n7_2}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l79 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l80 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 4100 0 0 0 {name=M21
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l81 sig_type=std_logic lab=n7_2}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l82 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l83 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l84 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 4300 0 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l85 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l86 sig_type=std_logic lab=n8_1}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l87 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l88 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=M23
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l89 sig_type=std_logic lab=n8_1}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l90 sig_type=std_logic lab=n8_2}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l91 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l92 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 4700 0 0 0 {name=M24
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4720 -30 0 1 {name=l93 sig_type=std_logic lab=n8_2}
C {devices/lab_pin.sym} 4720 30 0 1 {name=l94 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 4680 0 0 0 {name=l95 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 4720 0 0 1 {name=l96 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 4900 0 0 0 {name=M25
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l97 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l98 sig_type=std_logic lab=n9_1}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l99 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l100 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 5100 0 0 0 {name=M26
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5120 -30 0 1 {name=l101 sig_type=std_logic lab=n9_1}
C {devices/lab_pin.sym} 5120 30 0 1 {name=l102 sig_type=std_logic lab=n9_2}
C {devices/lab_pin.sym} 5080 0 0 0 {name=l103 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 5120 0 0 1 {name=l104 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 5300 0 0 0 {name=M27
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5320 -30 0 1 {name=l105 sig_type=std_logic lab=n9_2}
C {devices/lab_pin.sym} 5320 30 0 1 {name=l106 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5280 0 0 0 {name=l107 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 5320 0 0 1 {name=l108 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 5500 0 0 0 {name=M28
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5520 -30 0 1 {name=l109 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 5520 30 0 1 {name=l110 sig_type=std_logic lab=n10_1}
C {devices/lab_pin.sym} 5480 0 0 0 {name=l111 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 5520 0 0 1 {name=l112 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 5700 0 0 0 {name=M29
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -30 0 1 {name=l113 sig_type=std_logic lab=n10_1}
C {devices/lab_pin.sym} 5720 30 0 1 {name=l114 sig_type=std_logic lab=n10_2}
C {devices/lab_pin.sym} 5680 0 0 0 {name=l115 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 5720 0 0 1 {name=l116 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 5900 0 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 5920 -30 0 1 {name=l117 sig_type=std_logic lab=n10_2}
C {devices/lab_pin.sym} 5920 30 0 1 {name=l118 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 5880 0 0 0 {name=l119 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 5920 0 0 1 {name=l120 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6100 200 0 0 {name=M31
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6120 170 0 1 {name=l121 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 6120 230 0 1 {name=l122 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 6080 200 0 0 {name=l123 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 6120 200 0 1 {name=l124 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6300 200 0 0 {name=M32
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6320 170 0 1 {name=l125 sig_type=std_logic lab=p1_1}
C {devices/lab_pin.sym} 6320 230 0 1 {name=l126 sig_type=std_logic lab=p1_2}
C {devices/lab_pin.sym} 6280 200 0 0 {name=l127 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 6320 200 0 1 {name=l128 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6500 200 0 0 {name=M33
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 170 0 1 {name=l129 sig_type=std_logic lab=p1_2}
C {devices/lab_pin.sym} 6520 230 0 1 {name=l130 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 6480 200 0 0 {name=l131 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 6520 200 0 1 {name=l132 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6700 200 0 0 {name=M34
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6720 170 0 1 {name=l133 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 6720 230 0 1 {name=l134 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 6680 200 0 0 {name=l135 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 6720 200 0 1 {name=l136 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6900 200 0 0 {name=M35
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6920 170 0 1 {name=l137 sig_type=std_logic lab=p2_1}
C {devices/lab_pin.sym} 6920 230 0 1 {name=l138 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 6880 200 0 0 {name=l139 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 6920 200 0 1 {name=l140 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7100 200 0 0 {name=M36
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7120 170 0 1 {name=l141 sig_type=std_logic lab=p2_2}
C {devices/lab_pin.sym} 7120 230 0 1 {name=l142 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7080 200 0 0 {name=l143 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 7120 200 0 1 {name=l144 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7300 200 0 0 {name=M37
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7320 170 0 1 {name=l145 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 7320 230 0 1 {name=l146 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 7280 200 0 0 {name=l147 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 7320 200 0 1 {name=l148 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7500 200 0 0 {name=M38
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7520 170 0 1 {name=l149 sig_type=std_logic lab=p3_1}
C {devices/lab_pin.sym} 7520 230 0 1 {name=l150 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 7480 200 0 0 {name=l151 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 7520 200 0 1 {name=l152 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7700 200 0 0 {name=M39
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7720 170 0 1 {name=l153 sig_type=std_logic lab=p3_2}
C {devices/lab_pin.sym} 7720 230 0 1 {name=l154 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 7680 200 0 0 {name=l155 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 7720 200 0 1 {name=l156 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7900 200 0 0 {name=M40
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 7920 170 0 1 {name=l157 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 7920 230 0 1 {name=l158 sig_type=std_logic lab=p4_1}
C {devices/lab_pin.sym} 7880 200 0 0 {name=l159 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 7920 200 0 1 {name=l160 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8100 200 0 0 {name=M41
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8120 170 0 1 {name=l161 sig_type=std_logic lab=p4_1}
C {devices/lab_pin.sym} 8120 230 0 1 {name=l162 sig_type=std_logic lab=p4_2}
C {devices/lab_pin.sym} 8080 200 0 0 {name=l163 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 8120 200 0 1 {name=l164 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8300 200 0 0 {name=M42
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8320 170 0 1 {name=l165 sig_type=std_logic lab=p4_2}
C {devices/lab_pin.sym} 8320 230 0 1 {name=l166 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 8280 200 0 0 {name=l167 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 8320 200 0 1 {name=l168 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8500 200 0 0 {name=M43
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8520 170 0 1 {name=l169 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 8520 230 0 1 {name=l170 sig_type=std_logic lab=p5_1}
C {devices/lab_pin.sym} 8480 200 0 0 {name=l171 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 8520 200 0 1 {name=l172 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8700 200 0 0 {name=M44
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8720 170 0 1 {name=l173 sig_type=std_logic lab=p5_1}
C {devices/lab_pin.sym} 8720 230 0 1 {name=l174 sig_type=std_logic lab=p5_2}
C {devices/lab_pin.sym} 8680 200 0 0 {name=l175 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 8720 200 0 1 {name=l176 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8900 200 0 0 {name=M45
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 8920 170 0 1 {name=l177 sig_type=std_logic lab=p5_2}
C {devices/lab_pin.sym} 8920 230 0 1 {name=l178 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 8880 200 0 0 {name=l179 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 8920 200 0 1 {name=l180 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 9100 200 0 0 {name=M46
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 9120 170 0 1 {name=l181 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 9120 230 0 1 {name=l182 sig_type=std_logic lab=p6_1}
C {devices/lab_pin.sym} 9080 200 0 0 {name=l183 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 9120 200 0 1 {name=l184 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 9300 200 0 0 {name=M47
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 9320 170 0 1 {name=l185 sig_type=std_logic lab=p6_1}
C {devices/lab_pin.sym} 9320 230 0 1 {name=l186 sig_type=std_logic lab=p6_2}
C {devices/lab_pin.sym} 9280 200 0 0 {name=l187 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 9320 200 0 1 {name=l188 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 9500 200 0 0 {name=M48
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 9520 170 0 1 {name=l189 sig_type=std_logic lab=p6_2}
C {devices/lab_pin.sym} 9520 230 0 1 {name=l190 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 9480 200 0 0 {name=l191 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 9520 200 0 1 {name=l192 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 9700 200 0 0 {name=M49
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 9720 170 0 1 {name=l193 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 9720 230 0 1 {name=l194 sig_type=std_logic lab=p7_1}
C {devices/lab_pin.sym} 9680 200 0 0 {name=l195 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 9720 200 0 1 {name=l196 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 9900 200 0 0 {name=M50
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 9920 170 0 1 {name=l197 sig_type=std_logic lab=p7_1}
C {devices/lab_pin.sym} 9920 230 0 1 {name=l198 sig_type=std_logic lab=p7_2}
C {devices/lab_pin.sym} 9880 200 0 0 {name=l199 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 9920 200 0 1 {name=l200 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 10100 200 0 0 {name=M51
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 10120 170 0 1 {name=l201 sig_type=std_logic lab=p7_2}
C {devices/lab_pin.sym} 10120 230 0 1 {name=l202 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 10080 200 0 0 {name=l203 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 10120 200 0 1 {name=l204 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 10300 200 0 0 {name=M52
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 10320 170 0 1 {name=l205 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 10320 230 0 1 {name=l206 sig_type=std_logic lab=p8_1}
C {devices/lab_pin.sym} 10280 200 0 0 {name=l207 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 10320 200 0 1 {name=l208 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 10500 200 0 0 {name=M53
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 10520 170 0 1 {name=l209 sig_type=std_logic lab=p8_1}
C {devices/lab_pin.sym} 10520 230 0 1 {name=l210 sig_type=std_logic lab=p8_2}
C {devices/lab_pin.sym} 10480 200 0 0 {name=l211 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 10520 200 0 1 {name=l212 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 10700 200 0 0 {name=M54
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 10720 170 0 1 {name=l213 sig_type=std_logic lab=p8_2}
C {devices/lab_pin.sym} 10720 230 0 1 {name=l214 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 10680 200 0 0 {name=l215 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 10720 200 0 1 {name=l216 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 10900 200 0 0 {name=M55
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 10920 170 0 1 {name=l217 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 10920 230 0 1 {name=l218 sig_type=std_logic lab=p9_1}
C {devices/lab_pin.sym} 10880 200 0 0 {name=l219 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 10920 200 0 1 {name=l220 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 11100 200 0 0 {name=M56
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 11120 170 0 1 {name=l221 sig_type=std_logic lab=p9_1}
C {devices/lab_pin.sym} 11120 230 0 1 {name=l222 sig_type=std_logic lab=p9_2}
C {devices/lab_pin.sym} 11080 200 0 0 {name=l223 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 11120 200 0 1 {name=l224 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 11300 200 0 0 {name=M57
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 11320 170 0 1 {name=l225 sig_type=std_logic lab=p9_2}
C {devices/lab_pin.sym} 11320 230 0 1 {name=l226 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 11280 200 0 0 {name=l227 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 11320 200 0 1 {name=l228 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 11500 200 0 0 {name=M58
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 11520 170 0 1 {name=l229 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 11520 230 0 1 {name=l230 sig_type=std_logic lab=p10_1}
C {devices/lab_pin.sym} 11480 200 0 0 {name=l231 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 11520 200 0 1 {name=l232 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 11700 200 0 0 {name=M59
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 11720 170 0 1 {name=l233 sig_type=std_logic lab=p10_1}
C {devices/lab_pin.sym} 11720 230 0 1 {name=l234 sig_type=std_logic lab=p10_2}
C {devices/lab_pin.sym} 11680 200 0 0 {name=l235 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 11720 200 0 1 {name=l236 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 11900 200 0 0 {name=M60
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 11920 170 0 1 {name=l237 sig_type=std_logic lab=p10_2}
C {devices/lab_pin.sym} 11920 230 0 1 {name=l238 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 11880 200 0 0 {name=l239 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 11920 200 0 1 {name=l240 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 12100 200 0 0 {name=M61
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 12120 170 0 1 {name=l241 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 12120 230 0 1 {name=l242 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 12080 200 0 0 {name=l243 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 12120 200 0 1 {name=l244 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 12300 0 0 0 {name=M62
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 12320 -30 0 1 {name=l245 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 12320 30 0 1 {name=l246 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 12280 0 0 0 {name=l247 sig_type=std_logic lab=Xb}
C {devices/lab_pin.sym} 12320 0 0 1 {name=l248 sig_type=std_logic lab=VNB}
