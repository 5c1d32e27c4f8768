* filter block: BP and LP copy currents against the loop devices beside them

.include $ROOT/build/sizing/levels.spice

vdd VDD 0 {vdd}
xdut VDD 0 ENB IN NA VPB VG2 VC1 VC2 BP LP filter

* enabled, with MB1 and MB2 off, so that A and B carry the loop devices' currents alone
venb ENB 0 0
vpb VPB 0 {vdd}

* gate lines and loop nodes at the sizing's levels for tt
vg2 VG2 0 {vg2_tt}
vc1 VC1 0 {vc1_tt}
vc2 VC2 0 {vc2_tt}
vna NA 0 {va_tt}
vin IN 0 {vb_tt}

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

* M2 through M2C is all that leaves A, and B takes M2 and the BP copy and gives M1
let m2_ua = -i(vna) * 1e6
let bp_ua = i(vsensebp) * 1e6
let lp_ua = i(vsenselp) * 1e6
let m1_ua = (-i(vin) - i(vna) + i(vsensebp)) * 1e6
echo "probe m2_ua $&m2_ua"
echo "probe m1_ua $&m1_ua"
echo "probe bp_ua $&bp_ua"
echo "probe lp_ua $&lp_ua"
.endc
.end
