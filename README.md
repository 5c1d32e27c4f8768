# viobiq

viobiq is a current-mode band-pass (BP) and low-pass (LP) biquad for the IF strip of a duty-cycled
radio receiver, on SKY130. It is centred at 150 MHz, and its only filter capacitors are transistor
gate capacitances. A beta-multiplier reference on `res_high_po` sets every transconductance as a
multiple of 1/R, so the centre frequency follows a kit resistor instead of the devices' mobility
and threshold. The enable pin (EN) is the only control. With EN at 0 V every gate line is parked
at a rail and no branch conducts, and after EN rises the filter settles in well under a
microsecond.

```
         +-----------+  VBN,VBP  +-------------+  VPB,VG2,VC1,VC2  +--------+  IN,NA  +---------+
         | bias_ref  |---------->| bias_mirror |------------------>|  core  |-------->| outputs |--> BP
         | beta mult.|<-ENI,ENB--| EN buffer,  |-------ENB-------->| M1  M2 |         | cascoded|--> LP
         +-----------+           | parks       |                   +--------+         +---------+
EN ----------------------------->|             |                            ^
                                 +-------------+    IN (mixer, 20 kohm source)
```

The mixer's signal current enters node B (IN) of a two-integrator loop built from two nfets. M1 is
common source with its gate on node A, M2 is common gate from B, and the BP and LP outputs are
cascoded copies of the two loop currents that sink current from the next stage's input mirror.
The loop's nodal model, with its parasitics, is `sizing/biquad.py`, and the review of the plan
with the fix of each case is in `doc/design_review.rst`.

## Results

Every figure below comes from one run of `signoff run signoff/viobiq.toml` (the run of `make
test` in the last clean-clone CI run), in which every leaf (the reference, the bias mirror and the
filter block) is simulated from its extracted layout (Magic, capacitance only), with the top
level's wire-load estimates between the leaves, and the kit's EN buffer in the benches is
extracted from the kit's own layout. The model's rows come from the `model` bench of the same run. The corners are tt (1.8
V, 27 C), slow (ss, high R and C, 1.62 V, -40 C) and fast (ff, low R and C, 1.98 V, 85 C). The
rows bound at tt alone (f0 at tt, power, mismatch) ran there, power-down ran at fast, and every
other row ran at all three corners, the f0 and Q rows at -40, 27 and 85 C at each. "Where" names
the corner of the worst value.

| Figure | Limit | Result | Where |
|---|---|---|---|
| BP centre frequency, tt, extracted | 135 to 165 MHz | 148.9 MHz | tt |
| BP centre frequency, 30 mismatch samples, extracted | 135 to 165 MHz | 145.9 to 152.0 MHz | tt |
| f0 against tt, every corner and temperature, extracted | 0.8 to 1.2 | 0.871 to 1.173 | slow 85 C, fast -40 C |
| Q, every corner and temperature | 0.7 to 1.3 | 0.997 to 1.021 | |
| Q, 30 mismatch samples | 0.7 to 1.3 | 0.986 to 1.053 | tt |
| Gain error, BP at f0 and LP at f0/8 | at most 3 dB | 2.45 dB | fast |
| Response from 5 f0 to 20 f0 against the peak | at most -6 dB | -17.3 dB | fast |
| Wake-up to within 1 dB | at most 1000 ns | 334 ns | slow |
| Supply power, loads included | at most 800 uW | 737 uW | tt |
| Power-down current with the mixer source, EN at 0 V | at most 1 uA | 0.067 uA | fast |
| THD at BP, 5 uA peak at f0, extracted | at most -35 dBc | -40.1 dBc | slow |
| Reference current after a 10 us supply ramp | at least 1 uA | 7.01 uA | slow |
| Start-up branch current after the ramp | at most 1% | 0.00004% | fast |
| Supply ripple at f0 as input current (project row) | at most 0.3 uA/mV | 0.206 uA/mV | fast |
| Bias lines with EN from a 1.62 V or a 0.7 VDD buffer (project row) | at most 2 mV of change | 0 mV | |
| EN level that enables, over VDD (project row) | 0.35 to 0.65 | 0.454 to 0.463 | slow |
| f0 sigma over mean, 30 samples (stretch) | at most 2% | 0.98% | tt |
| f0 spread across corners (stretch) | within 10% | 17.3%, missed | |
| Model f0 against the transistors | at most 5% | 0.46% | slow |
| Model BP and LP copy ratios (project rows) | 4.6 to 5.4, 0.7 to 0.8 | 4.84 to 4.98, 0.762 to 0.769 | |
| Model BP and LP phase at f0 (project rows) | at most 5 degrees | 0.58 degrees | fast |
| Model BP and LP magnitude, f0/10 to 3 f0 (project rows) | at most 1 dB | 0.77 dB | slow, LP |
| Model THD, BP at f0 and LP at f0/8, 5 and 20 uA (project rows) | within 3 dB | 0.77 dB | fast, BP |
| Model wake-up (project row, its lag fitted) | within 15% | 0% | |

