v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -1100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -1060 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -1020 0 0 {name=p3 lab=EN}
C {ipin.sym} -500 -980 0 0 {name=p4 lab=ENB}
C {opin.sym} -500 -940 0 0 {name=p5 lab=VBN}
C {opin.sym} -500 -900 0 0 {name=p6 lab=VBP}
T {constant-gm reference, K = 4} -500 -1260 0 0 0.4 0.4 {}
N -160 -1100 1400 -1100 {lab=VDD}
C {lab_pin.sym} -160 -1100 0 0 {name=l300 lab=VDD}
N -160 -200 1400 -200 {lab=VSS}
C {lab_pin.sym} -160 -200 0 0 {name=l301 lab=VSS}
T {pair and mirror} 100 -1180 0 0 0.3 0.3 {}
N 40 -1100 40 -1070 {lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 40 -1040 0 0 {name=RS1 L=72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -1040 0 0 {name=l302 lab=VSS}
T {17 kohm, 0.17 V drop cuts mirror offset} 55 -1055 0 0 0.15 0.15 {}
N 40 -1010 40 -970 {lab=SP1}
C {lab_pin.sym} 40 -1010 0 1 {name=l361 lab=SP1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -940 0 0 {name=MP1 W=30 L=6 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -940 0 0 {name=l303 lab=PG}
C {lab_pin.sym} 40 -940 0 1 {name=l304 lab=VDD}
T {low Vt for headroom, L 6 for output resistance, 180 um2} 55 -985 0 0 0.15 0.15 {}
N 40 -910 40 -880 {lab=NGT}
C {sky130_fd_pr/res_high_po_0p35.sym} 40 -850 0 0 {name=RL L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 20 -850 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 40 -880 0 1 {name=l306 lab=NGT}
T {drops about V(RS), biases MKC} 55 -845 0 0 0.15 0.15 {}
N 40 -820 40 -620 {lab=VBN}
N 40 -620 40 -590 {lab=VBN}
N 0 -560 0 -620 {lab=VBN}
N 0 -620 40 -620 {lab=VBN}
C {lab_pin.sym} 0 -620 0 0 {name=l307 lab=VBN}
T {VBN leaves on MREF's gate, MNPB copies the unit} -180 -650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -560 0 0 {name=MREF W=14 L=5.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 40 -560 0 1 {name=l308 lab=VSS}
T {1x unit, 78 um2 for 0.38 mV sigma} 55 -510 0 0 0.15 0.15 {}
N 40 -530 40 -200 {lab=VSS}
N 340 -1100 340 -1070 {lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 -1040 0 0 {name=RS2 L=72 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -1040 0 0 {name=l309 lab=VSS}
T {same as RS1} 355 -1055 0 0 0.15 0.15 {}
N 340 -1010 340 -970 {lab=SP2}
C {lab_pin.sym} 340 -1010 0 1 {name=l362 lab=SP2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -940 0 0 {name=MP2 W=30 L=6 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -940 0 1 {name=l310 lab=VDD}
T {matches MP1} 355 -985 0 0 0.15 0.15 {}
N 340 -910 340 -880 {lab=PG}
N 340 -880 340 -710 {lab=PG}
N 300 -940 300 -880 {lab=PG}
N 300 -880 340 -880 {lab=PG}
C {lab_pin.sym} 300 -880 0 0 {name=l311 lab=PG}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -680 0 0 {name=MKC W=40 L=1 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -680 0 0 {name=l312 lab=NGT}
C {lab_pin.sym} 340 -680 0 1 {name=l313 lab=VSS}
T {cascode, low Vt and wide so MK keeps 90 mV at 1.62 V} 355 -725 0 0 0.15 0.15 {}
N 340 -650 340 -620 {lab=KD}
N 340 -620 760 -620 {lab=KD}
N 340 -620 340 -590 {lab=KD}
N 480 -620 480 -590 {lab=KD}
N 620 -620 620 -590 {lab=KD}
N 760 -620 760 -590 {lab=KD}
C {lab_pin.sym} 760 -620 0 1 {name=l364 lab=KD}
C {sky130_fd_pr/nfet_01v8.sym} 320 -560 0 0 {name=MK1 W=14 L=5.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -560 0 0 {name=l314 lab=VBN}
C {lab_pin.sym} 340 -560 0 1 {name=l315 lab=VSS}
T {K side, unit 1 of 4} 300 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -560 0 0 {name=MK2 W=14 L=5.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -560 0 0 {name=l316 lab=VBN}
C {lab_pin.sym} 480 -560 0 1 {name=l317 lab=VSS}
T {unit 2 of 4} 440 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -560 0 0 {name=MK3 W=14 L=5.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -560 0 0 {name=l318 lab=VBN}
C {lab_pin.sym} 620 -560 0 1 {name=l319 lab=VSS}
T {unit 3 of 4} 580 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 -560 0 0 {name=MK4 W=14 L=5.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -560 0 0 {name=l320 lab=VBN}
C {lab_pin.sym} 760 -560 0 1 {name=l321 lab=VSS}
T {unit 4 of 4} 720 -470 0 0 0.15 0.15 {}
N 340 -530 340 -500 {lab=RS}
N 480 -530 480 -500 {lab=RS}
N 620 -530 620 -500 {lab=RS}
N 760 -530 760 -500 {lab=RS}
N 340 -500 760 -500 {lab=RS}
C {lab_pin.sym} 760 -500 0 1 {name=l322 lab=RS}
T {to the source resistor below} 780 -490 0 0 0.15 0.15 {}
T {VBP line} 1300 -1180 0 0 0.3 0.3 {}
N 1340 -1100 1340 -970 {lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -940 0 0 {name=MBP W=33.6 L=0.7 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -940 0 1 {name=l328 lab=VDD}
T {VBP diode, near weak inversion for the sources' room} 1355 -985 0 0 0.15 0.15 {}
N 1340 -910 1340 -880 {lab=VBP}
N 1340 -880 1340 -590 {lab=VBP}
N 1300 -940 1300 -880 {lab=VBP}
N 1300 -880 1340 -880 {lab=VBP}
C {lab_pin.sym} 1300 -880 0 0 {name=l329 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -560 0 0 {name=MN3 W=14 L=5.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -560 0 0 {name=l330 lab=VBN}
C {lab_pin.sym} 1340 -560 0 1 {name=l331 lab=VSS}
T {1x unit, copy of MREF into VBP} 1355 -510 0 0 0.15 0.15 {}
N 1340 -530 1340 -200 {lab=VSS}
T {source resistor: 8 strings of 4 strips, L 14.91 sets 10 uA at tt} -40 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RA1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l54 lab=RS}
C {lab_pin.sym} 0 130 0 1 {name=l55 lab=TA1}
C {lab_pin.sym} -20 100 0 0 {name=l56 lab=VSS}
T {0.35 um, CD offsets sheet} 8 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=RA2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l57 lab=TA1}
C {lab_pin.sym} 0 250 0 1 {name=l58 lab=TA2}
C {lab_pin.sym} -20 220 0 0 {name=l59 lab=VSS}
T {0.35 um, CD offsets sheet} 8 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 340 0 0 {name=RA3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 310 0 1 {name=l60 lab=TA2}
C {lab_pin.sym} 0 370 0 1 {name=l61 lab=TA3}
C {lab_pin.sym} -20 340 0 0 {name=l62 lab=VSS}
T {0.35 um, CD offsets sheet} 8 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 460 0 0 {name=RA4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 430 0 1 {name=l63 lab=TA3}
C {lab_pin.sym} 0 490 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} -20 460 0 0 {name=l65 lab=VSS}
T {0.35 um, CD offsets sheet} 8 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 100 0 0 {name=RB1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 70 0 1 {name=l66 lab=RS}
C {lab_pin.sym} 160 130 0 1 {name=l67 lab=TB1}
C {lab_pin.sym} 140 100 0 0 {name=l68 lab=VSS}
T {0.35 um, CD offsets sheet} 168 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 220 0 0 {name=RB2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 190 0 1 {name=l69 lab=TB1}
C {lab_pin.sym} 160 250 0 1 {name=l70 lab=TB2}
C {lab_pin.sym} 140 220 0 0 {name=l71 lab=VSS}
T {0.35 um, CD offsets sheet} 168 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 340 0 0 {name=RB3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 310 0 1 {name=l72 lab=TB2}
C {lab_pin.sym} 160 370 0 1 {name=l73 lab=TB3}
C {lab_pin.sym} 140 340 0 0 {name=l74 lab=VSS}
T {0.35 um, CD offsets sheet} 168 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 460 0 0 {name=RB4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 430 0 1 {name=l75 lab=TB3}
C {lab_pin.sym} 160 490 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 140 460 0 0 {name=l77 lab=VSS}
T {0.35 um, CD offsets sheet} 168 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 100 0 0 {name=RC1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 1 {name=l78 lab=RS}
C {lab_pin.sym} 320 130 0 1 {name=l79 lab=TC1}
C {lab_pin.sym} 300 100 0 0 {name=l80 lab=VSS}
T {0.35 um, CD offsets sheet} 328 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 220 0 0 {name=RC2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 190 0 1 {name=l81 lab=TC1}
C {lab_pin.sym} 320 250 0 1 {name=l82 lab=TC2}
C {lab_pin.sym} 300 220 0 0 {name=l83 lab=VSS}
T {0.35 um, CD offsets sheet} 328 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 340 0 0 {name=RC3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 310 0 1 {name=l84 lab=TC2}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=TC3}
C {lab_pin.sym} 300 340 0 0 {name=l86 lab=VSS}
T {0.35 um, CD offsets sheet} 328 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 460 0 0 {name=RC4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 430 0 1 {name=l87 lab=TC3}
C {lab_pin.sym} 320 490 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 300 460 0 0 {name=l89 lab=VSS}
T {0.35 um, CD offsets sheet} 328 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 100 0 0 {name=RD1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 70 0 1 {name=l90 lab=RS}
C {lab_pin.sym} 480 130 0 1 {name=l91 lab=TD1}
C {lab_pin.sym} 460 100 0 0 {name=l92 lab=VSS}
T {0.35 um, CD offsets sheet} 488 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 220 0 0 {name=RD2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 190 0 1 {name=l93 lab=TD1}
C {lab_pin.sym} 480 250 0 1 {name=l94 lab=TD2}
C {lab_pin.sym} 460 220 0 0 {name=l95 lab=VSS}
T {0.35 um, CD offsets sheet} 488 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 340 0 0 {name=RD3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 310 0 1 {name=l96 lab=TD2}
C {lab_pin.sym} 480 370 0 1 {name=l97 lab=TD3}
C {lab_pin.sym} 460 340 0 0 {name=l98 lab=VSS}
T {0.35 um, CD offsets sheet} 488 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 460 0 0 {name=RD4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 430 0 1 {name=l99 lab=TD3}
C {lab_pin.sym} 480 490 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 460 460 0 0 {name=l101 lab=VSS}
T {0.35 um, CD offsets sheet} 488 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 100 0 0 {name=RE1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 70 0 1 {name=l102 lab=RS}
C {lab_pin.sym} 640 130 0 1 {name=l103 lab=TE1}
C {lab_pin.sym} 620 100 0 0 {name=l104 lab=VSS}
T {0.35 um, CD offsets sheet} 648 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 220 0 0 {name=RE2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 190 0 1 {name=l105 lab=TE1}
C {lab_pin.sym} 640 250 0 1 {name=l106 lab=TE2}
C {lab_pin.sym} 620 220 0 0 {name=l107 lab=VSS}
T {0.35 um, CD offsets sheet} 648 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 340 0 0 {name=RE3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 310 0 1 {name=l108 lab=TE2}
C {lab_pin.sym} 640 370 0 1 {name=l109 lab=TE3}
C {lab_pin.sym} 620 340 0 0 {name=l110 lab=VSS}
T {0.35 um, CD offsets sheet} 648 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 460 0 0 {name=RE4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 430 0 1 {name=l111 lab=TE3}
C {lab_pin.sym} 640 490 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 620 460 0 0 {name=l113 lab=VSS}
T {0.35 um, CD offsets sheet} 648 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 100 0 0 {name=RF1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 1 {name=l114 lab=RS}
C {lab_pin.sym} 800 130 0 1 {name=l115 lab=TF1}
C {lab_pin.sym} 780 100 0 0 {name=l116 lab=VSS}
T {0.35 um, CD offsets sheet} 808 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 220 0 0 {name=RF2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 190 0 1 {name=l117 lab=TF1}
C {lab_pin.sym} 800 250 0 1 {name=l118 lab=TF2}
C {lab_pin.sym} 780 220 0 0 {name=l119 lab=VSS}
T {0.35 um, CD offsets sheet} 808 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 340 0 0 {name=RF3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 310 0 1 {name=l120 lab=TF2}
C {lab_pin.sym} 800 370 0 1 {name=l121 lab=TF3}
C {lab_pin.sym} 780 340 0 0 {name=l122 lab=VSS}
T {0.35 um, CD offsets sheet} 808 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 460 0 0 {name=RF4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 430 0 1 {name=l123 lab=TF3}
C {lab_pin.sym} 800 490 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 780 460 0 0 {name=l125 lab=VSS}
T {0.35 um, CD offsets sheet} 808 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 100 0 0 {name=RG1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 70 0 1 {name=l126 lab=RS}
C {lab_pin.sym} 960 130 0 1 {name=l127 lab=TG1}
C {lab_pin.sym} 940 100 0 0 {name=l128 lab=VSS}
T {0.35 um, CD offsets sheet} 968 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 220 0 0 {name=RG2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 190 0 1 {name=l129 lab=TG1}
C {lab_pin.sym} 960 250 0 1 {name=l130 lab=TG2}
C {lab_pin.sym} 940 220 0 0 {name=l131 lab=VSS}
T {0.35 um, CD offsets sheet} 968 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 340 0 0 {name=RG3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 310 0 1 {name=l132 lab=TG2}
C {lab_pin.sym} 960 370 0 1 {name=l133 lab=TG3}
C {lab_pin.sym} 940 340 0 0 {name=l134 lab=VSS}
T {0.35 um, CD offsets sheet} 968 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 460 0 0 {name=RG4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 430 0 1 {name=l135 lab=TG3}
C {lab_pin.sym} 960 490 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 940 460 0 0 {name=l137 lab=VSS}
T {0.35 um, CD offsets sheet} 968 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 100 0 0 {name=RH1 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 70 0 1 {name=l138 lab=RS}
C {lab_pin.sym} 1120 130 0 1 {name=l139 lab=TH1}
C {lab_pin.sym} 1100 100 0 0 {name=l140 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 220 0 0 {name=RH2 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 190 0 1 {name=l141 lab=TH1}
C {lab_pin.sym} 1120 250 0 1 {name=l142 lab=TH2}
C {lab_pin.sym} 1100 220 0 0 {name=l143 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 340 0 0 {name=RH3 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 310 0 1 {name=l144 lab=TH2}
C {lab_pin.sym} 1120 370 0 1 {name=l145 lab=TH3}
C {lab_pin.sym} 1100 340 0 0 {name=l146 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 460 0 0 {name=RH4 L=14.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 430 0 1 {name=l147 lab=TH3}
C {lab_pin.sym} 1120 490 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 1100 460 0 0 {name=l149 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 448 0 0 0.12 0.12 {}
T {start-up} 1700 -1180 0 0 0.3 0.3 {}
N 1740 -1100 1740 -1070 {lab=VDD}
C {lab_pin.sym} 1740 -1100 0 1 {name=l332 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -1040 0 0 {name=MPU1 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -1040 0 0 {name=l333 lab=VSS}
C {lab_pin.sym} 1740 -1040 0 1 {name=l334 lab=VDD}
T {pull-up 1 of 10, tens of nA, W 0.55 because 0.42 at L 20 is outside the ss model} 1790 -1045 0 0 0.15 0.15 {}
N 1740 -1010 1740 -990 {lab=PU1}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -960 0 0 {name=MPU2 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -960 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 1740 -960 0 1 {name=l336 lab=VDD}
T {pull-up 2 of 10} 1790 -965 0 0 0.15 0.15 {}
N 1740 -930 1740 -910 {lab=PU2}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -880 0 0 {name=MPU3 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -880 0 0 {name=l337 lab=VSS}
C {lab_pin.sym} 1740 -880 0 1 {name=l338 lab=VDD}
T {pull-up 3 of 10} 1790 -885 0 0 0.15 0.15 {}
N 1740 -850 1740 -830 {lab=PU3}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -800 0 0 {name=MPU4 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -800 0 0 {name=l339 lab=VSS}
C {lab_pin.sym} 1740 -800 0 1 {name=l340 lab=VDD}
T {pull-up 4 of 10} 1790 -805 0 0 0.15 0.15 {}
N 1740 -770 1740 -750 {lab=PU4}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -720 0 0 {name=MPU5 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -720 0 0 {name=l341 lab=VSS}
C {lab_pin.sym} 1740 -720 0 1 {name=l342 lab=VDD}
T {pull-up 5 of 10} 1790 -725 0 0 0.15 0.15 {}
N 1740 -690 1740 -670 {lab=PU5}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -640 0 0 {name=MPU6 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -640 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1740 -640 0 1 {name=l344 lab=VDD}
T {pull-up 6 of 10} 1790 -645 0 0 0.15 0.15 {}
N 1740 -610 1740 -590 {lab=PU6}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -560 0 0 {name=MPU7 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -560 0 0 {name=l345 lab=VSS}
C {lab_pin.sym} 1740 -560 0 1 {name=l346 lab=VDD}
T {pull-up 7 of 10} 1790 -565 0 0 0.15 0.15 {}
N 1740 -530 1740 -510 {lab=PU7}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -480 0 0 {name=MPU8 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -480 0 0 {name=l347 lab=VSS}
C {lab_pin.sym} 1740 -480 0 1 {name=l348 lab=VDD}
T {pull-up 8 of 10} 1790 -485 0 0 0.15 0.15 {}
N 1740 -450 1740 -430 {lab=PU8}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -400 0 0 {name=MPU9 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -400 0 0 {name=l349 lab=VSS}
C {lab_pin.sym} 1740 -400 0 1 {name=l350 lab=VDD}
T {pull-up 9 of 10} 1790 -405 0 0 0.15 0.15 {}
N 1740 -370 1740 -350 {lab=PU9}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -320 0 0 {name=MPU10 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -320 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1740 -320 0 1 {name=l352 lab=VDD}
T {pull-up 10 of 10} 1790 -325 0 0 0.15 0.15 {}
N 1740 -290 1740 -250 {lab=SU}
N 1740 -250 2600 -250 {lab=SU}
C {lab_pin.sym} 1740 -250 0 0 {name=l353 lab=SU}
N 2440 -1100 2440 -1070 {lab=VDD}
C {lab_pin.sym} 2440 -1100 0 1 {name=l354 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -1040 0 0 {name=MARM W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 -1040 0 0 {name=l355 lab=EN}
C {lab_pin.sym} 2440 -1040 0 1 {name=l356 lab=VDD}
T {short, arms SU in power-down} 2455 -1000 0 0 0.15 0.15 {}
N 2440 -1010 2440 -250 {lab=SU}
N 2600 -1100 2600 -1070 {lab=VDD}
C {lab_pin.sym} 2600 -1100 0 1 {name=l357 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -1040 0 0 {name=CPO model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {32 fF, lifts SU on a supply ramp} 2615 -1000 0 0 0.15 0.15 {}
N 2600 -1010 2600 -250 {lab=SU}
N 2440 -250 2440 -200 {lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -170 0 0 {name=MSN W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 -170 0 0 {name=l358 lab=VBN}
C {lab_pin.sym} 2440 -170 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 2440 -140 0 1 {name=l360 lab=VSS}
T {strong sense, ends kick early} 2455 -130 0 0 0.15 0.15 {}
N 2800 -700 2800 -590 {lab=PG}
C {lab_pin.sym} 2800 -700 0 1 {name=l190 lab=PG}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -560 0 0 {name=MSTART W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 -560 0 0 {name=l191 lab=SU}
C {lab_pin.sym} 2800 -560 0 1 {name=l193 lab=VSS}
T {narrow, limits kick overshoot} 2815 -610 0 0 0.15 0.15 {}
N 2800 -530 2800 -510 {lab=SS}
N 2800 -510 2800 -490 {lab=SS}
C {lab_pin.sym} 2800 -510 0 1 {name=l192 lab=SS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -460 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2760 -460 0 0 {name=l195 lab=EN}
C {lab_pin.sym} 2800 -460 0 1 {name=l197 lab=VSS}
T {L 0.5, low leak when off} 2815 -410 0 0 0.15 0.15 {}
N 2800 -430 2800 -400 {lab=VSS}
C {lab_pin.sym} 2800 -400 0 1 {name=l196 lab=VSS}
T {parking} 3060 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -900 0 0 {name=MSWPG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -930 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 3080 -900 0 0 {name=l199 lab=EN}
C {lab_pin.sym} 3120 -870 0 1 {name=l200 lab=PG}
C {lab_pin.sym} 3120 -900 0 1 {name=l201 lab=VDD}
T {switch, DC only} 3040 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MSWBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -330 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 3080 -300 0 0 {name=l207 lab=EN}
C {lab_pin.sym} 3120 -270 0 1 {name=l208 lab=VBP}
C {lab_pin.sym} 3120 -300 0 1 {name=l209 lab=VDD}
T {switch, DC only} 3040 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -60 0 0 {name=MSWBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -90 0 1 {name=l210 lab=VBN}
C {lab_pin.sym} 3080 -60 0 0 {name=l211 lab=ENB}
C {lab_pin.sym} 3120 -30 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 3120 -60 0 1 {name=l213 lab=VSS}
T {switch, DC only} 3040 -10 0 0 0.2 0.2 {}
