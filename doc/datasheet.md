# viobiq datasheet

viobiq is a current-mode band-pass (BP) and low-pass (LP) biquad for the IF strip of a
duty-cycled receiver on SKY130, centred at 150 MHz with a Q near 1. Its only filter capacitors are
gate capacitances. A constant-gm reference on `res_high_po` sets every transconductance as a
multiple of 1/R, so the centre frequency follows one kit resistor. The filter takes its signal as
a current from the preceding mixer and gives both responses as currents sunk from the next stage's
input mirrors. EN is the only control, and the filter settles within 340 ns of EN rising at every
corner and crossing of the specification's ranges (339.6 ns at ss with high R and C, 1.62 V and
85 C, the worst, in the `make crossings` run of `doc/crossings.md`).

The electrical characteristics come from the sign-off run, `signoff run signoff/viobiq.toml` in
the last clean-clone CI run, with every leaf simulated from its extracted layout. The figures at
the crossings come from `make crossings`, the noise from `make noise`, the supply-rejection curve
from `make psrr`, the model's comparison table and long records from `make model-records` (the
model bench at each corner, then the records) and the wiring resistance from `make rc`. Those make records run outside CI, and each names its own run below.

## Block diagram

```
         +-----------+  VBN,VBP  +-------------+  VPB,VG2,VC1,VC2  +--------+  IN,NA  +---------+
         | bias_ref  |---------->| bias_mirror |------------------>|  core  |-------->| outputs |--> BP
         | beta mult.|<-ENI,ENB--| EN buffer,  |-------ENB-------->| M1  M2 |         | cascoded|--> LP
         +-----------+           | parks       |                   +--------+         +---------+
EN ----------------------------->|             |                            ^
                                 +-------------+    IN (mixer, 20 kohm source)
```

The mixer's current enters node B (IN) of a loop of two nfets. M1 is common source from node A
and returns its current to B, and M2 is common gate from B into A. The BP output is a copy of M2
five times as wide, and the LP output a copy of M1 at 0.75 times its width, each cascoded.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, the reference of every node capacitor |
| EN | input | enable, CMOS level on any supply from 0.7 VDD up; low (0 V) parks every gate line and stops every branch |
| IN | input | signal current from the mixer, at IN's own quiescent level |
| BP | output | band-pass current, sunk from a diode load to VDD |
| LP | output | low-pass current, sunk from a diode load to VDD |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Source resistance at IN | | 20 | | kohm |
| Signal at IN, for THD under -35 dBc | | | 5 | uA peak |
| Load at BP and LP | | `pfet_01v8_lvt` diode, W = 20 um, L = 0.5 um, from VDD | | |
| EN high | 0.7 VDD | VDD | | V |
| EN low | | 0 | 0.3 VDD | V |
| EN edge | | from a `sky130_fd_sc_hd__buf_2` | | |

EN drives two inverters on VDD inside the bias mirror, whose first trips at 0.454 to 0.463 VDD at
the three corners (`enable` bench of the sign-off run). A high from a buffer on 1.62 V or on 0.7 VDD leaves every bias line
where EN at VDD puts it (row `enable_level`, 0 mV). A low up to 0.3 VDD disables the filter, but
the power-down current is given with EN at 0 V. A low held above 0 V lets the first EN inverter
conduct, and at 0.3 VDD the power-down row fails at the fast corner.

## Electrical characteristics

