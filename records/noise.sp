* viobiq noise at the BP load, estimated with .noise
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

* mixer, a Norton source returned to IN's own level
iin 0 IN dc 0 ac 1
rsource IN VQ 20k
vq VQ 0 0.4

* next stage input mirrors
xloadbp NBP NBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsensebp NBP BP 0
xloadlp NLP NLP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1
vsenselp NLP LP 0

* .noise wants a voltage output, so the BP load current is read at 1 V per A
hbp NOUT 0 vsensebp 1

* white-noise checks on their own nets: a plain 20 kohm and a res_high_po strip, each shorted
* by a sense source, and the strip once more with 1 V across to read its value
iwhite 0 WA dc 0 ac 1
rwhite WA 0 20k
vwhite WA 0 0
hwhite WOUT 0 vwhite 1
ipoly 0 PA dc 0 ac 1
xpoly PA 0 0 sky130_fd_pr__res_high_po_0p35 l=20
vpoly PA 0 0
hpoly POUT 0 vpoly 1
vpolyvalue PV 0 1
xpolyvalue PV 0 0 sky130_fd_pr__res_high_po_0p35 l=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KLU gives wrong .noise results, so the whole run stays on Sparse
option sparse

* quiescent level of IN
alter rsource = 1e12
op
let level = v(in)
alter vq dc = $&level
alter rsource = 20k
op
let iref = i(vrefsense)
echo "probe iref $&iref"
let polyohm = -1 / i(vpolyvalue)
echo "probe poly_ohm $&polyohm"

ac dec 400 1e7 2e9
let bp = mag(i(vsensebp))
wrdata ac.txt bp

* each .noise leaves its spectra one plot before the totals
noise v(nout) iin dec 400 1e7 2e9
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum

noise v(wout) iwhite lin 3 1e8 2e8
setplot previous
let white = onoise_spectrum[1]
echo "probe white_plain $&white"

noise v(pout) ipoly lin 3 1e8 2e8
setplot previous
let white = onoise_spectrum[1]
echo "probe white_poly $&white"
.endc
.end
