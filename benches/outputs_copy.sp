* outputs block: BP copy current against one unit of M2 beside it

.include $ROOT/build/sizing/levels.spice

vdd VDD 0 {vdd}
xdut 0 IN NA VG2 VC1 VC2 BP LP outputs

* gate lines and filter nodes at the sizing's levels for tt
vg2 VG2 0 {vg2_tt}
vc1 VC1 0 {vc1_tt}
vc2 VC2 0 {vc2_tt}
vin IN 0 {vb_tt}
vna NA 0 {va_tt}

* one M2 unit, its drain held at the copy's own drain voltage
xunit X2 VG2 IN 0 m2_unit
vunitw UNITW 0 {m2_unit_w}
vunitl UNITL 0 {m2_unit_l}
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
let unit_w = v(unitw)
let unit_l = v(unitl)
echo "probe bp_ua $&bp_ua"
echo "probe lp_ua $&lp_ua"
echo "probe unit_ua $&unit_ua"
echo "probe unit_w $&unit_w"
echo "probe unit_l $&unit_l"
.endc
.end
