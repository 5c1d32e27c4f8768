v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=IN}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=NA}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VG2}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VC1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VC2}
C {opin.sym} -400 -160 0 0 {name=p7 lab=BP}
C {opin.sym} -400 -120 0 0 {name=p8 lab=LP}
T {outputs: BP copy of M2 and LP copy of M1, cascoded} -400 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBP_1 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DBP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VG2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M2 unit, k = 5} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MBP_2 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=DBP}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=VG2}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {M2 unit, k = 5} 300 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MBP_3 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=DBP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VG2}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=IN}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {M2 unit, k = 5} 660 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MBP_4 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=DBP}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VG2}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {M2 unit, k = 5} 1020 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MBP_5 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=DBP}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=VG2}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=IN}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=VSS}
T {M2 unit, k = 5} 1380 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MBP_6 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=DBP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VG2}
C {lab_pin.sym} 1820 30 0 1 {name=l23 lab=IN}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VSS}
T {M2 unit, k = 5} 1740 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MBP_7 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=DBP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VG2}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=IN}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
T {M2 unit, k = 5} -60 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MBP_8 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 1 {name=l29 lab=DBP}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=VG2}
C {lab_pin.sym} 380 290 0 1 {name=l31 lab=IN}
C {lab_pin.sym} 380 260 0 1 {name=l32 lab=VSS}
T {M2 unit, k = 5} 300 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MBP_9 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=DBP}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=VG2}
C {lab_pin.sym} 740 290 0 1 {name=l35 lab=IN}
C {lab_pin.sym} 740 260 0 1 {name=l36 lab=VSS}
T {M2 unit, k = 5} 660 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=MBP_10 W=2.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 230 0 1 {name=l37 lab=DBP}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=VG2}
C {lab_pin.sym} 1100 290 0 1 {name=l39 lab=IN}
C {lab_pin.sym} 1100 260 0 1 {name=l40 lab=VSS}
T {M2 unit, k = 5} 1020 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MBPC W=200 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=BP}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=VC2}
C {lab_pin.sym} 1460 290 0 1 {name=l43 lab=DBP}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=VSS}
T {5 x M2C, gm/Id 21} 1380 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MLP_1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 230 0 1 {name=l45 lab=DLP}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=NA}
C {lab_pin.sym} 1820 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=VSS}
T {M1 unit, m = 1} 1740 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MLP_2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=DLP}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=NA}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
T {M1 unit, m = 1} -60 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MLP_3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 490 0 1 {name=l53 lab=DLP}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=NA}
C {lab_pin.sym} 380 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=VSS}
T {M1 unit, m = 1} 300 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MLP_4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 490 0 1 {name=l57 lab=DLP}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=NA}
C {lab_pin.sym} 740 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 520 0 1 {name=l60 lab=VSS}
T {M1 unit, m = 1} 660 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MLPC W=64 L=0.25 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 490 0 1 {name=l61 lab=LP}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=VC1}
C {lab_pin.sym} 1100 550 0 1 {name=l63 lab=DLP}
C {lab_pin.sym} 1100 520 0 1 {name=l64 lab=VSS}
T {same as M1C} 1020 565 0 0 0.18 0.18 {}