The extracted wiring puts 31.3 fF on node A and 74.9 fF on node B at tt, both wholly inside the
filter block, and the sizing code carries those loads, so the schematic alone runs higher in f0.
Each drawn block's own configuration ends SIGNOFF PASS in the same CI run: `signoff/filter.toml`
with DRC, LVS, the planted layout fault (`tests/faults/source_strap.patch`, caught by LVS) and the
project row `copy_ratios`, which holds each copy's current per unit against one unit of M2 and of
M1 (0.95 to 1.05, with A and B held at their tt levels), and `signoff/bias_ref.toml` and
`signoff/bias_mirror.toml`, each with DRC, LVS, a planted layout fault caught by LVS and its one
row (the reference current within 0.95 to 1.05 of its design value, 1.004 to 1.006 at the three
corners, and VC2 within 1.13 to 1.45 V, 1.173 to 1.404 V). `copy_ratios` reads 1.009 to 1.024.

The f0 spread follows the spread of the `res_high_po` sheet resistance, which alone exceeds the
10% stretch goal. `make crossings` runs the short benches and `wake` once at the crossings of the
specification's ranges, and `doc/crossings.md` holds its last table, with f0 against VDD at tt
(2.6% from 1.62 to 1.98 V). There the wake-up is 339.6 ns at the worst crossing, ss with high R and
C at 1.62 V and 85 C, and every line source keeps at least 28 mV over its VDSsat (ss with low R and
C at 1.62 V and 85 C). Every row holds at every crossing except the project's supply-ripple row
at ss with low R and C, 1.62 V and 85 C (0.390 uA/mV against 0.3), where the BP cascode runs 33 mV
into triode. That stack needs 1.63 V there, and the case stays open in `doc/failures.md`.
`doc/response.png` (written by `make plots` from the CI run's sign-off) shows the AC responses and
the wake-up envelopes at the three corners.

## Sizing

The core is sized by `sizing/`, which sweeps `nfet_01v8` and `pfet_01v8` in ngspice, fits gm, gds,
Cgs, Cgd, Ids and VDSsat as piecewise polynomials, reads each capacitor device from its own table
of capacitance against node voltage, and solves the devices of the loop from its full parasitic
transfer function (gds, Cgd, gmb, junctions, VG2's impedance, the cascode source nodes and the
extracted wiring of A and B). M2, its copy and the cascodes are solved at their own source
voltages. The design choices (currents, lengths, gm/Id, unit counts and wire loads) are in
`sizing/design.toml`. `xschem/generate.py` types the returned sizes into `core.sch`, `outputs.sch`
and `bias_mirror.sch`, which are generated files drawn as circuits (each branch a wired column from
VDD to VSS, the signal from left to right, repeated units as wired rows), and a test checks that the committed schematics
carry the sizes that the code returns. The layout scripts read the same sizes.

The code aims f0 at 150 MHz on the extracted filter block. It carries the block's extracted
wiring on A and B (31 fF and 75 fF at tt, `[wire]` in `sizing/design.toml`) and a measured ratio
between the block's f0 and its model's (`extracted_f0_ratio`, 1.004). Its model still reads f0
3.1% high against the bare schematic for a reason not yet found (`doc/failures.md`). Its report
(`build/sizing/report.txt`) checks the plan's own targets, and two of them read MISS: the
junction and wire share of C1 and C2 (20.1% against 10%, with the extracted wiring counted)
and the BP cascode's room at ss with low R and C, 1.62 V and 85 C (-64 mV in the model, -33 mV on the
schematic).