The corners are tt (1.8 V, 27 C), slow (ss, high R and C, 1.62 V, -40 C) and fast (ff, low R and
C, 1.98 V, 85 C). Every figure below except the noise rows comes from one sign-off run, `signoff
run signoff/viobiq.toml` in the last clean-clone CI run, with every leaf (the reference, the bias
mirror and the filter block) simulated from its extracted layout (Magic, capacitance only) and
the top level's wire-load estimates between them, and the kit's EN buffer extracted from the
kit's own layout. Model figures
come from the `model` bench of the same run. Min and max are taken over the three corners, and
over -40, 27 and 85 C at each corner where the row says so.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| BP centre frequency | tt | | 148.9 | | MHz | extracted |
| BP centre frequency | corners at -40, 27 and 85 C | 129.6 | 148.9 | 174.7 | MHz | extracted |
| BP centre frequency | tt, 30 mismatch samples | 145.9 | | 152.0 | MHz | extracted |
| Centre-frequency sigma over mean | tt, 30 samples | | 0.98 | | % | extracted |
| Q | corners at -40, 27 and 85 C | 0.997 | 1.013 | 1.021 | | extracted |
| Q | tt, 30 mismatch samples | 0.986 | | 1.053 | | extracted |
| Gain error, BP at f0 and LP at f0/8 | transient, 1 uA peak | 2.30 | 2.36 | 2.45 | dB | extracted |
| Highest response from 5 f0 to 20 f0 | against the peak | -17.5 | -17.3 | -17.3 | dB | extracted |
| THD at BP | 5 uA peak at f0 | -48.3 | -44.4 | -40.1 | dBc | extracted |
| Wake-up to within 1 dB | 2 uA peak at f0 | 203 | 242 | 334 | ns | extracted |
| Wake-up to within 1 dB | every crossing, `make crossings` | 180 | | 340 | ns | extracted |
| Supply power, loads included | tt, no signal | | 737 | | uW | extracted |
| Power-down current, with the mixer source | fast, EN at 0 V | | 0.067 | | uA | extracted |
| Supply ripple at f0, as input current | | 0.162 | 0.183 | 0.206 | uA/mV | extracted |
| Reference current after a 10 us ramp | | 7.01 | 9.97 | 14.0 | uA | extracted |
| EN trip point, over VDD | | 0.454 | 0.463 | 0.463 | | extracted |
| IN quiescent level | | 0.258 | 0.356 | 0.466 | V | extracted |
| BP quiescent current | | 104 | 153 | 220 | uA | extracted |
| LP quiescent current | | 100 | 147 | 211 | uA | extracted |
| Input-referred noise density at f0 | .noise estimate | 18.8 | 22.8 | 26.8 | pA/rtHz | extracted |
| BP output noise, f0/1.6 to 1.6 f0 | .noise estimate | 170 | 215 | 264 | nA rms | extracted |
| In-band signal-to-noise ratio | 5 uA peak at f0 | 21.1 | 23.1 | 25.3 | dB | extracted |
| Model f0 against the circuit | | 0.05 | 0.24 | 0.46 | % | model |
| Model Q against the circuit | | 0.30 | 0.51 | 0.56 | % | model |
| Model BP, LP phase at f0 against the circuit | | | 0.49, 0.50 | 0.58, 0.52 | degrees | model |
| Model BP, LP magnitude, f0/10 to 3 f0 | largest error | | 0.30, 0.54 | 0.45, 0.77 | dB | model |
| Model BP THD at f0 against the circuit | 5 and 20 uA peak | | 0.45 | 0.77 | dB | model |
| Model LP THD at f0/8 against the circuit | 5 and 20 uA peak | | 0.26 | 0.62 | dB | model |
| Model reference start delay | from EN's edge | 63 | 77 | 100 | ns | model |
| Model enable lag, fitted to the wake-up | | 93 | 112 | 152 | ns | model |

The quiescent levels and currents are the operating point of the model bench's whole-circuit run.
The noise rows come from `make noise`, an estimate from ngspice `.noise` of the whole circuit,
because ngspice's devices are silent in a transient. That run, like the curve of `make psrr` below, was made on the earlier circuit, whose core and outputs
were drawn as two blocks and sized for 146 MHz, and has not been run again on the present circuit. The 20 kohm source alone gives 0.80 to
0.99 pA/rtHz, so the filter's own devices set the noise, M2 first.

## Main curves

![AC responses and wake-up at the three corners](response.png)

`doc/response.png` (written by `make plots` from the sign-off run) gives the BP and LP responses
and the wake-up envelopes at tt, slow and fast, with every leaf extracted.

![THD against input amplitude](thd_amplitude.png)

