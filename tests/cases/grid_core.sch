v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=NA}
N 0 0 120 0 {lab=NA}
N 120 0 120 70 {lab=NA}
N 60 100 80 100 {lab=VC2}
N 120 130 120 200 {lab=D2}
N 60 200 120 200 {lab=D2}
C {sky130_fd_pr/nfet3_01v8.sym} 100 100 0 0 {name=M2C W=54.54 L=0.15 nf=5 mult=1 body=VSS model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 100 0 0 {name=l1 lab=VC2}
C {lab_pin.sym} 60 200 0 0 {name=l2 lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2_1 W=1.95 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l3 lab=D2}
C {lab_pin.sym} 380 100 0 0 {name=l4 lab=VG2}
C {lab_pin.sym} 420 130 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 420 100 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 100 1 0 {name=RG2 L=23.86 model=res_high_po_0p35 spiceprefix=X mult=1}
N 570 100 570 160 {lab=SG2}
N 630 100 630 160 {lab=VSS}