## Layout

The core and the outputs are drawn as one block, `filter` (`spice/filter.spice` holds the two
leaves), by `layout/filter.tcl`, which places each of the kit's generated devices for this
circuit and draws each of its nets. `layout/draw.tcl` holds only drawing helpers (boxes, via
stacks, straps, pins and a device at a given origin). Nodes A and B lie wholly inside the block.

The matched devices stand in one mirror-symmetric row of tap rings: the four M1 units and the
three LP copy units alternate in the middle, and the two M2 units and the ten BP copy units fill a
cluster on either side, so that M1, M2 and both copies share one centroid. A dummy closes each
end of the row and each side of the middle cluster. M1's and the LP copy's sources drop straight
onto a 1.4 um VSS rail under the row, which reaches the VSS pin at one end. M2's and the BP
copy's sources join a met2 strap in each cluster and a met4 plate (B) over the whole row. The
drains rise to four tracks (D1 and D2 on met2, DLP and DBP on met3) just above the row, and M2C,
M1C and MLPC stand directly over the middle cluster, MBPC over the right-hand one, each joined to
its track by short links. B's capacitors lie in one row under the rail, with room to their right
for B's tuning array, and VG2's in two rows below them. A's capacitors and the parking switch
stand left of M2C, with room beside them for A's array. MB1 and MB2 sit on top, on VDD.

`layout/bias_ref.tcl` draws the reference (91 by 61 um). The K = 4 pair and MREF stand in one
row in the order dummy, MK1, MK2, MREF, MK3, MK4, dummy, so that MREF sits at the centroid of the
four. The 32 source-resistor strips lie side by side under the pair in one ring with a dummy
strip at each end, and string k takes strips k, 15 - k, 16 + k and 31 - k, one in each quarter
of the array. The mirror pfets with their source resistors sit above the pair, and the start-up
chain, its capacitor and its switches at the far side, away from the pair.
`layout/bias_mirror.tcl` draws the bias mirror (112 by 23 um) as one row: each gate line's
source beside its replica, then its resistor, its park and its decoupling units, in the order
VG2, VC1 and VC2, then the two EN inverters and the VPB line. `doc/layout.png` (written by `make
layout-png`) shows the three drawn blocks, from left to right the reference, the mirror and the
filter. Each of the two has its own configuration (`signoff/bias_ref.toml` and
`signoff/bias_mirror.toml`) with DRC, LVS, a planted layout fault caught by LVS, and one row on
the block: the reference current against its design value after a 1 us supply ramp, and VC2's
level.

`make rc` extracts the three drawn blocks with Magic's resistance network and simulates them
against sign-off's capacitance-only extraction (`doc/rc.md`, generated). Magic's resistance
netlist counts every coupling between labelled nets twice, so the flow puts the plain
extraction's capacitors on it. With resistance, f0 at tt falls 4.3%, Q 4.7% and BP's gain 0.40
dB, against the plan's 1% and 0.2 dB, the largest DC drop in the filter block is 5.5 mV against 2
mV, and VC2 and VG2 rise 3.4 and 2.8 mV against 2 mV. The drawn wiring alone takes f0 1.2% and Q
1.0% lower and BP's gain 0.13 dB, with no drop above 1.8 mV and no line moving more than 0.63 mV.
The rest sits in the resistors that Magic puts at device terminals (the diffusion contacts, which
the models' fitted series resistance probably holds already, and each gate's poly lumped at one
node). The bounds stay open on `signoff/pending`, those of the filter block after three recorded
attempts (`doc/failures.md`).

