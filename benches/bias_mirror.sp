* bias_mirror block: its lines, fed by the reference

vdd VDD 0 {vdd}
ven EN 0 {vdd}
xref VDD 0 ENI ENB VBN VBP bias_ref
xdut VDD 0 EN ENB ENI VBN VBP VPB VG2 VC1 VC2 bias_mirror

* MB1 and MB2 stand in for the core's load on VPB
xmb VPBD VPB VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1
vmb VPBD 0 0.9

.control
set num_threads=1
op
let vc2_level = v(vc2)
let vc1_level = v(vc1)
let vg2_level = v(vg2)
let vpb_level = v(vpb)
let eni_level = v(eni)
let enb_level = v(enb)
echo "vc2_v = $&vc2_level"
echo "vc1_v = $&vc1_level"
echo "vg2_v = $&vg2_level"
echo "vpb_v = $&vpb_level"
echo "eni_v = $&eni_level"
echo "enb_v = $&enb_level"
.endc
.end
