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
from `make psrr`, the model's long records from `make model-records` and the wiring resistance from
`make rc`. Those make records run outside CI, and each names its own run below.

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
| EN | input | enable, CMOS level on any supply from 0.7 VDD up; low parks every gate line and stops every branch |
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

EN drives two inverters on VDD inside the bias mirror, whose first trips at 0.456 to 0.463 VDD at
the three corners (`enable` bench of the sign-off run). A high from a buffer on 1.62 V or on 0.7 VDD leaves every bias line
where EN at VDD puts it (row `enable_level`, 0 mV).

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
| Power-down current, with the mixer source | fast | | 0.067 | | uA | extracted |
| Supply ripple at f0, as input current | | 0.162 | 0.183 | 0.206 | uA/mV | extracted |
| Reference current after a 10 us ramp | | 7.01 | 9.97 | 14.0 | uA | extracted |
| EN trip point, over VDD | | 0.456 | 0.463 | 0.463 | | extracted |
| IN quiescent level | | 0.258 | 0.356 | 0.466 | V | extracted |
| BP quiescent current | | 104 | 153 | 220 | uA | extracted |
| LP quiescent current | | 100 | 147 | 211 | uA | extracted |
| Input-referred noise density at f0 | .noise estimate | 18.8 | 22.8 | 26.8 | pA/rtHz | extracted |
| BP output noise, f0/1.6 to 1.6 f0 | .noise estimate | 170 | 215 | 264 | nA rms | extracted |
| In-band signal-to-noise ratio | 5 uA peak at f0 | 21.1 | 23.1 | 25.3 | dB | extracted |
| Model f0 against the circuit | | 1.85 | 1.86 | 1.88 | % | model |
| Model Q against the circuit | | 4.2 | 4.7 | 5.2 | % | model |
| Model enable time constant | | 105 | 135 | 158 | ns | model |

The quiescent levels and currents are the operating point of the model bench's whole-circuit run.
The noise rows come from `make noise`, an estimate from ngspice `.noise` of the whole circuit,
because ngspice's devices are silent in a transient. That run, like the curves of `make
model-records` and `make psrr` below, was made on the earlier circuit, whose core and outputs
were drawn as two blocks and sized for 146 MHz, and has not been run again on the present circuit. The 20 kohm source alone gives 0.80 to
0.99 pA/rtHz, so the filter's own devices set the noise, M2 first.

## Main curves

![AC responses and wake-up at the three corners](response.png)

`doc/response.png` (written by `make plots` from the sign-off run) gives the BP and LP responses
and the wake-up envelopes at tt, slow and fast, with every leaf extracted.

![THD against input amplitude](thd_amplitude.png)

`doc/thd_amplitude.png` and `doc/thd_amplitude.csv` (written by `make model-records`) give THD
against the input amplitude from 1 to 40 uA peak on the model at the three corners, with points
of the whole circuit with the earlier core and outputs extracted at tt and slow. The model and the
circuit agree within 0.2 dB up to 20 uA, and within 0.6 dB at 40 uA at slow. THD rises 6 dB for
each doubling of the input, because the distortion is second order.

![Two-tone intermodulation](twotone.png)

`doc/twotone.png` and `doc/twotone.csv` (same target) give the second- and third-order
products of two tones at f0 - 5 MHz and f0 + 5 MHz on the model. The input intercepts per tone are
404 uA (IIP2) and 358 uA (IIP3) at tt, 245 and 218 uA at slow, and 615 and 560 uA at fast.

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
with gm1, gs2, gB, C1, C2 and the two transcapacitances between them, the copies k and m, a tanh
compression of the common-gate pair with a second-order term beside it, and an enable state that
follows a smooth threshold of EN with one time constant and scales the loop and the supply
current. The `model` bench reads every parameter at each corner from the circuit. The loop's
figures come from an AC run with A and B held at their own levels, read at the f0 that they
predict, the compression current and the second-order term are fitted to the THD drive's second
and third harmonics at 5 uA, and the time constant comes from BP's quiescent current after EN
rises. The bench then sets the model's own AC response against the whole circuit's at the same
corner.

The model holds two nodes, so it is good around the band only. Above about 3 f0 the circuit's BP
response falls faster than the model's (the model reads 1.9 dB above the circuit at 450 MHz, 6.2 dB at 1 GHz and 28 dB at 10 GHz at tt),
because of the cascodes' source nodes. Its enable is one time constant, matched where BP's
quiescent current last enters 10% of its final value. The circuit itself waits about 180 ns after EN
while the reference starts, then overshoots to 208 uA before settling at 153 uA (tt), and the model
shows neither. These observations come from the model bench's own waveforms at tt in a CI run of
the earlier circuit, whose core and outputs were drawn as two blocks.

## Application notes

**Mixer interface.** IN sits at its own quiescent level, 0.25 V at slow to 0.45 V at fast. The
mixer's source must return to that level so that no DC flows in its 20 kohm, because a DC current
into IN moves every current of the loop. With EN low, IN should be left at the mixer's level,
not tied to a rail.

**Load mirror.** BP and LP sink their quiescent current plus the signal, 105 to 219 uA each.
The next stage's input mirror must be a diode from VDD that leaves the cascoded output room at
1.62 V. A `pfet_01v8_lvt` diode of W = 20 um and L = 0.5 um does; a plain `pfet_01v8` needs about
1.2 V and does not.

**Supply ripple.** Every node capacitor returns to VSS. 1 mV of VDD ripple at f0 comes out of BP
as 0.14 to 0.18 uA of input current, and the earlier circuit's supply record reached 0.36 uA at
the band's upper edge, so VDD should be clean to about 1 mV in the band for a 5 uA signal.

**Enable timing.** EN may be driven by a standard cell. The filter is settled within 1 dB
256 ns (fast) to 405 ns (slow) after EN rises, and with EN low it draws 14 nA at fast. The
receiver's duty cycle should allow 450 ns after EN before the first sample is used.

## Open and missed rows

The stretch row on the centre-frequency spread across corners is missed: 17.5% against 10%,
because the sheet resistance of `res_high_po` alone moves more than 10% over the corners. Every
other row of the specification is met. The layout's own resistance budget is open: with Magic's
resistance network f0 falls 4.9%, Q 5.1% and BP's gain 0.41 dB at tt, against 1% and 0.2 dB, most
of it in the resistors that Magic places at device terminals (`doc/rc.md`). The sizing code's own targets report two misses (the
parasitic share of C1 and C2 and the BP cascode's room at one crossing), and the README says
what they are.
