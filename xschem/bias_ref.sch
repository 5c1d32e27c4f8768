v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -860 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -820 0 0 {name=p3 lab=EN}
C {ipin.sym} -1200 -780 0 0 {name=p4 lab=ENB}
C {opin.sym} -1200 -740 0 0 {name=p5 lab=VBN}
C {opin.sym} -1200 -700 0 0 {name=p6 lab=VBP}
T {constant-gm reference, K = 4} -1200 -1000 0 0 0.4 0.4 {}
T {pair and mirror} -40 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -600 0 0 {name=RS1 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=SP1}
C {lab_pin.sym} -20 -600 0 0 {name=l3 lab=VSS}
T {8.6 kohm, 86 mV drop cuts offset} 10 -615 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -600 0 0 {name=RS2 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -630 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 300 -570 0 1 {name=l5 lab=SP2}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=VSS}
T {same as RS1} 310 -615 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -600 0 0 {name=RS3 L=36 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -630 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1200 -570 0 1 {name=l8 lab=SP3}
C {lab_pin.sym} 1180 -600 0 0 {name=l9 lab=VSS}
T {same as RS1} 1210 -615 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -420 0 0 {name=MP1 W=20 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -450 0 1 {name=l10 lab=SP1}
C {lab_pin.sym} -20 -420 0 0 {name=l11 lab=PG}
C {lab_pin.sym} 20 -390 0 1 {name=l12 lab=NG}
C {lab_pin.sym} 20 -420 0 1 {name=l13 lab=VDD}
T {40 um2, VSG 1.28 V at slow} -60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -420 0 0 {name=MP2 W=20 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -450 0 1 {name=l14 lab=SP2}
C {lab_pin.sym} 280 -420 0 0 {name=l15 lab=PG}
C {lab_pin.sym} 320 -390 0 1 {name=l16 lab=PG}
C {lab_pin.sym} 320 -420 0 1 {name=l17 lab=VDD}
T {matches MP1} 240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MREF W=10 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l18 lab=NG}
C {lab_pin.sym} -20 -200 0 0 {name=l19 lab=NG}
C {lab_pin.sym} 20 -170 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l21 lab=VSS}
T {1x unit, 40 um2 for 0.5 mV sigma} -60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MK1 W=10 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 1 {name=l22 lab=PG}
C {lab_pin.sym} 280 -200 0 0 {name=l23 lab=NG}
C {lab_pin.sym} 320 -170 0 1 {name=l24 lab=RS}
C {lab_pin.sym} 320 -200 0 1 {name=l25 lab=VSS}
T {K side, unit 1 of 4} 240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MK2 W=10 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l26 lab=PG}
C {lab_pin.sym} 480 -200 0 0 {name=l27 lab=NG}
C {lab_pin.sym} 520 -170 0 1 {name=l28 lab=RS}
C {lab_pin.sym} 520 -200 0 1 {name=l29 lab=VSS}
T {K side, unit 2 of 4} 440 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MK3 W=10 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -230 0 1 {name=l30 lab=PG}
C {lab_pin.sym} 680 -200 0 0 {name=l31 lab=NG}
C {lab_pin.sym} 720 -170 0 1 {name=l32 lab=RS}
C {lab_pin.sym} 720 -200 0 1 {name=l33 lab=VSS}
T {K side, unit 3 of 4} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MK4 W=10 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -230 0 1 {name=l34 lab=PG}
C {lab_pin.sym} 880 -200 0 0 {name=l35 lab=NG}
C {lab_pin.sym} 920 -170 0 1 {name=l36 lab=RS}
C {lab_pin.sym} 920 -200 0 1 {name=l37 lab=VSS}
T {K side, unit 4 of 4} 840 -150 0 0 0.2 0.2 {}
T {contract lines} 1160 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -420 0 0 {name=MP3 W=20 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -450 0 1 {name=l38 lab=SP3}
C {lab_pin.sym} 1180 -420 0 0 {name=l39 lab=PG}
C {lab_pin.sym} 1220 -390 0 1 {name=l40 lab=VBN}
C {lab_pin.sym} 1220 -420 0 1 {name=l41 lab=VDD}
T {copy of MP2 into VBN} 1140 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MBN W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -230 0 1 {name=l42 lab=VBN}
C {lab_pin.sym} 1180 -200 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 1220 -170 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l45 lab=VSS}
T {VBN diode, 2.5 uA/um at L 2} 1140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -420 0 0 {name=MBP W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -450 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1480 -420 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 1520 -390 0 1 {name=l48 lab=VBP}
C {lab_pin.sym} 1520 -420 0 1 {name=l49 lab=VDD}
T {VBP diode, 1.25 uA/um at L 2} 1440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MN3 W=10 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -230 0 1 {name=l50 lab=VBP}
C {lab_pin.sym} 1480 -200 0 0 {name=l51 lab=NG}
C {lab_pin.sym} 1520 -170 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1520 -200 0 1 {name=l53 lab=VSS}
T {1x unit, copy of MREF into VBP} 1440 -150 0 0 0.2 0.2 {}
T {source resistor: 8 strings of 4 strips} -40 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 100 0 0 {name=RA1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l54 lab=RS}
C {lab_pin.sym} 0 130 0 1 {name=l55 lab=TA1}
C {lab_pin.sym} -20 100 0 0 {name=l56 lab=VSS}
T {0.35 um, CD offsets sheet} 8 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=RA2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 190 0 1 {name=l57 lab=TA1}
C {lab_pin.sym} 0 250 0 1 {name=l58 lab=TA2}
C {lab_pin.sym} -20 220 0 0 {name=l59 lab=VSS}
T {0.35 um, CD offsets sheet} 8 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 340 0 0 {name=RA3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 310 0 1 {name=l60 lab=TA2}
C {lab_pin.sym} 0 370 0 1 {name=l61 lab=TA3}
C {lab_pin.sym} -20 340 0 0 {name=l62 lab=VSS}
T {0.35 um, CD offsets sheet} 8 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 460 0 0 {name=RA4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 430 0 1 {name=l63 lab=TA3}
C {lab_pin.sym} 0 490 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} -20 460 0 0 {name=l65 lab=VSS}
T {0.35 um, CD offsets sheet} 8 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 100 0 0 {name=RB1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 70 0 1 {name=l66 lab=RS}
C {lab_pin.sym} 160 130 0 1 {name=l67 lab=TB1}
C {lab_pin.sym} 140 100 0 0 {name=l68 lab=VSS}
T {0.35 um, CD offsets sheet} 168 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 220 0 0 {name=RB2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 190 0 1 {name=l69 lab=TB1}
C {lab_pin.sym} 160 250 0 1 {name=l70 lab=TB2}
C {lab_pin.sym} 140 220 0 0 {name=l71 lab=VSS}
T {0.35 um, CD offsets sheet} 168 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 340 0 0 {name=RB3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 310 0 1 {name=l72 lab=TB2}
C {lab_pin.sym} 160 370 0 1 {name=l73 lab=TB3}
C {lab_pin.sym} 140 340 0 0 {name=l74 lab=VSS}
T {0.35 um, CD offsets sheet} 168 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 460 0 0 {name=RB4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 430 0 1 {name=l75 lab=TB3}
C {lab_pin.sym} 160 490 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 140 460 0 0 {name=l77 lab=VSS}
T {0.35 um, CD offsets sheet} 168 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 100 0 0 {name=RC1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 1 {name=l78 lab=RS}
C {lab_pin.sym} 320 130 0 1 {name=l79 lab=TC1}
C {lab_pin.sym} 300 100 0 0 {name=l80 lab=VSS}
T {0.35 um, CD offsets sheet} 328 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 220 0 0 {name=RC2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 190 0 1 {name=l81 lab=TC1}
C {lab_pin.sym} 320 250 0 1 {name=l82 lab=TC2}
C {lab_pin.sym} 300 220 0 0 {name=l83 lab=VSS}
T {0.35 um, CD offsets sheet} 328 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 340 0 0 {name=RC3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 310 0 1 {name=l84 lab=TC2}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=TC3}
C {lab_pin.sym} 300 340 0 0 {name=l86 lab=VSS}
T {0.35 um, CD offsets sheet} 328 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 460 0 0 {name=RC4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 430 0 1 {name=l87 lab=TC3}
C {lab_pin.sym} 320 490 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 300 460 0 0 {name=l89 lab=VSS}
T {0.35 um, CD offsets sheet} 328 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 100 0 0 {name=RD1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 70 0 1 {name=l90 lab=RS}
C {lab_pin.sym} 480 130 0 1 {name=l91 lab=TD1}
C {lab_pin.sym} 460 100 0 0 {name=l92 lab=VSS}
T {0.35 um, CD offsets sheet} 488 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 220 0 0 {name=RD2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 190 0 1 {name=l93 lab=TD1}
C {lab_pin.sym} 480 250 0 1 {name=l94 lab=TD2}
C {lab_pin.sym} 460 220 0 0 {name=l95 lab=VSS}
T {0.35 um, CD offsets sheet} 488 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 340 0 0 {name=RD3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 310 0 1 {name=l96 lab=TD2}
C {lab_pin.sym} 480 370 0 1 {name=l97 lab=TD3}
C {lab_pin.sym} 460 340 0 0 {name=l98 lab=VSS}
T {0.35 um, CD offsets sheet} 488 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 460 0 0 {name=RD4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 430 0 1 {name=l99 lab=TD3}
C {lab_pin.sym} 480 490 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 460 460 0 0 {name=l101 lab=VSS}
T {0.35 um, CD offsets sheet} 488 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 100 0 0 {name=RE1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 70 0 1 {name=l102 lab=RS}
C {lab_pin.sym} 640 130 0 1 {name=l103 lab=TE1}
C {lab_pin.sym} 620 100 0 0 {name=l104 lab=VSS}
T {0.35 um, CD offsets sheet} 648 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 220 0 0 {name=RE2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 190 0 1 {name=l105 lab=TE1}
C {lab_pin.sym} 640 250 0 1 {name=l106 lab=TE2}
C {lab_pin.sym} 620 220 0 0 {name=l107 lab=VSS}
T {0.35 um, CD offsets sheet} 648 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 340 0 0 {name=RE3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 310 0 1 {name=l108 lab=TE2}
C {lab_pin.sym} 640 370 0 1 {name=l109 lab=TE3}
C {lab_pin.sym} 620 340 0 0 {name=l110 lab=VSS}
T {0.35 um, CD offsets sheet} 648 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 460 0 0 {name=RE4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 430 0 1 {name=l111 lab=TE3}
C {lab_pin.sym} 640 490 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 620 460 0 0 {name=l113 lab=VSS}
T {0.35 um, CD offsets sheet} 648 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 100 0 0 {name=RF1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 1 {name=l114 lab=RS}
C {lab_pin.sym} 800 130 0 1 {name=l115 lab=TF1}
C {lab_pin.sym} 780 100 0 0 {name=l116 lab=VSS}
T {0.35 um, CD offsets sheet} 808 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 220 0 0 {name=RF2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 190 0 1 {name=l117 lab=TF1}
C {lab_pin.sym} 800 250 0 1 {name=l118 lab=TF2}
C {lab_pin.sym} 780 220 0 0 {name=l119 lab=VSS}
T {0.35 um, CD offsets sheet} 808 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 340 0 0 {name=RF3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 310 0 1 {name=l120 lab=TF2}
C {lab_pin.sym} 800 370 0 1 {name=l121 lab=TF3}
C {lab_pin.sym} 780 340 0 0 {name=l122 lab=VSS}
T {0.35 um, CD offsets sheet} 808 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 460 0 0 {name=RF4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 430 0 1 {name=l123 lab=TF3}
C {lab_pin.sym} 800 490 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 780 460 0 0 {name=l125 lab=VSS}
T {0.35 um, CD offsets sheet} 808 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 100 0 0 {name=RG1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 70 0 1 {name=l126 lab=RS}
C {lab_pin.sym} 960 130 0 1 {name=l127 lab=TG1}
C {lab_pin.sym} 940 100 0 0 {name=l128 lab=VSS}
T {0.35 um, CD offsets sheet} 968 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 220 0 0 {name=RG2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 190 0 1 {name=l129 lab=TG1}
C {lab_pin.sym} 960 250 0 1 {name=l130 lab=TG2}
C {lab_pin.sym} 940 220 0 0 {name=l131 lab=VSS}
T {0.35 um, CD offsets sheet} 968 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 340 0 0 {name=RG3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 310 0 1 {name=l132 lab=TG2}
C {lab_pin.sym} 960 370 0 1 {name=l133 lab=TG3}
C {lab_pin.sym} 940 340 0 0 {name=l134 lab=VSS}
T {0.35 um, CD offsets sheet} 968 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 460 0 0 {name=RG4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 960 430 0 1 {name=l135 lab=TG3}
C {lab_pin.sym} 960 490 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 940 460 0 0 {name=l137 lab=VSS}
T {0.35 um, CD offsets sheet} 968 448 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 100 0 0 {name=RH1 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 70 0 1 {name=l138 lab=RS}
C {lab_pin.sym} 1120 130 0 1 {name=l139 lab=TH1}
C {lab_pin.sym} 1100 100 0 0 {name=l140 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 88 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 220 0 0 {name=RH2 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 190 0 1 {name=l141 lab=TH1}
C {lab_pin.sym} 1120 250 0 1 {name=l142 lab=TH2}
C {lab_pin.sym} 1100 220 0 0 {name=l143 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 208 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 340 0 0 {name=RH3 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 310 0 1 {name=l144 lab=TH2}
C {lab_pin.sym} 1120 370 0 1 {name=l145 lab=TH3}
C {lab_pin.sym} 1100 340 0 0 {name=l146 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 328 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 460 0 0 {name=RH4 L=15.09 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 430 0 1 {name=l147 lab=TH3}
C {lab_pin.sym} 1120 490 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 1100 460 0 0 {name=l149 lab=VSS}
T {0.35 um, CD offsets sheet} 1128 448 0 0 0.12 0.12 {}
T {start-up} 1860 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -900 0 0 {name=MPU1 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -930 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 1880 -900 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1920 -870 0 1 {name=l152 lab=PU1}
C {lab_pin.sym} 1920 -900 0 1 {name=l153 lab=VDD}
T {pull-up 1 of 10, tens of nA, W 0.55 because 0.42 at L 20 is outside the ss model} 1990 -905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -780 0 0 {name=MPU2 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -810 0 1 {name=l154 lab=PU1}
C {lab_pin.sym} 1880 -780 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1920 -750 0 1 {name=l156 lab=PU2}
C {lab_pin.sym} 1920 -780 0 1 {name=l157 lab=VDD}
T {pull-up 2 of 10} 1990 -785 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -660 0 0 {name=MPU3 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -690 0 1 {name=l158 lab=PU2}
C {lab_pin.sym} 1880 -660 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1920 -630 0 1 {name=l160 lab=PU3}
C {lab_pin.sym} 1920 -660 0 1 {name=l161 lab=VDD}
T {pull-up 3 of 10} 1990 -665 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -540 0 0 {name=MPU4 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -570 0 1 {name=l162 lab=PU3}
C {lab_pin.sym} 1880 -540 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 1920 -510 0 1 {name=l164 lab=PU4}
C {lab_pin.sym} 1920 -540 0 1 {name=l165 lab=VDD}
T {pull-up 4 of 10} 1990 -545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -420 0 0 {name=MPU5 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -450 0 1 {name=l166 lab=PU4}
C {lab_pin.sym} 1880 -420 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 1920 -390 0 1 {name=l168 lab=PU5}
C {lab_pin.sym} 1920 -420 0 1 {name=l169 lab=VDD}
T {pull-up 5 of 10} 1990 -425 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MPU6 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -330 0 1 {name=l170 lab=PU5}
C {lab_pin.sym} 1880 -300 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 1920 -270 0 1 {name=l172 lab=PU6}
C {lab_pin.sym} 1920 -300 0 1 {name=l173 lab=VDD}
T {pull-up 6 of 10} 1990 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -180 0 0 {name=MPU7 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -210 0 1 {name=l174 lab=PU6}
C {lab_pin.sym} 1880 -180 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1920 -150 0 1 {name=l176 lab=PU7}
C {lab_pin.sym} 1920 -180 0 1 {name=l177 lab=VDD}
T {pull-up 7 of 10} 1990 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -60 0 0 {name=MPU8 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -90 0 1 {name=l178 lab=PU7}
C {lab_pin.sym} 1880 -60 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1920 -30 0 1 {name=l180 lab=PU8}
C {lab_pin.sym} 1920 -60 0 1 {name=l181 lab=VDD}
T {pull-up 8 of 10} 1990 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 60 0 0 {name=MPU9 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 30 0 1 {name=l214 lab=PU8}
C {lab_pin.sym} 1880 60 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1920 90 0 1 {name=l216 lab=PU9}
C {lab_pin.sym} 1920 60 0 1 {name=l217 lab=VDD}
T {pull-up 9 of 10} 1990 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 180 0 0 {name=MPU10 W=0.55 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 150 0 1 {name=l218 lab=PU9}
C {lab_pin.sym} 1880 180 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 1920 210 0 1 {name=l220 lab=SU}
C {lab_pin.sym} 1920 180 0 1 {name=l221 lab=VDD}
T {pull-up 10 of 10} 1990 175 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -900 0 0 {name=MARM W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -930 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 2280 -900 0 0 {name=l183 lab=EN}
C {lab_pin.sym} 2320 -870 0 1 {name=l184 lab=SU}
C {lab_pin.sym} 2320 -900 0 1 {name=l185 lab=VDD}
T {short, arms SU in power-down} 2240 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=MSN W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -630 0 1 {name=l186 lab=SU}
C {lab_pin.sym} 2280 -600 0 0 {name=l187 lab=NG}
C {lab_pin.sym} 2320 -570 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 2320 -600 0 1 {name=l189 lab=VSS}
T {strong sense, ends kick early} 2240 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MSTART W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -330 0 1 {name=l190 lab=PG}
C {lab_pin.sym} 2280 -300 0 0 {name=l191 lab=SU}
C {lab_pin.sym} 2320 -270 0 1 {name=l192 lab=SS}
C {lab_pin.sym} 2320 -300 0 1 {name=l193 lab=VSS}
T {narrow, limits kick overshoot} 2240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -60 0 0 {name=MEN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -90 0 1 {name=l194 lab=SS}
C {lab_pin.sym} 2280 -60 0 0 {name=l195 lab=EN}
C {lab_pin.sym} 2320 -30 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 2320 -60 0 1 {name=l197 lab=VSS}
T {L 0.5, low leak when off} 2240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -720 0 0 {name=CPO model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -750 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 2500 -690 0 1 {name=l223 lab=SU}
T {32 fF, lifts SU on a supply ramp} 2440 -670 0 0 0.2 0.2 {}
T {parking} 2660 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -900 0 0 {name=MSWPG W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -930 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 2680 -900 0 0 {name=l199 lab=EN}
C {lab_pin.sym} 2720 -870 0 1 {name=l200 lab=PG}
C {lab_pin.sym} 2720 -900 0 1 {name=l201 lab=VDD}
T {switch, DC only} 2640 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -600 0 0 {name=MSWNG W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -630 0 1 {name=l202 lab=NG}
C {lab_pin.sym} 2680 -600 0 0 {name=l203 lab=ENB}
C {lab_pin.sym} 2720 -570 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 2720 -600 0 1 {name=l205 lab=VSS}
T {switch, DC only} 2640 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MSWBP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -330 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 2680 -300 0 0 {name=l207 lab=EN}
C {lab_pin.sym} 2720 -270 0 1 {name=l208 lab=VBP}
C {lab_pin.sym} 2720 -300 0 1 {name=l209 lab=VDD}
T {switch, DC only} 2640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=MSWBN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -90 0 1 {name=l210 lab=VBN}
C {lab_pin.sym} 2680 -60 0 0 {name=l211 lab=ENB}
C {lab_pin.sym} 2720 -30 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 2720 -60 0 1 {name=l213 lab=VSS}
T {switch, DC only} 2640 -10 0 0 0.2 0.2 {}
