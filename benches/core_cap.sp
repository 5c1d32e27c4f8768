* core block: capacitance of node A at 150 MHz with node B held

.include $ROOT/build/sizing/levels.spice

vdd VDD 0 {vdd}
venb ENB 0 0
xdut VDD 0 ENB IN NA VPB VG2 VC1 VC2 core

* gate lines at the sizing's levels for tt; VPB from a copy of the mirror's diode
ipb VPB 0 10u
xpb VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 mult=1
vg2 VG2 0 {vg2_tt}
vc1 VC1 0 {vc1_tt}
vc2 VC2 0 {vc2_tt}

* A driven, B held at its quiescent level so that the loop is open
va NA 0 dc {va_tt} ac 1
vb IN 0 dc {vb_tt}

.control
set num_threads=1
ac lin 1 150meg 150meg
let a_cap_ff = imag(-i(va)) / (2 * pi * 150e6) * 1e15
let a_conductance_us = real(-i(va)) * 1e6
echo "a_cap_ff = $&a_cap_ff"
echo "a_conductance_us = $&a_conductance_us"
.endc
.end
