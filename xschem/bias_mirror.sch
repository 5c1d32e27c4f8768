v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -280 0 0 {name=p4 lab=ENB}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VBN}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=VBP}
C {opin.sym} -400 -160 0 0 {name=p7 lab=VPB}
C {opin.sym} -400 -120 0 0 {name=p8 lab=VG2}
C {opin.sym} -400 -80 0 0 {name=p9 lab=VC1}
C {opin.sym} -400 -40 0 0 {name=p10 lab=VC2}
T {bias_mirror: EN inverter, gate lines from replicas, parking switches} -400 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {ENB inverter, drives parks} -60 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MENN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {ENB inverter, drives parks} 300 45 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNPB W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VPB}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {10 uA at 2.5 uA/um, as VBN's} -60 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=MPB W=12 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l14 lab=VPB}
C {lab_pin.sym} 380 290 0 1 {name=l15 lab=VPB}
C {lab_pin.sym} 380 260 0 1 {name=l16 lab=VDD}
T {diode, W/L of VBP's, long for matching} 300 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MPARK_VPB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 700 260 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 740 290 0 1 {name=l19 lab=VPB}
C {lab_pin.sym} 740 260 0 1 {name=l20 lab=VDD}
T {parks VPB at VDD} 660 305 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MSG2 W=12 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 20 550 0 1 {name=l23 lab=VG2}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=VDD}
T {15 uA at 1.25 uA/um} -60 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MRG2 W=3 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 490 0 1 {name=l25 lab=VG2}
C {lab_pin.sym} 340 520 0 0 {name=l26 lab=VG2}
C {lab_pin.sym} 380 550 0 1 {name=l27 lab=SG2}
C {lab_pin.sym} 380 520 0 1 {name=l28 lab=VSS}
T {M2 density, 4.8 uA/um} 300 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 520 0 0 {name=RG2 L=21.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 490 0 1 {name=l29 lab=SG2}
C {lab_pin.sym} 720 550 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 700 520 0 0 {name=l31 lab=VSS}
T {V(B) 0.33 V at 15 uA} 660 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MPARK_VG2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 490 0 1 {name=l32 lab=VG2}
C {lab_pin.sym} 1060 520 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 1100 550 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1100 520 0 1 {name=l35 lab=VSS}
T {parks VG2} 1020 565 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MSC1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 750 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 20 810 0 1 {name=l38 lab=VC1}
C {lab_pin.sym} 20 780 0 1 {name=l39 lab=VDD}
T {5 uA at 1.25 uA/um} -60 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MRC1 W=2 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 750 0 1 {name=l40 lab=VC1}
C {lab_pin.sym} 340 780 0 0 {name=l41 lab=VC1}
C {lab_pin.sym} 380 810 0 1 {name=l42 lab=SC1}
C {lab_pin.sym} 380 780 0 1 {name=l43 lab=VSS}
T {M1C density, 2.6 uA/um} 300 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 780 0 0 {name=RC1 L=33 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 750 0 1 {name=l44 lab=SC1}
C {lab_pin.sym} 720 810 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 700 780 0 0 {name=l46 lab=VSS}
T {VDS(M1) 0.18 V at 5 uA} 660 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 780 0 0 {name=MPARK_VC1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 750 0 1 {name=l47 lab=VC1}
C {lab_pin.sym} 1060 780 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1100 810 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1100 780 0 1 {name=l50 lab=VSS}
T {parks VC1} 1020 825 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MSC2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1010 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l52 lab=VBP}
C {lab_pin.sym} 20 1070 0 1 {name=l53 lab=VC2}
C {lab_pin.sym} 20 1040 0 1 {name=l54 lab=VDD}
T {5 uA at 1.25 uA/um} -60 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=MRC2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1010 0 1 {name=l55 lab=VC2}
C {lab_pin.sym} 340 1040 0 0 {name=l56 lab=VC2}
C {lab_pin.sym} 380 1070 0 1 {name=l57 lab=SC2}
C {lab_pin.sym} 380 1040 0 1 {name=l58 lab=VSS}
T {M2C density, 0.65 uA/um} 300 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1040 0 0 {name=RC2 L=118 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1010 0 1 {name=l59 lab=SC2}
C {lab_pin.sym} 720 1070 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 700 1040 0 0 {name=l61 lab=VSS}
T {V(D2) 0.64 V at 5 uA} 660 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=MPARK_VC2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1010 0 1 {name=l62 lab=VC2}
C {lab_pin.sym} 1060 1040 0 0 {name=l63 lab=ENB}
C {lab_pin.sym} 1100 1070 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1100 1040 0 1 {name=l65 lab=VSS}
T {parks VC2} 1020 1085 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=CC1_1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l67 lab=VC1}
C {lab_pin.sym} 20 1330 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l69 lab=VSS}
T {VC1 AC ground, 150 fF} -60 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1300 0 0 {name=CC1_2 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1270 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l71 lab=VC1}
C {lab_pin.sym} 380 1330 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 380 1300 0 1 {name=l73 lab=VSS}
T {VC1 AC ground, 150 fF} 300 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=CC1_3 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1270 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 700 1300 0 0 {name=l75 lab=VC1}
C {lab_pin.sym} 740 1330 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 740 1300 0 1 {name=l77 lab=VSS}
T {VC1 AC ground, 150 fF} 660 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=CC1_4 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1270 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1060 1300 0 0 {name=l79 lab=VC1}
C {lab_pin.sym} 1100 1330 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 1100 1300 0 1 {name=l81 lab=VSS}
T {VC1 AC ground, 150 fF} 1020 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=CC1_5 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1270 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1420 1300 0 0 {name=l83 lab=VC1}
C {lab_pin.sym} 1460 1330 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1460 1300 0 1 {name=l85 lab=VSS}
T {VC1 AC ground, 150 fF} 1380 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=CC1_6 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1270 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1780 1300 0 0 {name=l87 lab=VC1}
C {lab_pin.sym} 1820 1330 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1820 1300 0 1 {name=l89 lab=VSS}
T {VC1 AC ground, 150 fF} 1740 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1300 0 0 {name=CC1_7 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1270 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2140 1300 0 0 {name=l91 lab=VC1}
C {lab_pin.sym} 2180 1330 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2180 1300 0 1 {name=l93 lab=VSS}
T {VC1 AC ground, 150 fF} 2100 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=CC2_1 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1530 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} -20 1560 0 0 {name=l95 lab=VC2}
C {lab_pin.sym} 20 1590 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=l97 lab=VSS}
T {VC2 AC ground, 150 fF} -60 1605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1560 0 0 {name=CC2_2 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1530 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 340 1560 0 0 {name=l99 lab=VC2}
C {lab_pin.sym} 380 1590 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 380 1560 0 1 {name=l101 lab=VSS}
T {VC2 AC ground, 150 fF} 300 1605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1560 0 0 {name=CC2_3 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1530 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 700 1560 0 0 {name=l103 lab=VC2}
C {lab_pin.sym} 740 1590 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 740 1560 0 1 {name=l105 lab=VSS}
T {VC2 AC ground, 150 fF} 660 1605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1560 0 0 {name=CC2_4 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1530 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1060 1560 0 0 {name=l107 lab=VC2}
C {lab_pin.sym} 1100 1590 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1100 1560 0 1 {name=l109 lab=VSS}
T {VC2 AC ground, 150 fF} 1020 1605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1560 0 0 {name=CC2_5 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1460 1530 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1420 1560 0 0 {name=l111 lab=VC2}
C {lab_pin.sym} 1460 1590 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1460 1560 0 1 {name=l113 lab=VSS}
T {VC2 AC ground, 150 fF} 1380 1605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1560 0 0 {name=CC2_6 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1530 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1780 1560 0 0 {name=l115 lab=VC2}
C {lab_pin.sym} 1820 1590 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1820 1560 0 1 {name=l117 lab=VSS}
T {VC2 AC ground, 150 fF} 1740 1605 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1560 0 0 {name=CC2_7 W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 1530 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2140 1560 0 0 {name=l119 lab=VC2}
C {lab_pin.sym} 2180 1590 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2180 1560 0 1 {name=l121 lab=VSS}
T {VC2 AC ground, 150 fF} 2100 1605 0 0 0.18 0.18 {}