`doc/thd_amplitude.png` and `doc/thd_amplitude.csv` (written by `make model-records`) give THD
against the input amplitude from 1 to 150 uA peak, BP at f0 and LP at f0/8, on the model at the
three corners, with points of the whole circuit with every block extracted at tt and slow. BP's
THD rises 6 dB for each doubling of the input, because its distortion is second order, and
reaches the -35 dBc limit near 15 uA at tt. The model lies 0.4 to 0.6 dB under the circuit's BP
up to 150 uA at tt (-14.5 against -13.9 dBc there) and within 1 dB at slow, and within 0.3 dB of
the circuit's LP up to 150 uA.

![Two-tone intermodulation](twotone.png)

`doc/twotone.png` and `doc/twotone.csv` (same target) give the second-order products (at f2 - f1
and at f1 + f2) and the third-order products of two tones at f0 - 5 MHz and f0 + 5 MHz, at BP, on
the model at the three corners, with extracted points at 5 and 20 uA per tone at tt and slow. The
sum product and the third-order products agree with the circuit within 0.7 dB and 1.5 dB. The
difference product at 10 MHz is the model's weakest figure: at 5 uA per tone the model gives
-64.0 dBc against the circuit's -68.7 dBc at tt, and -65.2 against -62.8 dBc at slow. The input
intercepts per tone from the larger products are 438 uA (IIP2) and 391 uA (IIP3) on the model at
tt, against 416 and 372 uA on the circuit.

![Input-referred noise](noise.png)

`doc/noise.png` and `doc/noise.csv` (written by `make noise`) give the input-referred and BP output
noise densities at the three corners.

![Supply rejection](psrr.png)

`doc/psrr.png` and `doc/psrr.csv` (written by `make psrr`) give the input current that 1 mV of VDD
ripple equals at BP, from 1 MHz to 1 GHz at the three corners. It is 0.13 to 0.17 uA/mV at f0 and
rises to 0.32 to 0.36 uA/mV at the upper edge of the band, 1.6 f0. Below the band the BP gain
falls, so a ripple there reads as a larger input current.

![Layout of the drawn blocks](layout.png)

`doc/layout.png` (written by `make layout-png`) shows, from left to right, the reference (5504
um2), the bias mirror (2502 um2) and the filter block (3650 um2), with the areas from their
sign-off runs. `doc/rc.md` (written by `make rc`) gives their wiring resistance: the drawn wiring
alone takes f0 1.2% lower and moves no bias line more than 0.63 mV, and Magic's whole resistance
network takes f0 4.3% lower (tt) and VC2 3.4 mV higher, which stay open against the layout's 1%
and 2 mV budgets.

## Model

`model/viobiq.va` is an OpenVAF Verilog-A model with the top level's ports. It holds nodes A and B
with their capacitances and the two transcapacitances between them. Four drain laws carry the
loop and the outputs: M1 and the LP copy against the swing of A, and M2 and the BP copy against
the swing of B. Each law is a power law with a smooth onset and velocity saturation,

    I(v) = beta F^p / (1 + theta F),   F = w ln(1 + exp((v - v0) / w)),

so each device cuts off at its own quiescent current and keeps the sign of its curvature. Each
copy's current passes its cascode's pole, and the BP cascode's pole slows as its current falls,
as the current to the power `bp_gamma`. The outputs sink the laws' currents with a knee near VSS
and their own output conductance. The enable waits for the reference's start delay after EN
crosses its trip point, then follows one lag, which scales the loop and the supply current.

The `model` bench reads every parameter at each corner from the extracted circuit.

| Parameters | Read from |
|---|---|
| C1, C2, transcapacitances, slopes at f0, B's remaining conductance | AC run of the loop with A and B held at their own levels, at the f0 that it predicts |
| Drain laws | DC sweeps of the held loop, B over +/-0.3 V and A over +/-0.4 V, fitted with the weight near the operating point and stretched to the slopes at f0 |
| Cascode poles | each copy's phase against its own drive in the AC run |
| `bp_gamma` | BP's second harmonic with B driven by a 10 mV sine at f0 and A held |
| A's DC conductance | the slope of A's current in its DC sweep |
| EN trip and width, output knees and conductances, power-down leakage | DC sweeps of EN and of the two output pins |
| Reference start delay | the circuit's EN step: the reference current at 90% of its final value |
| Enable lag | fitted so that the model wakes to within 1 dB when the circuit does, in the same EN step |