## Model

`model/viobiq.va` is the Verilog-A model, compiled by OpenVAF. The `model` bench
(`model/bench.py`) reads its parameters from the circuit at each corner. An AC run with nodes A
and B held at their own levels gives C1, C2, the transcapacitances between them, the loop's
small-signal slopes at f0 and each copy's cascode pole. DC sweeps of the same open loop give each
device's drain law (M1, the LP copy, M2 and the BP copy), B driven by a sine at f0 gives the BP
cascode's dynamic distortion, sweeps of the pins give EN's trip and the outputs' knees, and the
circuit's own EN step gives the reference's start delay and the lag that matches its wake-up.
The bench then holds the model against the whole circuit at the same corner: f0 and Q, BP and LP
in magnitude and phase from f0/10 to 3 f0, BP's THD at f0 and LP's at f0/8 at 5 and 20 uA, and
the wake-up, each with its own row. The planted fault `tests/faults/cascode_lines.patch` swaps the
cascode lines at the filter block and is caught through the model's LP copy ratio.
`doc/datasheet.md` gives the model's figures and its records.

`bias_ref.sch` is drawn by hand. Its parking switches and its 32 source-resistor strips are still
joined by labels only, and some labels overlap symbol text.

## Building and testing

The project needs ngspice, xschem, Magic, Netgen, KLayout, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, Python 3
with its `venv` module, and `signoff`, the sign-off command of this design flow. `make` creates its
own Python environment in `build/venv` from `requirements.txt` (numpy, scipy, matplotlib and pytest)
and puts it first on `PATH` for every step, so a new checkout needs nothing else. Only a last line
of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that every failing item is on
the pending list, `signoff/pending`, which also names every part of the specification not built yet.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, runs the device sweeps, fits and sizes the core, and runs every testbench once at the typical corner |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the reference, the bias mirror and the filter block with Magic from the sizing output and the netlists into `build/gds/` |
| `make layout-png` | writes `doc/layout.png` from the drawn blocks with KLayout |
| `make crossings` | runs the short benches and `wake` once at the crossings of the specification's ranges and writes `doc/crossings.md` (outside CI) |
| `make model` | compiles `model/viobiq.va` with OpenVAF into `build/model/viobiq.osdi` |
| `make model-records` | runs the model bench at tt, slow and fast, then the two-tone and THD-against-amplitude records (outside CI) |
| `make rc` | extracts the drawn blocks with Magic's resistance network, simulates them against sign-off's extraction at tt and slow, and writes `doc/rc.md` (outside CI) |

To call `signoff` by hand, put `build/venv/bin` first on `PATH`, because the benches' measurement
scripts run as `python3`. `.ci/run` installs the system packages and runs `make test`. Its last
full run, on a clean clone with an empty HOME on 8 cores, took 17 min 14 s.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf schematics (`bias_ref`, `bias_mirror`, `core`, `outputs`) |
| `spice/` | `viobiq.spice`, the hand-written top level with wire-load estimates, and `filter.spice`, the drawn block's level |
| `benches/` | ngspice testbenches, one for each figure group |
| `meas/` | the measurements that turn a bench's waveforms into figures |
| `sizing/` | device sweeps, fits and the sizing of the core from its parasitic transfer function |
| `layout/` | the Magic Tcl scripts of the drawn blocks (`bias_ref.tcl`, `bias_mirror.tcl`, `filter.tcl`), their drawing helpers and the layout picture's script |
| `signoff/` | the sign-off configurations of the whole circuit and of each drawn block, the locked limits and the pending list |
| `model/` | the Verilog-A model, its bench and its records |
| `crossings/` | the crossing corners and the stack rows, which `make crossings` runs outside CI |
| `rc/` | the resistance extraction of the drawn blocks, its operating-point deck and the generator of `doc/rc.md` |
| `tests/` | Python tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | the datasheet, the design review table, the design failures met so far, and the records' CSV files and plots |
