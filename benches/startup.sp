* viobiq start-up from a 10 us supply ramp, EN high, every node at 0
.include $ROOT/spice/viobiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})

* EN follows the supply
xen VDD 0 0 VDD VDD EN sky130_fd_sc_hd__buf_2
xdut VDD 0 EN IN BP LP viobiq
* reference current, read from a copy of MREF outside the block on its buffered VBN
erefgate REFG 0 xdut.vbn 0 1
vrefsense REFG REFD 0
xrefcopy REFD REFG 0 0 sky130_fd_pr__nfet_01v8 L=5.6 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1

* start-up branch current, read from a copy of MSTART on its three nets, buffered
estartgate STARTG 0 xdut.xref.su 0 1
estartsource STARTS 0 xdut.xref.ss 0 1
estartdrain STARTB 0 xdut.xref.pg 0 1
vstartsense STARTB STARTD 0
xstartcopy STARTD STARTG STARTS 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1

* mixer at rest, its level ramped with the supply
iin 0 IN dc 0
rsource IN VQ 20k
vq VQ 0 dc 0.4 pwl(0 0 10u 0.4)

* next stage input mirrors
xloadbp NBP NBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsensebp NBP BP 0
xloadlp NLP NLP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsenselp NLP LP 0

.control
set num_threads=1

* IN's enabled level sets the end of the mixer's ramp
alter rsource = 1e12
op
let level = v(in)
alter @vq[pwl] = [ 0 0 10u $&level ]
alter rsource = 20k

save v(vdd) i(vrefsense) i(vstartsense)
tran 10n 11u 0 20n uic
let iref_wave = i(vrefsense)
let istart_wave = i(vstartsense)
let iref = iref_wave[length(iref_wave) - 1]
let istart = istart_wave[length(istart_wave) - 1]
echo "probe iref $&iref"
echo "probe istart $&istart"
.endc
.end
