# viobiq

viobiq is a current-mode band-pass (BP) and low-pass (LP) biquad for the IF strip of a duty-cycled
radio receiver, on SKY130. It is centred at 150 MHz, and its only filter capacitors are transistor
gate capacitances. A beta-multiplier reference on `res_high_po` sets every transconductance as a
multiple of 1/R, so the centre frequency follows a kit resistor instead of the devices' mobility
and threshold. The enable pin (EN) is the only control. With EN low every gate line is parked at a
rail and no branch conducts, and after EN rises the filter settles in well under a microsecond.

```
         +-----------+  VBN,VBP  +-------------+  VPB,VG2,VC1,VC2  +--------+  IN,NA  +---------+
EN ----->| bias_ref  |---------->| bias_mirror |------------------>|  core  |-------->| outputs |--> BP
         | beta mult.|<---ENB----| ENB, parks  |-------ENB-------->| M1  M2 |         | cascoded|--> LP
         +-----------+           +-------------+                   +--------+         +---------+
                                                IN (mixer, 20 kohm source) --^
```

The mixer's signal current enters node B (IN) of a two-integrator loop built from two nfets. M1 is
common source with its gate on node A, M2 is common gate from B, and the BP and LP outputs are
cascoded copies of the two loop currents that sink current from the next stage's input mirror.
The loop's nodal model, with its parasitics, is `sizing/biquad.py`, and the review of the plan
with the fix of each case is in `doc/design_review.rst`.

## Results

Every figure below comes from one run of `signoff run signoff/viobiq.toml` on the schematic
netlists (the four xschem leaves with junction areas, and the top level's wire-load estimates).
No layout is drawn yet, so no figure is from an extracted layout, and there is no model yet. The
corners are tt (1.8 V, 27 C), slow (ss, high R and C, 1.62 V, -40 C) and fast (ff, low R and C,
1.98 V, 85 C). The rows bound at tt alone (f0 at tt, power, mismatch) ran there, power-down ran
at fast, and every other row ran at all three corners, the f0 and Q rows at -40, 27 and 85 C at
each. "Where" names the corner of the worst value.

| Figure | Limit | Result | Where |
|---|---|---|---|
| BP centre frequency, tt | 135 to 165 MHz | 148.0 MHz | tt |
| BP centre frequency, 30 mismatch samples | 135 to 165 MHz | 141.8 to 152.6 MHz | tt |
| f0 against tt, every corner and temperature | 0.8 to 1.2 | 0.863 to 1.176 | slow -40 C, fast 27 C |
| Q, every corner and temperature | 0.7 to 1.3 | 0.960 to 0.985 | |
| Q, 30 mismatch samples | 0.7 to 1.3 | 0.964 to 1.007 | tt |
| Gain error, BP at f0 and LP at f0/8 | at most 3 dB | 1.41 dB | fast |
| Response from 5 f0 to 20 f0 against the peak | at most -6 dB | -16.5 dB | fast |
| Wake-up to within 1 dB | at most 1000 ns | 385 ns | slow |
| Supply power, loads included | at most 800 uW | 709 uW | tt |
| Power-down current with the mixer source | at most 1 uA | 0.0074 uA | fast |
| THD at BP, 5 uA peak at f0 | at most -35 dBc | -37.2 dBc | slow |
| Reference current after a 10 us supply ramp | at least 1 uA | 6.96 uA | slow |
| Start-up branch current after the ramp | at most 1% | 0.00003% | fast |
| f0 sigma over mean, 30 samples (stretch) | at most 2% | 2.13%, missed | tt |
| f0 spread across corners (stretch) | within 10% | 17.6%, missed | |
| Model f0 against the transistors | at most 5% | not built | |

The THD at slow is the tightest binding margin. The f0 spread follows the spread of the
`res_high_po` sheet resistance, which alone exceeds the 10% stretch goal. `doc/response.png`
(written by `make plots` from the same run) shows the AC responses and the wake-up envelopes at
the three corners.

## Sizing

The core is sized by `sizing/`, which sweeps `nfet_01v8` and `pfet_01v8` in ngspice, fits gm, gds,
Cgs, Cgd and Ids as piecewise polynomials, and solves the devices of the loop from its full
parasitic transfer function (gds, Cgd, gmb, junctions, VG2's impedance and the cascode source
nodes). The design choices (currents, lengths, gm/Id and unit counts) are in
`sizing/design.toml`. `xschem/generate.py` types the returned sizes into `core.sch`, `outputs.sch`
and `bias_mirror.sch`, which are generated files, and a test checks that the committed schematics
carry the sizes that the code returns.

At tt the code predicts f0 = 150.0 MHz and Q = 1.000, against 148.0 MHz and 0.979 in the sign-off
run above. Its report (`build/sizing/report.txt`) also checks the plan's own targets, and three of
them read MISS: the stack margin at fast and 85 C (-5 mV, estimated with VDSsat = 2 Id/gm, although scratch
schematic runs made while sizing, which are not a project target, showed every device of the
stack saturated there), the common-gate pair's HD2 at slow (-41.7 dBc
against -43) and the junction and wire share of C1 and C2 (10.2% against 10%).

## Building and testing

The project needs ngspice, xschem, Magic, Netgen, KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3
with its `venv` module, and `signoff`, the sign-off command of this design flow. `make` creates its
own Python environment in `build/venv` from `requirements.txt` (numpy, scipy, matplotlib and pytest)
and puts it first on `PATH` for every step, so a new checkout needs nothing else. Only a last line
of `SIGNOFF PASS` from `signoff` is a sign-off. `SIGNOFF OPEN` means that every failing item is on
the pending list, `signoff/pending`, which also names every part of the specification not built yet.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, runs the device sweeps, fits and sizes the core, and runs every testbench once at the typical corner |
| `make test` | runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core and the outputs with Magic from the sizing output into `build/gds/` |
| `make layout-png` | writes `doc/layout.png` from the drawn blocks with KLayout |
| `make crossings` | runs the short benches once at the crossings of the specification's ranges and writes `doc/crossings.md` (outside CI) |

To call `signoff` by hand, put `build/venv/bin` first on `PATH`, because the benches' measurement
scripts run as `python3`. `.ci/run` installs the system packages and runs `make test`.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | the four leaf schematics (`bias_ref`, `bias_mirror`, `core`, `outputs`) |
| `spice/` | `viobiq.spice`, the hand-written top level with wire-load estimates |
| `benches/` | ngspice testbenches, one for each figure group |
| `meas/` | the measurements that turn a bench's waveforms into figures |
| `sizing/` | device sweeps, fits and the sizing of the core from its parasitic transfer function |
| `layout/` | the Magic Tcl scripts of the core and the outputs, and the layout picture's script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the crossing corners and the stack rows, which `make crossings` runs outside CI |
| `tests/` | Python tests, planted faults (`tests/faults/`) and test inputs (`tests/cases/`) |
| `doc/` | the design review table and the design failures met so far |