The bench then runs the model and holds it against the whole circuit at the same corner. The
figures below come from `make model-records`, which runs the bench at tt, slow and fast with
`signoff sim`, on the present circuit with every block extracted.

| Comparison | tt | slow | fast |
|---|---|---|---|
| f0 error | 0.24% | 0.46% | 0.05% |
| Q error | 0.51% | 0.56% | 0.30% |
| BP magnitude, phase, f0/10 to 3 f0 | 0.30 dB, 2.1 degrees | 0.37 dB, 3.3 degrees | 0.45 dB, 2.0 degrees |
| LP magnitude, phase, f0/10 to 3 f0 | 0.54 dB, 1.6 degrees | 0.77 dB, 1.7 degrees | 0.28 dB, 1.4 degrees |
| BP THD at f0, 5 uA (circuit, model) | -44.4, -44.9 dBc | -40.1, -40.7 dBc | -48.3, -49.1 dBc |
| LP THD at f0/8, 20 uA (circuit, model) | -52.0, -52.2 dBc | -47.7, -47.7 dBc | -55.3, -56.0 dBc |
| Wake-up to 1 dB (circuit and fitted model) | 242 ns | 319 ns | 197 ns |

The wake-up in this table comes from the model bench's own EN step, whose settled amplitude is
taken from the run's last cycles; the `wake` bench compares against a copy enabled throughout and
reads 334 ns at slow. Because the lag is fitted, the wake-up row shows only that the fit lands. The shapes differ: in the
circuit BP draws nothing until about 180 ns after EN (tt), while the lines charge, and then
overshoots to about 250 uA before settling at 153 uA, whereas the model starts 77 ns after EN and
rises without overshoot (the bench's own waveforms at tt, read in a scratch run of the bench).
The model's THD is not fitted: the drain laws come from DC sweeps, and the circuit's THD is a
comparison. The model holds two nodes, so it is good around the band only, and above about 3 f0
the circuit's BP falls faster than the model's.

## Application notes

Unless a note names another run, its figures are the electrical table's from the sign-off run,
and those at the crossings come from `make crossings`.

**Mixer interface.** IN sits at its own quiescent level, 0.258 V at slow to 0.466 V at fast. The
mixer's source must return to that level so that no DC flows in its 20 kohm, because a DC current
into IN moves every current of the loop. With EN low, IN should be left at the mixer's level,
not tied to a rail.

**Load mirror.** BP sinks 104 to 220 uA and LP 100 to 211 uA of quiescent current, plus the
signal. The next stage's input mirror must be a diode from VDD that leaves the cascoded output
room at 1.62 V. A `pfet_01v8_lvt` diode of W = 20 um and L = 0.5 um does; a plain `pfet_01v8`
needs about 1.2 V and does not.

**Supply ripple.** Every node capacitor returns to VSS. 1 mV of VDD ripple at f0 comes out of BP as
0.162 to 0.206 uA of input current, and the earlier circuit's supply record (`make psrr`) reached
0.36 uA at the band's upper edge, so VDD should be clean to about 1 mV in the band for a 5 uA
signal.

**Enable timing.** EN may be driven by a standard cell. The filter is settled within 1 dB
203 ns (fast) to 334 ns (slow) after EN rises, and within 340 ns at every crossing. With EN at
0 V it draws 0.067 uA at fast, the mixer source's current included. The receiver's duty cycle
should allow 450 ns after EN before the first sample is used.

## Open and missed rows

The stretch row on the centre-frequency spread across corners is missed: 17.5% against 10%,
because the sheet resistance of `res_high_po` alone moves more than 10% over the corners. Every
other row of the specification is met. The layout's own resistance budget is open: with Magic's
resistance network f0 falls 4.9%, Q 5.1% and BP's gain 0.41 dB at tt, against 1% and 0.2 dB, most
of it in the resistors that Magic places at device terminals (`doc/rc.md`). The sizing code's own targets report two misses (the
parasitic share of C1 and C2 and the BP cascode's room at one crossing), and the README says
what they are.
