* outputs block: BP copy current against one unit of M2 beside it

vdd VDD 0 {vdd}
xdut 0 IN NA VG2 VC1 VC2 BP LP outputs

* gate lines and filter nodes at the sizing's levels for tt
vg2 VG2 0 1.232
vc1 VC1 0 1.017
vc2 VC2 0 1.308
vin IN 0 0.389
vna NA 0 0.870

* one M2 unit, its drain held at the copy's own drain voltage
xunit X2 VG2 IN 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.46 nf=1 ad=0.7134 as=0.7134 pd=5.5 ps=5.5
+ nrd=0.1179 nrs=0.1179 sa=0 sb=0 sd=0 mult=1
vx2 X2 XD 0
ex2 XD 0 xdut.DBP 0 1

* next stage input mirrors
xloadbp NBP NBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsensebp NBP BP 0
xloadlp NLP NLP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsenselp NLP LP 0

.control
set num_threads=1
op
let bp_ua = i(vsensebp) * 1e6
let lp_ua = i(vsenselp) * 1e6
let unit_ua = -i(vx2) * 1e6
echo "probe bp_ua $&bp_ua"
echo "probe lp_ua $&lp_ua"
echo "probe unit_ua $&unit_ua"
echo "probe unit_w 2.46"
echo "probe unit_l 0.5"
.endc
.end
