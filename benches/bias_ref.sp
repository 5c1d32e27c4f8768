* bias_ref block: the reference current, read as one more copy of MREF on VBN

* VDD ramps up in 1 us, as at power-on, and the start-up brings the reference up
vdd VDD 0 pwl(0 0 1u {vdd})
xdut VDD 0 EN ENB VBN VBP bias_ref

* enabled
ven EN VDD 0
venb ENB 0 0

* the copy: MREF's own 14/5.6 um unit, its drain held at MREF's own drain level near 0.9 V
xcopy NCOPY VBN 0 0 sky130_fd_pr__nfet_01v8 L=5.6 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1
vcopy VCOPYD 0 0.9
vsense VCOPYD NCOPY 0

* VBP feeds the bias mirror's line sources; a 12 um wide pfet stands in for them
xload NLOAD VBP VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1
vload NLOAD 0 0.4

.option method=gear

.control
set num_threads=1
tran 10n 20u 0 50n
let iref = i(vsense)
meas tran iref_a find iref at=19.9u
echo "probe iref $&iref_a"
.endc
.end
