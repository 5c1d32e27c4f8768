* viobiq bias lines with EN from buffers on lower supplies, against EN from a buffer on VDD
.include $ROOT/spice/viobiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd VDD 0 {vdd}

* EN from a buffer on VDD, on 1.62 V and on 0.7 VDD
xenfull VDD 0 0 VDD VDD ENFULL sky130_fd_sc_hd__buf_2
vlow VLOW 0 1.62
xenlow VLOW 0 0 VLOW VLOW ENLOW sky130_fd_sc_hd__buf_2
vweak VWEAK 0 {0.7 * vdd}
xenweak VWEAK 0 0 VWEAK VWEAK ENWEAK sky130_fd_sc_hd__buf_2
xfull VDD 0 ENFULL INFULL BPFULL LPFULL viobiq
xlow VDD 0 ENLOW INLOW BPLOW LPLOW viobiq
xweak VDD 0 ENWEAK INWEAK BPWEAK LPWEAK viobiq

* a fourth copy whose EN is swept, for the inverters' trip point
vtrip ENTRIP 0 0
xtrip VDD 0 ENTRIP INTRIP BPTRIP LPTRIP viobiq

* reference current, read from a copy of MREF outside the block on its buffered VBN
erefgate REFG 0 xfull.vbn 0 1
vrefsense REFG REFD 0
xrefcopy REFD REFG 0 0 sky130_fd_pr__nfet_01v8 L=5.6 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1

* mixers at rest
rsourcefull INFULL VQ 20k
rsourcelow INLOW VQ 20k
rsourceweak INWEAK VQ 20k
rsourcetrip INTRIP VQ 20k
vq VQ 0 0.4

* next stage input mirrors
xloadfullbp BPFULL BPFULL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xloadfulllp LPFULL LPFULL VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xloadlowbp BPLOW BPLOW VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xloadlowlp LPLOW LPLOW VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xloadweakbp BPWEAK BPWEAK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xloadweaklp LPWEAK LPWEAK VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xloadtripbp BPTRIP BPTRIP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
xloadtriplp LPTRIP LPTRIP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1

.control
set num_threads=1
op
let vdd_level = v(vdd)
let half_level = vdd_level / 2
set supply = $&vdd_level
set half = $&half_level
let iref = i(vrefsense)
echo "probe iref $&iref"

* every line that the blocks hand on, in each copy
let vbn_full = v(xfull.vbn)
echo "probe vbn_full $&vbn_full"
let vbn_low = v(xlow.vbn)
echo "probe vbn_low $&vbn_low"
let vbn_weak = v(xweak.vbn)
echo "probe vbn_weak $&vbn_weak"
let vbp_full = v(xfull.vbp)
echo "probe vbp_full $&vbp_full"
let vbp_low = v(xlow.vbp)
echo "probe vbp_low $&vbp_low"
let vbp_weak = v(xweak.vbp)
echo "probe vbp_weak $&vbp_weak"
let vpb_full = v(xfull.vpb)
echo "probe vpb_full $&vpb_full"
let vpb_low = v(xlow.vpb)
echo "probe vpb_low $&vpb_low"
let vpb_weak = v(xweak.vpb)
echo "probe vpb_weak $&vpb_weak"
let vg2_full = v(xfull.vg2)
echo "probe vg2_full $&vg2_full"
let vg2_low = v(xlow.vg2)
echo "probe vg2_low $&vg2_low"
let vg2_weak = v(xweak.vg2)
echo "probe vg2_weak $&vg2_weak"
let vc1_full = v(xfull.vc1)
echo "probe vc1_full $&vc1_full"
let vc1_low = v(xlow.vc1)
echo "probe vc1_low $&vc1_low"
let vc1_weak = v(xweak.vc1)
echo "probe vc1_weak $&vc1_weak"
let vc2_full = v(xfull.vc2)
echo "probe vc2_full $&vc2_full"
let vc2_low = v(xlow.vc2)
echo "probe vc2_low $&vc2_low"
let vc2_weak = v(xweak.vc2)
echo "probe vc2_weak $&vc2_weak"

* EN at which the inverters hand the reference its enable, as a share of VDD.
* Steps of 10 mV, because each point solves all four copies; the crossing is interpolated.
dc vtrip 0 $supply 10m
meas dc trip when v(xtrip.eni)=$half cross=1
let trip_share = trip / $supply
echo "probe trip_share $&trip_share"
.endc
.end
