* viobiq wake-up from EN rising, against a copy enabled throughout
.include $ROOT/spice/viobiq.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd VDD 0 {vdd}
vlogic VLOGIC 0 {vdd}

* EN rises at 100 ns after rest in power-down
ven ENI 0 pwl(0 0 100n 0 101n {vdd})
xen ENI 0 0 VLOGIC VLOGIC EN sky130_fd_sc_hd__buf_2
xdut VDD 0 EN IN BP LP viobiq
* reference current, read from a copy of MREF outside the block on its buffered VBN
erefgate REFG 0 xdut.vbn 0 1
vrefsense REFG REFD 0
xrefcopy REFD REFG 0 0 sky130_fd_pr__nfet_01v8 L=5.6 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1

* the settled copy, enabled from the start
xsten VLOGIC 0 0 VLOGIC VLOGIC SEN sky130_fd_sc_hd__buf_2
xsettled VDD 0 SEN SIN SBP SLP viobiq
* and the settled copy's from a copy of MREF outside the block on its buffered VBN
esrefgate sREFG 0 xsettled.vbn 0 1
vsrefsense sREFG sREFD 0
xsrefcopy sREFD sREFG 0 0 sky130_fd_pr__nfet_01v8 L=5.6 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1

* mixers, 2 uA peak, each returned to the enabled level of IN
iin 0 IN dc 0 sin(0 0 150meg)
rsource IN VQ 20k
isin 0 SIN dc 0 ac 1 sin(0 0 150meg)
rssource SIN VQ 20k
vq VQ 0 0.4

* next stage input mirrors
xloadbp NBP NBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsensebp NBP BP 0
xloadlp NLP NLP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsenselp NLP LP 0
xsloadbp sNBP sNBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vssensebp sNBP sBP 0
xsloadlp sNLP sNLP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vssenselp sNLP sLP 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* quiescent level of IN, from the enabled copy
alter rsource = 1e12
alter rssource = 1e12
op
let level = v(sin)
alter vq dc = $&level
alter rsource = 20k
alter rssource = 20k

ac dec 400 1e6 1e10
let bp = mag(i(vssensebp))
let lp = mag(i(vssenselp))
wrdata ac.txt bp lp
meas ac fdrive max_at bp
echo "probe fdrive $&fdrive"

* 2 us after EN, well past the 1 us limit
alter @iin[sin] = [ 0 2u $&fdrive ]
alter @isin[sin] = [ 0 2u $&fdrive ]
let tmax = 1 / (fdrive * 40)
save i(vsensebp) i(vssensebp) v(en) i(vrefsense) i(vsrefsense)
tran $&tmax 2.1u 0 $&tmax
let ibp = i(vsensebp)
let ibp_settled = i(vssensebp)
let en = v(en)
wrdata tran.txt ibp ibp_settled en
let iref = i(vrefsense)
let iref_settled = i(vsrefsense)
let iref_end = iref[length(iref) - 1]
let iref_settled_end = iref_settled[length(iref_settled) - 1]
echo "probe iref $&iref_end"
echo "probe iref_settled $&iref_settled_end"
.endc
.end
