* viobiq operating point with every node voltage, for the DC drops in the drawn blocks
.include $ROOT/spice/viobiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd VDD 0 {vdd}
vlogic VLOGIC 0 {vdd}
ven ENI 0 {vdd}
xen ENI 0 0 VLOGIC VLOGIC EN sky130_fd_sc_hd__buf_2
xdut VDD 0 EN IN BP LP viobiq
* reference current, read from a copy of MREF outside the block on its buffered VBN
erefgate REFG 0 xdut.vbn 0 1
vrefsense REFG REFD 0
xrefcopy REFD REFG 0 0 sky130_fd_pr__nfet_01v8 L=5.6 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1

* mixer at rest, returned to IN's own level
iin 0 IN dc 0
rsource IN VQ 20k
vq VQ 0 0.4

* next stage input mirrors
xloadbp NBP NBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsensebp NBP BP 0
xloadlp NLP NLP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsenselp NLP LP 0

.control
set num_threads=1

* quiescent level of IN
alter rsource = 1e12
op
let level = v(in)
alter vq dc = $&level
alter rsource = 20k
op
let iref = i(vrefsense)
echo "probe iref $&iref"

* every node, because the drops are taken between the pieces of each net
set filetype=ascii
write op.raw
.endc
.end
