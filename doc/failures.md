# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures come from
schematic simulations in ngspice made in scratch decks while designing, which the project does not
keep, unless an entry says otherwise. The Benches section's figures come from `signoff` runs of
`signoff/viobiq.toml` on the schematic.

## Core, outputs and bias mirror

| Failure | Cause | Fix |
|---|---|---|
| f0 of 124.6 MHz at tt in the first cut | C2 built from 14 CB units, sized from the plan's first point, was too large | CB cut to its present count and CA retuned |
| THD of -35.1 dBc at slow | The common-gate pair at gm/Id 20 sat on its near-exponential curve and bent vB | The pair moved to gm/Id 12 (L = 0.5 um) and C2 scaled down, giving -38.4 dBc |
| M2C in triode at fast and 85 C | The I x R level shifts of the gate lines grow with temperature while V(A) stays near 0.84 V | The three line resistors were searched over every corner, and M1 moved to L = 0.15 um, whose higher threshold lifts V(A) by 0.12 V |
| M2 and the BP copy in triode at ss with low R and 85 C | VC2 at 1.41 V starved its pfet source at 1.62 V | M2C and the BP cascode widened to gm/Id 21, which lowered VC2 by 70 mV |
| LP gain of +0.5 to +0.8 dB | DIBL in an L = 0.15 um LP cascode, whose VDS is 0.7 V against 0.1 V in M1C | M1C and the LP cascode at L = 0.25 um (+0.1 to +0.4 dB) |
| f0 moved 7% with stray capacitance on the cascode lines | VC1 and VC2 were undecoupled at about 40 and 120 kohm | 1 pF of gate capacitance on each line, after which 1 pF more moves f0 by 0.4% |
| f0 at fast and -40 C rose to +17.2% of tt | The VPB mirror's nfet was lengthened for matching and no longer copied the reference's current density, so its error moved with temperature | The nfet kept at the reference's geometry (W = 4 um, L = 2 um); only the pfets are long |
| 1 mV of supply ripple at f0 came out of BP as 1.18 uA of input current at tt (1.10 to 1.20 uA over the corners and crossings) | CB was an nfet with its channel on B and its gate on VDD, so the supply drove B through the whole of C2 | CB is a `pfet_01v8` in accumulation with its gate on B and its own well and both diffusions on VSS. The `supply` bench then gives 0.14 to 0.16 uA per mV at tt, slow and fast on the extracted core and outputs, and 0.16 to 0.18 on the schematic |
| M1C 15 mV from triode at slow and 4 mV at ss with low R and C, 1.62 V and 85 C | VC1 put X1 high against V(B), so M1 took most of the lower half (97 to 141 mV over its VDSsat) | The sizing code places the line resistors over every corner and crossing (see Sizing code). The `stack` bench at slow gives M1 40 mV over its VDSsat and M1C 46 mV, node to node, and the lower half 87 mV |
| THD of -37.2 dBc at slow and -36.2 dBc at ff with high R and C, 1.62 V and -40 C | Second-order distortion of the common-gate pair (gm/Id 12) and of M1 (gm/Id 10) at the low currents of the cold corners | LP copy at m = 0.75 (3 of M1's 4 units), and the freed current spent on I(MB1) of 30.5 uA with the pair at gm/Id 10 and M1 at 8. The `thd` bench gives -39.6 dBc at slow and -38.2 dBc at that crossing on the extracted core and outputs (-39.8 and -38.5 dBc on the schematic), for 743 uW at tt |
| The BP copy and its cascode 18 and 8 mV over their VDSsat at ss with low R and C, 1.62 V and 85 C, where the `supply` bench gives 0.256 uA per mV, the highest of the crossings | The load holds BP at 0.74 V there, only 29 mV above V(B) plus the two VDSsat, and M2, which shares VC2, has only 38 mV of its own. The line sources MSC2 and MSG2 are in triode there, which lowers VC2 and V(B) and so leaves the BP copy more room, not less | Open. With the VBP diode twice as wide and every line source doubled, MSC2 and MSG2 came out of triode, but VC2 rose 39 mV, the cascode went 19 mV into triode and the ripple rose to 0.341 uA per mV. RC2 shortened by 5 um (VC2 10 mV lower) gave 0.238 uA per mV with the cascode 16 mV over its VDSsat, but left M2 29 mV over its own, under the 40 mV of the stack rows. Scratch copies of the netlists, the margins on the schematic and the ripple on the extracted core and outputs. With the line sources saturated there (the entry below on MSC2), VC2 stands at its design level, the cascode is 33 mV into triode and the BP copy 6 mV over its VDSsat, and `make crossings` gives 0.390 uA per mV there, over the project row's 0.3. V(B) of 0.46 V, the BP copy's VDSsat of 0.24 V, the cascode's 0.06 V and the load's 0.88 V of VSG at 228 uA add up to 1.63 V there against the 1.62 V supply (`stack` deck of that run with the outputs' probes added, in a scratch folder), so the cascode's room can only come from a line whose level rises less with temperature than I x R, which the line structure does not give |
| Wake-up of 455 ns at ss with high R and C, 1.62 V and 85 C (`signoff sim crossings/crossings.toml wake`, the bias leaves on their schematics), against 400 ns in the documents | The VC2 line's 5 uA charged seven decoupling units and the M2C and BP cascode gates, about 1.3 pF, to 1.38 V, and its 120 kohm line resistor then set a 150 ns tail. VC2 came within 10 mV of its level 970 ns after EN | The VC2 line carries 10 uA with its replica twice as wide, its resistor half as long and three decoupling units. The same bench gives 326 ns there, and VC2 settles in 545 ns. Widening the line sources for their room (below) added 2 to 20 ns, the most at 16 times the old width per current |
| MSC2 130 mV and MSG2 65 mV under their VDSsat at ss with low R and C, 1.62 V and 85 C, and MSC2 40 mV under at ss with high R there (`stack` bench with the sources' own probes) | VC2 sits one M2C VGS above X2, 1.49 V there at its design current, and the pfet sources at 1.25 uA/um and L = 2 um had 0.27 V of VDSsat when hot | The VBP diode and every source 4, 8 and 16 times as wide per current at L = 1 or 2 um left MSC2 at -32, -10 and +10 mV. At L = 0.7 um and a twelfth of the old current per square (VDSsat 0.12 V) it stood at -2 mV with the old line resistors. The sizing code then holds each line 0.135 V below VDD at that crossing while it places the resistors, which gives MSC2 28 mV and MSG2 88 mV there, with every stack row held (M2 44.5 mV, the least). A headroom of 0.145 V gave the sources 39 mV but M2 39.9 mV, under its 40 mV row |
| EN from a 1.62 V buffer with VDD at 1.98 V left the reference 10% low and VC2 153 mV low, and EN from a buffer on 0.7 VDD left VC2 970 mV low (`enable` bench at fast with EN on the old gates) | The reference's parking pfets and the VPB park took EN straight on their gates, so a high under VDD left them partly on | Two inverters on VDD in the bias mirror, the second driving the reference's EN pin and the VPB park. The `enable` bench gives 0 mV of change in every line at tt, slow and fast |
| The first EN inverter, a 2 um nfet against a 0.42/1 um pfet, tripped at 0.30 to 0.38 VDD over tt, ss, ff, sf and fs at -40 to 85 C (a DC sweep of the two inverters alone), so a low at 0.3 VDD could enable the filter at ff and 85 C | The inverter was skewed for highs from lower supplies, which a trip point near VDD/2 serves as well | Both devices 1/0.15 um, which trip at 0.39 to 0.56 VDD in the same sweep and at 0.454 to 0.463 VDD in the `enable` bench (row `enable_threshold`, 0.35 to 0.65) |

## Sizing code

Figures in this section come from the sizing code's fitted model, checked against schematic
simulations of the sizes that it returned.

| Failure | Cause | Fix |
|---|---|---|
| C2 fell 13% at slow and -40 C and moved with V(B) | CB was a pfet with its gate on B, whose 1.2 V of VSG was close to threshold | CB is an nfet with its channel on B and its gate on VDD |
| VC2 only 0.11 to 0.2 V below VDD at slow | The spare stack voltage was shared evenly between the four devices | M2C takes the largest share, which leaves 0.28 V |
| 19 mV of stack margin at fast and 85 C | Cascodes at gm/Id 18 | Cascodes at gm/Id 20 or more |
| VG2 impedance at 5.2% of the pair's at fast and -40 C | CG sized to exactly 5% at tt | CG sized to 4.5% at tt |
| f0 1.5% high | The capacitor units' width was computed before their finger count, which halved their junction capacitance | nf and W are solved together |
| Q of 0.3 | The stack was unpacked in the wrong order, so the BP copy got M1C's geometry | Each device is named explicitly |
| Predicted f0 18% above the simulated 149 MHz | The depletion capacitance from CB's channel to the body (about 35 fF a unit) was missing | BSIM's cbd + cbs is swept as its own column and added at every channel-terminal capacitor and source node |
| Widths of the 2 to 2.5 um units off by up to 20% in current | Narrow fingers carry less current per um than the 10 um sweep | nfets are swept at W = 2, 5 and 10 um, interpolated in 1/W, and widths are solved at their own finger width |
| V(B) 86 mV off the simulation | Node voltages came from a share of the spare stack voltage | VG2, VC1 and VC2 are modelled as the mirror builds them, a replica over a resistor at each corner |
| MB1 4% below its nominal current | Channel-length modulation in the VPB mirror | The mirror's devices are modelled at their own VDS |
| VG2 treated as driven from 10 kohm | An assumed driver | The driver impedance comes from the replica diode over its resistor, with VC1 and VC2 as nodes with their decoupling devices |
| VC2 only 0.188 V below VDD at slow and 85 C | Too small a share of the spare stack voltage for M2C | M2C's weight raised, giving 0.212 V |
| Sweeps evaluated the models differently from the sign-off runs | The sweep decks ran without the sign-off's ngspice settings (HSPICE compatibility, no model check) | The sweeps write the same `.spiceinit` as the sign-off runs (`sizing/kit.py`) |
| A core sized to 150 MHz and Q = 1.0 with CB in accumulation would have run near 112 MHz and Q = 1.33 | The fitted Cgs and Cgd miss the accumulation device, whose capacitance is almost all Cgb | Every capacitor device is its own table of capacitance against its node voltage, read from an AC run at 150 MHz at each sweep corner |
| The stack report read MISS at fast and 85 C while the simulated devices were saturated | VDSsat was taken as 2 Id/gm, which overstates it in moderate inversion | VDSsat is the model's own, fitted from the sweeps, and each half of the stack is checked on its own at every corner and crossing |
| The line sources' current was 7% above the model at tt and VG2's 3% below | The 4 um and 12 um line sources were read from 10 um sweeps, and their drop into triode at ss with low R and 85 C was not modelled | pfets are also swept at 4 um, and each line's current is solved on its source's own curve |
| M1's gm 4% below the model | Its 1.67 um fingers lay below the narrowest nfet sweep (2 um) | nfets are also swept at 1 um |
| f0 at tt 3.7% below the model on the schematic (3.1% once the filter was drawn: 145.4 MHz against 150.0 MHz, from a scratch sizing with no wire loads and `signoff sim signoff/viobiq.toml ac --corner tt --schematic`) | Open. The capacitances at A and B measured on the schematic agree with the model within 3%, and gm1 and gs2 within 1% | The ratio of the extracted blocks' f0 to the model's is kept in `sizing/design.toml` (`extracted_f0_ratio`), and the model aims at f0 divided by it |
| V(X2) 26 mV above the schematic at tt and 35 mV at fast | The 20 um resistor sweep spread the strip's contact heads over its length, which overstated the 125 um RC2 by 4% | The sweep reads strips of 20 and 80 um, and each line resistor is the heads plus its body |
| M1's VDS 5 mV under the model, node to node | The sweeps had no contact squares, while the schematics carry nrd and nrs | The sweep devices carry the same contact squares as the kit's symbols |
| M2 27 mV and M2C 37 mV over VDSsat, at ss with low R and C at 1.62 V and 85 C and at fast | The placement held each half's room beyond its 80 mV rule as high as a device's margin, which kept V(B) up where the hot corners needed it lower | Each half is a floor (80 mV, and 20 mV for the model's error at the cold corners) and the devices' margins are maximised above it, giving 45 mV and 48 mV in the `stack` bench |
| M1 38 mV over its VDSsat at slow, against the model's 45 mV | The model's line currents run 4% over the schematic's at the cold corners, and M1 takes the whole shortfall of X1 | X1 gives M1 7 mV more than an even split with M1C, which leaves 40 mV at slow |
| f0 of 140 MHz at tt on the extracted core and outputs against 154 MHz on the schematic | The sizing counted 5 fF and 10 fF of wiring on A and B, against the 46 fF and 130 fF that the extracted blocks add | The wire loads on A and B carry the extracted figures. The schematic alone then runs 11% above the extracted blocks, so the model aims at 146 MHz extracted (145.8 MHz in the `ac` bench), which leaves 161.6 MHz on the schematic |
| f0 of 155.7 MHz at tt on the first drawing of the filter block, against the 146 MHz aimed at (`signoff sim signoff/viobiq.toml ac --corner tt`) | The sizing still carried the wiring of the separate core and outputs (46 fF on A and 130 fF on B), against the 28.7 fF and 65.8 fF that the filter block adds | The wire loads carry the filter's extraction (31 fF and 75 fF in its final drawing), and with the schematic only 3.5% above the extracted block the model aims at 150 MHz, the middle of the band. `extracted_f0_ratio`, measured again on the block, is 1.004, and the block then runs at 149.8 MHz |
| The sizing report read 0.205 V of line headroom at ss with low R and C, 1.62 V and 85 C, but said nothing of the BP copy and its cascode, which the schematic puts 18 and 8 mV over their VDSsat there | The BP copy and its cascode were evaluated at a fixed VDS, with no load on BP | The report gives VDS - VDSsat of MBP and MBPC with BP one load VSG below VDD and the cascode's source solved on its own curve. It reads 15 and -8 mV at that crossing, and within 8 mV of the schematic at tt and fast (160 and 304 mV at tt against 157 and 306 mV) |
| The sizing stopped with "no capacitor values meet f0 and Q" in the clean-clone CI run, while the same sweeps, fits and code sized the core in the working tree | fsolve stalled a hair from the root and reported no progress. The two shells differed only in `OPENBLAS_CORETYPE`, which picks OpenBLAS's kernels and so the rounding of the solver's linear algebra | A solution whose f0 and Q errors are both under 1e-6 is taken. Both shells then give the same sizes |

## Reference

| Failure | Cause | Fix |
|---|---|---|
| Reference current moved 4.6 to 6% from 1.62 to 1.98 V | Drain-induced barrier lowering in the L = 2 um nfets of the K = 4 side | The pair at L = 4 um (2.4 to 3.6% now, 4.3% at ss with low R) |
| 3.6% current sigma from the pfet mirror | With K = 4 a 1% mirror error moves the current by 3% | 8.6 kohm of `res_high_po_1p41` degeneration in each pfet source |
| 5% current sigma from the resistor | Contact-head mismatch of four short 0.35 um strips | 8 parallel strings of 4 long strips |
| Wake-up of 370 to 400 ns from the reference alone | A strong kick excited the loop's slow closed-loop mode | A narrow start-up device, a strong release device and 40 um^2 units |
| A false low state (75 nA) at slow | The kick was routed from PG into NG | The kick goes to VSS through the enable device |
| The reference did not start at slow within 11 us | The long-channel pull-up charged the start-up node too slowly | A 32 fF MIM capacitor from VDD to that node |
| Wake-up of 450 to 760 ns | A pull-up gated by NG fed channel charge into NG | Rejected, the pull-up's gates are on VSS |
| Ringing of a source follower added on PG | A local loop once the pfets were enlarged | Not adopted |
| "Pclm is not positive" in the pull-up at ss, hidden by the sign-off runs' `ng_nomodcheck` | pfet W = 0.42 um, L = 20 um lies outside the model's valid range at ss | The pull-up units at W = 0.55 um, valid at every corner with the model check on |
| f0 moved 4.0% at tt and 5.2% at slow from 1.62 to 1.98 V, with the reference current moving 3.0 to 3.6% | The K side's drains sit on PG, which follows VDD, so their VDS swung by the full 0.36 V (2.45 of the 2.97% at tt). The VPB line's nfet sink in the mirror adds most of the rest | MKC cascodes the K side. The reference current now moves 0.7 to 0.8% and f0 2.5 to 3.3% at tt, slow and fast |
| No room for a cascode under PG at slow | The `pfet_01v8` mirror needs a VSG of 1.28 V at ss and -40 C, which left PG at 0.28 V for the K side, its cascode and V(RS) | The mirror is `pfet_01v8_lvt`, which lifts PG to 0.58 V at slow |
| The reference current still moved 3% with the K side cascoded | An L = 2 um `pfet_01v8_lvt` has several times the output conductance of the plain pfet, and MP1's VSD follows VDD | MP1, MP2 and MP3 at 30/6 um with 17 kohm of degeneration (0.7% at tt) |
| MK within 10 mV of triode with MKC's gate on NG | A low-Vt cascode on NG still needs about 0.55 V of VGS with body effect, which left MK's drain near V(RS) | RL lifts MKC's gate (NGT) by about V(RS) above NG, and MKC is 40/1 um, which keeps MK 90 mV out of triode at 1.62 V |
| A pfet cascode on MP1 and MP3, gated from VBP, in triode at ss with low R, 85 C and 1.62 V | NG, NGT's lift, the degeneration drop and two lvt pfets in strong inversion exceed 1.62 V when hot | Not adopted. The long mirror devices carry the rest |
| A pfet cascode on MP1 gated from PG held the reference at 45 nA at the operating point | The cascode's gate follows PG, so with PG high the MP1 branch stays off whatever the kick does | Rejected |
| The reference overshot to 20 uA after EN rose and took 1.5 us to settle, which also raised the power figure to 730 uW | Three 80/8 um mirror units hang 1900 um2 of gate on PG, which the degenerated diode charges slowly | 30/6 um units, which settle within 0.7 us (343 ns wake-up at slow) |
| The reference current fell by about 30% with the nfet units widened to 20/4 um | The pair's VGS difference depends on W/L in moderate inversion | W and L scaled together (14/5.6 um), and the source strips trimmed from 15.09 to 14.91 um to restore 10.0 uA at tt |
| MKC in triode at ss with low R and 85 C with 25 kohm of degeneration | Each extra 0.1 V of drop in RS1 to RS3 comes straight off PG | The degeneration kept at 17 kohm (L = 72 um) |
| An nfet cascode on MN3 had no room at 1.62 V | VBP sits one pfet VSG below VDD, 0.34 V at slow | Not adopted. MN3 carries 8% of the remaining supply dependence of f0 |
| f0 still moved 3.0% at tt, 3.6% at slow and 2.2% at fast from 1.62 to 1.98 V, in the `ac` bench on the extracted core and outputs at each corner's own temperature | MNPB, the VPB line's sink, was a 4/2 um nfet on a VBN diode of its own, fed by MP3, a third copy of the pfet mirror. Its VDS is VPB, which follows VDD, and at L = 2 um its current followed too | VBN is now MREF's gate (the net named NG in the rows above) and MNPB is an exact copy of MREF's 14/5.6 um unit, so RS3, MP3, MBN and the second parking switch on that net are gone. MNPB keeps 62 mV over its VDSsat at ss with low R and C, 1.62 V and 85 C (162 mV at slow). f0 now moves 2.4%, 2.9% and 1.5%, f0 sigma over 30 samples is 1.11% against 1.71%, and power at tt is 730 uW against 743 uW (`signoff sim`, extracted core and outputs) |

## Benches

| Failure | Cause | Fix |
|---|---|---|
| Wake-up read late, with an envelope several uA high in the first 300 ns | After EN rises the BP output's DC level settles from 300 to 120 uA, and a plain one-period projection reads its slope as signal | Each period is fitted with an offset and a slope beside the tone (`meas/tone.py`), with a test on a settling offset |
| Power-down supply current alternating by +/-24 uA from one time step to the next at fast, with a mean of 6 nA | Trapezoidal integration rang on the supply node after EN's edge, and the figure rested on the mean of that ringing | `pd.sp` integrates with Gear, which gives a smooth 4 to 10 nA and the same mean within 1 nA |
| The BP copy read 1.7% above its reference unit at slow, with every terminal at the same voltage | The reference unit's W and L were given as parameters, and under HSPICE compatibility such an instance came out with a threshold 0.9 mV higher than the same device with literal sizes | The sizing code writes the reference unit with literal sizes in the schematic's own form (`build/sizing/levels.spice`), which gives 1.006 to 1.008 at the three corners |
| Every bench that guards on the reference current would have failed once the reference was drawn | The benches read MREF's drain current by its schematic instance name, and the extracted netlist numbers its devices | Each bench reads the reference current from a copy of MREF outside the block, its gate on VBN through a unity voltage buffer, so that nothing loads VBN |
| The `model` bench failed its Verilog-A runs ("timestep too small") after that change | The copy of MREF went into the loads shared by every deck, so the model's decks held a buffer on a node, xdut.vbn, that nothing drove | The copy is added only to the decks that hold the circuit |
| The whole CI run took 35 min, over its 30 min aim, 26 min of it in the `enable` bench at fast (clean-clone `.ci/run`) | The bench's DC sweep of EN for the trip point took 2 mV steps, each solving all four whole copies of the filter | Steps of 10 mV, with the crossing interpolated. The trip point is unchanged to 0.001 VDD at fast, the bench takes under 5 min and the CI run 14 min 45 s |

## Layout

The first five rows come from the earlier drawing of the core and the outputs as two blocks, from
`signoff extract` of those blocks, from `signoff sim` of their own configurations (since replaced
by `signoff/filter.toml`) and from `signoff sim signoff/viobiq.toml ac --corner tt`, with the
other two leaves as schematics. The devices' own share of node A comes from scratch Magic
extractions of single generated devices, which the project does not keep. The later rows come
from `signoff run signoff/filter.toml --only lvs,drc`, `signoff sim signoff/viobiq.toml ac
--corner tt` and `make rc`, on the filter block.

| Failure | Cause | Fix |
|---|---|---|
| Three of the four LP copy units had open drains in LVS | Each edge of a via was snapped to the 5 nm grid on its own, so a 0.26 um via1 could shrink to 0.255 um, and Magic draws no cut in a via that small | The via's centre is snapped first and its fixed size added around it |
| Magic refused a unit ("Can't place a cell on an exact copy of itself") | The kit's generator placed two units of equal size at one spot before either was moved | Each unit is generated at a spot of its own |
| Units landed off their row | `move by` with micron values moved the selection in y alone | Units are placed with `move to` at the corner of their paint |
| f0 of 129.4 MHz at tt in the first cut | 68 fF of extracted capacitance on node A in the core, 16 fF of it to node B from NA's and IN's margin columns 0.3 um apart, and 16 fF in the outputs, against the 5 fF that the sizing assumes | NA's column stands 1.2 um clear of IN's and next to the rows, NA's track comes first in each channel with a free track beside it, A's devices fill the first two rows, gates are strapped from their bottom contacts, A's straps sit low in the fingers, and A's drain fingers keep only their local interconnect. A then carries 33.4 fF in the core and 13.0 fF in the outputs, and f0 is 133.3 MHz |
| f0 of 133.3 MHz at tt, under the 135 MHz limit, and node A of the core at 312 fF against the row `node_a_cap` (251 to 295 fF) | About 13 fF of the core's 33 fF on A lies in the generated devices themselves (the fingers of M2C and MB1, CA's gate beside its contacts), and the sizing counts neither that nor the wiring | The sizing carries the extracted loads in place of its 5 fF and 10 fF estimates (see the sizing section) |
| With resistance, the two-block drawing ran f0 10% lower at tt (131.2 MHz against 145.9 MHz), Q 0.912 against 1.016, BP 0.81 dB lower, with DC drops up to 13.6 mV (`make rc` on that drawing's GDS) | The drawing came from a general placer and channel router, which ran d1, d2, dbp and dlp across a whole channel and back through a margin column, about 50 um of met2 and 30 to 40 fF each, and took M1's sources through 22 ohm of VSS | The core and the outputs are one block, `filter`, drawn by `layout/filter.tcl` with each device placed for this circuit, the copies in one common centroid with M1 and M2, each cascode above its units and sources on wide straps |
| f0 139.6 MHz at tt in Magic's resistance netlist with its resistors shorted, against sign-off's 145.9 MHz on the same layout | `extresist` and `ext2spice` count each coupling between labelled nets twice, as coupling and again to the substrate | `make rc` puts the plain extraction's capacitors on the resistance network, and its shorted view then gives sign-off's f0 within 0.01 MHz (`doc/rc.md`) |
| Contact spacing errors and "can't abut or partially overlap between subcells" where two rings of unequal height met, in the first filter drawing | Abutted rings share a side only when their contact cuts line up, which needs equal heights | Rings of unequal height stand a tap spacing (0.3 um) apart |
| NA shorted to VC2 in LVS | The met2 bus from A's capacitors to A's riser crossed M2C's top gate contact | The bus runs above M2C's ring |
| met1 spacing errors at CA, CB, CG, MB1 and MB2 | The long devices' gate contacts are wide (L of 1 to 3 um), and their diffusion straps ran past them to the ring | Each strap leaves on the side away from the gate contacts, and the capacitors' diffusion is tied to their ring sideways |
| With resistance, the filter block ran f0 6.2% lower at tt (140.8 MHz against 150.0 MHz), Q 7.4% lower and BP 0.68 dB lower (`make rc`, first attempt) | Magic lumps each device terminal at one node: the capacitors' gates were contacted at one end only (251 ohm at each CB gate, 490 ohm at each CA gate) and the D1 and DLP links had one via2 and via3 each | Second attempt: the capacitors' gates are contacted at both ends and joined on met2, and the links have two cuts a level. f0 -5.0%, Q -5.5%, BP -0.45 dB |
| f0 still 5.0% lower with resistance after the second attempt | Shorting one net's resistors at a time in the resistance netlist put about 1% on VSS's wiring, through the capacitors' rings, whose sides were local interconnect | Third attempt: the capacitors' rings carry met1 on their sides and their diffusion is tied to it on met1. f0 -4.9%, Q -5.1%, BP -0.41 dB, so the ring was not the cause |
| f0 4.9% lower, Q 5.1% lower, BP 0.41 dB lower and DC drops up to 5.5 mV with resistance after three attempts | In the resistance netlist with the resistors at device terminals shorted, the wiring alone takes f0 1.3% and Q 1.1% lower and its largest drop is 1.8 mV. The rest sits in the resistors that Magic puts at device terminals: the diffusion contacts (52 ohm at each M1 unit's source), which the models' fitted `rdsw` probably holds already, and the gate poly lumped at one node | Open, on `signoff/pending` with the best figures. `doc/rc.md` gives the wiring view beside the whole network |
| VC1 moved 2.5 mV with resistance in the first drawing of the bias mirror, against the 2 mV bound (Magic's resistance extraction of that block alone, in a scratch folder) | Magic's resistance extraction put 100 ohm or more into MSC1's outer source columns | VDD takes the inner columns of every source with an even number of fingers, which leaves each line within 0.8 mV in the same extraction |
| With the start-up device's drain left off PG, the `startup` bench failed to simulate instead of reading a dead reference (`signoff sim signoff/viobiq.toml startup` on a patched copy) | The bench reads MSTART's current from a copy on its three nets, and the extracted netlist named SU and SS only through LVS, so with LVS failing the copy's gate and source hung on nets of no name | `layout/bias_ref.tcl` labels PG, SU and SS. The patched copy then gives a reference current of 2e-6 uA, and the fault `tests/faults/startup_open.patch` is caught by `bias_startup` |
| `make rc` stopped at its table with "XRS1: no plain w, l and nf" once the bias blocks were drawn | The drop search walked every device of each drawn block, resistors too, and the reference's VBP diode MBP shares its name with the BP copy | The search takes transistors only and only the block that holds the loop; the bias blocks are judged by their lines' levels at the top level |

## Model

Figures in this section come from the `model` bench, run by `signoff sim signoff/viobiq.toml
model` on the extracted blocks, by the same bench's script on netlists patched by hand in a
scratch folder at fast, and by the bench's script run at tt in a scratch folder while the device
laws were built.

| Failure | Cause | Fix |
|---|---|---|
| The model's Q read 0.85 against the circuit's 1.01 at tt (15.6% low), with f0 within 2.2% | The open-loop bench shows -60 fF and +34 fF of transcapacitance between A and B (the Cgd paths of M1 and M2C), which add 7.4 degrees of phase lag to the loop at f0 | The model carries both transcapacitances, read at f0 like C1 and C2. Q is now 4.3 to 5.4% low and f0 2.0 to 2.1% high |
| None of three circuit slips moved the model's f0 error beyond 2.4%: the core's VC1 and VC2 swapped at the top level, the outputs' VG2 and VC2 swapped, and VC2's decoupling devices with their gates on VSS | The model takes every loop figure from the circuit at the same corner, so it follows any change of the loop that stays a two-node resonance | The planted fault swaps the core's cascode lines, which moves the LP copy ratio that the model reads from 0.767 to 0.544. It is caught by the project row `model_lp_copy` (0.7 to 0.8) |
| The model's LP THD at f0/8 was 28 dB under the circuit's (-80.7 against -53.1 dBc at 20 uA, tt), its pair's second-order term was +12800 /A against the pair's own -8860 /A, and at 150 uA its BP minimum was 6.5 uA against 43.8 | M1 and the LP copy were linear, and the pair's compression current and second-order term were fitted to the whole circuit's HD2 and HD3, with the term held positive | Each of M1, the LP copy, M2 and the BP copy follows its own drain law, fitted to a DC sweep of the open loop and stretched to its slope at f0. LP THD now agrees within 0.6 dB and BP THD within 0.8 dB at every corner |
| The first drain law, a square law with velocity saturation, fitted M1's sweep to 0.5% only, with its curvature at the operating point half the circuit's | M1 (L = 0.15 um at 0.91 V of gate) is far into velocity saturation, and its cascode leaves it only a little room as its current grows, so its current rises nearly linearly | The law's power is a fitted parameter (1.38 for M1 at tt, near 2 for M2). Each device then fits to under 0.1% at tt, and M1's second- and third-order terms lie within 6% and 3% of the sweep's |
| With static laws the model's BP THD at f0 was 3.4 dB under the circuit's (-47.8 against -44.4 dBc at 5 uA, tt), while node B's own second harmonic agreed within 0.1 dB | With B driven by a pure sine in the open loop, BP's second harmonic is -36.9 dBc at 10 MHz and -35.0 dBc at f0: the BP cascode's pole (277 ps) slows as its current falls, which adds a second harmonic in quadrature | The BP copy's pole goes as its current to a power that the bench reads from that sine run (0.51 at tt, a nearly square-law cascode). BP THD then agrees within 0.5 dB at tt |
| The model's BP gain at f0 read 0.36 dB under the circuit's at tt | The output knee, tanh(V / voutsat) with voutsat read from the BP pin's sweep (0.46 V), took 2.6% off BP's current at its own pin level, although the drain law already gives the circuit's current there | The knee and the output conductance are taken relative to each pin's operating level. The gain error is 0.15 dB |
| The model's phase excess of the BP copy read 7% short | The copy's lag was counted from its phase at 10 MHz, where the same pole already lags by 0.65 degrees | The time constant is solved with the lag at the lowest frequency included |
| The model woke in 192 ns against the circuit's 315 and 399 ns at tt and slow | One lag matched at 10% of BP's quiescent current, with no start delay, while the reference takes 77 ns (tt) to 100 ns (slow) to start | The enable waits for the reference's start, read from the circuit's own EN step, and then follows one lag fitted to the circuit's wake-up in the same run |
| The model's IM2 product at the difference frequency (10 MHz) misses the circuit's by 4.7 dB at tt (-64.0 against -68.7 dBc at 5 uA per tone) and 2.4 dB at slow (-65.2 against -62.8), while the sum product and the third-order products agree within 1.5 dB (`make model-records`) | Not found. At 10 MHz the loop holds B and A, and the product at BP is the small difference of the copy's own curvature and what the loop feeds back, so a small error in either shows large | Open; the record gives both products, model and extracted, and the datasheet states the gap |

## Schematics

| Failure | Cause | Fix |
|---|---|---|
| The first wired drawing of the core and the bias mirror netlisted D1, D2, SG2, SC1 and SC2 as net1, net2 and net3 | xschem names a net only from a label or a pin on it, and ignores the `lab` attribute that a wire carries | Every inner net has a label, and `xschem/generate.py` refuses a drawing in which a device terminal sits on a net with no label or pin |
