v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=NA}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VPB}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VG2}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=VC1}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=VC2}
T {core: M1 and M2 loop with cascodes, bias sources and gate capacitors} -400 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1_1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M1 unit, gm/Id 10 at 38 uA, short L lifts V(A)} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1_2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=D1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=NA}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {M1 unit, gm/Id 10 at 38 uA, short L lifts V(A)} 300 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1_3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=NA}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {M1 unit, gm/Id 10 at 38 uA, short L lifts V(A)} 660 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M1_4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=D1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=NA}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {M1 unit, gm/Id 10 at 38 uA, short L lifts V(A)} 1020 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M1C W=64 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=VC1}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=D1}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {gm/Id 18 at 153 uA, L 0.25 for low DIBL} 1380 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M2_1 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VG2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {M2 unit, gm/Id 12 at 12 uA for low HD2} 1740 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M2_2 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=D2}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VG2}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=IN}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {M2 unit, gm/Id 12 at 12 uA for low HD2} -60 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=M2C W=40 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 1 {name=l29 lab=NA}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=VC2}
C {lab_pin.sym} 380 290 0 1 {name=l31 lab=D2}
C {lab_pin.sym} 380 260 0 1 {name=l32 lab=VSS}
T {gm/Id 21 at 24 uA, keeps VC2 low} 300 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MB1 W=30 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=VPB}
C {lab_pin.sym} 740 290 0 1 {name=l35 lab=NA}
C {lab_pin.sym} 740 260 0 1 {name=l36 lab=VDD}
T {25 uA, W/L 10, L 3 for matching} 660 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=MB2 W=12 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 230 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=VPB}
C {lab_pin.sym} 1100 290 0 1 {name=l39 lab=IN}
C {lab_pin.sym} 1100 260 0 1 {name=l40 lab=VDD}
T {10 uA, W/L 4, L 3 for matching} 1020 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MPARK W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=NA}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 1460 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=VSS}
T {parks A, minimum size} 1380 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=CA_1 W=14.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 230 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=NA}
C {lab_pin.sym} 1820 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=VSS}
T {C1, 105 fF, inverted at V(A)} 1740 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=CA_2 W=14.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=NA}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {C1, 105 fF, inverted at V(A)} -60 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=CB_1 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 490 0 1 {name=l53 lab=IN}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 380 550 0 1 {name=l55 lab=IN}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} 300 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=CB_2 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 490 0 1 {name=l57 lab=IN}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 740 550 0 1 {name=l59 lab=IN}
C {lab_pin.sym} 740 520 0 1 {name=l60 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} 660 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=CB_3 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 490 0 1 {name=l61 lab=IN}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1100 550 0 1 {name=l63 lab=IN}
C {lab_pin.sym} 1100 520 0 1 {name=l64 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} 1020 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=CB_4 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 490 0 1 {name=l65 lab=IN}
C {lab_pin.sym} 1420 520 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1460 550 0 1 {name=l67 lab=IN}
C {lab_pin.sym} 1460 520 0 1 {name=l68 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} 1380 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=CB_5 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 490 0 1 {name=l69 lab=IN}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1820 550 0 1 {name=l71 lab=IN}
C {lab_pin.sym} 1820 520 0 1 {name=l72 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} 1740 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=CB_6 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=IN}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=IN}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} -60 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=CB_7 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 750 0 1 {name=l77 lab=IN}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 380 810 0 1 {name=l79 lab=IN}
C {lab_pin.sym} 380 780 0 1 {name=l80 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} 300 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=CB_8 W=10.2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 750 0 1 {name=l81 lab=IN}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 740 810 0 1 {name=l83 lab=IN}
C {lab_pin.sym} 740 780 0 1 {name=l84 lab=VSS}
T {C2 unit, 150 fF, gate on VDD} 660 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 780 0 0 {name=CG_1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 750 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1060 780 0 0 {name=l86 lab=VG2}
C {lab_pin.sym} 1100 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1100 780 0 1 {name=l88 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1020 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=CG_2 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 750 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1420 780 0 0 {name=l90 lab=VG2}
C {lab_pin.sym} 1460 810 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1460 780 0 1 {name=l92 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1380 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=CG_3 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 750 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1780 780 0 0 {name=l94 lab=VG2}
C {lab_pin.sym} 1820 810 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 780 0 1 {name=l96 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1740 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=CG_4 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=VG2}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} -60 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=CG_5 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1010 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 340 1040 0 0 {name=l102 lab=VG2}
C {lab_pin.sym} 380 1070 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 380 1040 0 1 {name=l104 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 300 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=CG_6 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1010 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 700 1040 0 0 {name=l106 lab=VG2}
C {lab_pin.sym} 740 1070 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 740 1040 0 1 {name=l108 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 660 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=CG_7 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1010 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1060 1040 0 0 {name=l110 lab=VG2}
C {lab_pin.sym} 1100 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1100 1040 0 1 {name=l112 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1020 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=CG_8 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1010 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1420 1040 0 0 {name=l114 lab=VG2}
C {lab_pin.sym} 1460 1070 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1460 1040 0 1 {name=l116 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1380 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=CG_9 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1010 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1780 1040 0 0 {name=l118 lab=VG2}
C {lab_pin.sym} 1820 1070 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 1040 0 1 {name=l120 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1740 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=CG_10 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=VG2}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} -60 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=CG_11 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1270 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l126 lab=VG2}
C {lab_pin.sym} 380 1330 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 380 1300 0 1 {name=l128 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 300 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=CG_12 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1270 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 700 1300 0 0 {name=l130 lab=VG2}
C {lab_pin.sym} 740 1330 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 740 1300 0 1 {name=l132 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 660 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=CG_13 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1270 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1060 1300 0 0 {name=l134 lab=VG2}
C {lab_pin.sym} 1100 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1100 1300 0 1 {name=l136 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1020 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=CG_14 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1270 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1420 1300 0 0 {name=l138 lab=VG2}
C {lab_pin.sym} 1460 1330 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1460 1300 0 1 {name=l140 lab=VSS}
T {VG2 at 3% of pair Zgs at f0} 1380 1345 0 0 0.18 0.18 {}
