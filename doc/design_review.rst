Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the specification, the
plan and the locked limits, and worked each case by hand from the kit's model files; no circuit was
simulated for the review. Rows 1 to 11 changed the wiring of the core, so rows 12 to 14 come from a
second reading of the changed plan. Rows 15 and 16 come from a later reading of the bench
definitions. Rows 17 to 23 come from a review of the first circuit (its netlists, operating points
at the corners and crossings, waveforms, and AC runs from the supply and for noise, all on the
schematic), and rows 24 to 28 from an independent reading of the plan revised after it. Rows 29
to 31 come from a review of the drawn circuit, whose core and outputs were extracted again with
resistance, rows 32 to 34 from a review of the reference and the bias mirror at the hot
crossings before they were drawn, rows 35 to 39 from runs of the Verilog-A model against the
extracted circuit in cases that its bench never fitted, and row 40 from a run of the power-down
case with EN held low above 0 V. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - With M2 as a diode at B, V(B) sat within about 10 mV of threshold and the BP copy ran at
       gm/Id of 20 to 35 /V. 7 mV of vB at f0 gave -27 dBc of HD2 at tt and -24 dBc at slow.
     - blocks the design
     - M2 is common gate, and the BP copy shares its gate and source, so the current at B divides
       by geometry alone.
     - ``thd`` at every corner
   * - 2
     - f0 at fast and -40 C came to 1.21 times tt. R falls to 0.852 x 0.9715 of tt, and the plan
       had counted on a change of Cox that the models do not have.
     - misses a row
     - f0 is budgeted as 1/R. The reference resistor uses 0.35 um ``res_high_po`` strips, whose
       shared poly CD moves R against the sheet resistance at the corners.
     - ``ac`` at -40, 27 and 85 C (rows ``bp_f0_high``, ``bp_f0_low`` and their goals), the sizing
       report at fast -40 C and slow 85 C
   * - 3
     - The THD rule was set at tt, but the constant-gm loop cuts the currents to 0.61 to 0.67 of tt
       at slow and -40 C, which leaves -34 to -36 dBc.
     - misses a row
     - The rule holds at slow: I(M1) is at least 12 times the input peak there.
     - ``thd`` at slow; the crossing runs (pending)
   * - 4
     - No budget covered f0 mismatch. With 2.1% of gm error from the reference offset, sigma(f0)
       came to 2.3 to 2.9% and the lowest of 30 samples fell to 132 to 134 MHz.
     - misses a row
     - Target 150 MHz +/- 4% at tt and sigma(f0) at most 1.5%. The reference pair and its mirrors
       are sized for 0.8 mV of offset sigma.
     - ``ac`` over 30 mismatch samples (rows ``bp_f0_mismatch``, ``f0_sigma``)
   * - 5
     - A replica line one diode and one gate-source drop above VSS left its pfet in triode at slow,
       and 13 mV of replica error cost 3 dB of BP gain.
     - misses a row
     - Every current is set by MB1, MB2 and the copy ratio k, and VG2 only moves V(B). VG2 and VC2
       stay 0.2 V below VDD at slow.
     - ``function`` at every corner; the crossing runs (pending)
   * - 6
     - The output cascodes needed 0.75 V at the pin, but a plain ``pfet_01v8`` diode load held the
       pins at 0.2 to 0.6 V.
     - misses a row
     - The standard load is a ``pfet_01v8_lvt`` diode (W = 20 um, L = 0.5 um), and each output
       cascode takes the line of its own side (VC1 or VC2).
     - ``function`` and ``thd``, which carry the standard load
   * - 7
     - The outputs drew 175 to 190 uA against a 140 uA line, 713 to 738 uW in all.
     - weakens margin
     - The budget was rewritten from the new DC relations, 390 uA or about 700 uW at tt.
     - ``power``
   * - 8
     - A model built from the gm of A and B put f0 14% high or 48% low, because gB is 1.2 to 1.4
       times the path transconductance.
     - misses a row
     - The model takes gm1, gs2, gB, C1 and C2 from block benches and uses the full denominator.
     - ``model`` (pending)
   * - 9
     - A dead reference gave a quiet supply and a flat BP output, which passed ``power`` and let
       ``wake`` count every cycle as settled. A start-up branch that never turned off still passed.
     - weakens benches
     - Every bench prints its figures only while the reference current is within 20% of its design
       value, and a transient bench only while its BP amplitude is within 3 dB of its own AC gain.
       ``startup`` prints ``kick_pct``, held to 1% by the row ``startup_off``.
     - ``startup``, ``wake``, ``power``; the planted fault ``startup_open``
   * - 10
     - With IN tied to VSS in power-down, the mixer's 20 kohm drew 21 uA through the parking
       switch, and ``pd`` did not count it.
     - weakens a bench
     - IN is left at the mixer's level with EN low, and ``pd`` adds the source's current.
     - ``pd`` at fast
   * - 11
     - The stability row started at 3 f0, where a biquad with Q = 0.7 is already at -6.5 dB.
     - would fail a good design
     - ``hf_peak_db`` starts at 5 f0, where Q = 0.7 gives -10.9 dB.
     - ``ac`` (row ``hf_peaking``); ``test_high_frequency_peak_of_a_bandpass``
   * - 12
     - Node A sits at VGS(M1) and must hold M1, M1C, M2 and M2C in saturation. At fast and 85 C
       the stack was 0.11 V short.
     - blocks the design at 85 C
     - The sizing code checks VGS(M1) against the four VDSsat plus 40 mV each at 85 C, which puts
       M2 and the cascodes in moderate inversion. M2 and its copy become pfets if that fails.
     - ``ac`` and ``function`` at fast and 85 C; the sizing report
   * - 13
     - The Cgs of M2 and its copy ties B to VG2. Driven from 10 kohm, VG2 made a third node and
       raised Q from 1.0 to 1.36.
     - misses a row
     - VG2 is held under 5% of the pair's impedance at f0 by a gate-capacitor device in the core,
       and the sizing code's transfer function carries VG2 and the cascode source nodes.
     - ``ac`` at every corner and temperature; ``wake`` at slow
   * - 14
     - The common-gate pair bends vB on its own curve: -41.5 dBc from the pair and -48.3 dBc from
       M1 at tt, -37.1 dBc in all at slow.
     - weakens margin
     - THD is budgeted on both conversions, with 150 uA in the pair.
     - ``thd`` at slow; the sizing report's HD2 lines
   * - 15
     - ``wake`` took the end of its own run as steady state. A gate line with a 1.75 us tail leaves
       BP 1 dB low at 1.5 us, and a run ending there reported 900 ns.
     - weakens a bench
     - The steady amplitude comes from a copy of the circuit enabled throughout, with the same drive
       at the same corner, and the run goes on for 2 us after EN rises. The copy must itself be
       flat within 0.1 dB over its last 20 cycles.
     - ``wake``; ``test_envelope_of_a_slow_tail``, ``test_settled_run_must_be_flat``
   * - 16
     - ``pd`` added signed currents, so supply current leaving through IN into the mixer cancelled
       out. 1.26 uA from VDD, of which 0.36 uA left through IN, read as 0.90 uA.
     - weakens a bench
     - ``i_ua`` is the magnitude of the mean VDD current plus the magnitude of the mean source
       current.
     - ``pd``; ``test_powerdown_current_adds_magnitudes``
   * - 17
     - CB's gate sat on VDD, so 1 mV of supply ripple at f0 came out of BP as the equal of 1.17 uA
       of input current at tt, a quarter of full scale.
     - weakens the product (no row)
     - Every node capacitor returns to VSS. CB is a ``pfet_01v8`` in accumulation, with its gate on
       B and its own well and both diffusions on VSS.
     - ``supply`` at every corner (project row ``supply_ripple``, 0.3 uA per mV at most); the
       crossing runs
   * - 18
     - ``make`` on a fresh clone stopped at ``import scipy``, because only ``.ci/run`` installed the
       Python packages.
     - blocks a new user
     - ``make`` creates ``build/venv`` from ``requirements.txt`` and puts it first on ``PATH``.
     - ``.ci/run``, which installs only system packages, on a clean clone
   * - 19
     - M1C sat 30 mV from triode at tt, 15 mV at slow and 5 mV at ss with low R and C, 1.62 V and
       85 C.
     - weakens margin
     - Each half of the stack and each device is held on its own (row 25).
     - ``stack`` in ``make crossings`` (rows ``stack_*``); the sizing report
   * - 20
     - THD was -37.2 dBc at slow, 2.2 dB inside the limit on the schematic, and -36.2 dBc at ff with
       high R and C, 1.62 V and -40 C.
     - weakens margin
     - Budgeted at -38 dBc at the worst corner or crossing (row 26).
     - ``thd`` on the extracted layout; ``make crossings``
   * - 21
     - f0 moved 3.5 to 6.5% from 1.62 to 1.98 V at one corner and temperature, more than the
       reference current's 2.4 to 4.3%, against 2% of room at the high corner.
     - weakens margin
     - The supply entered mostly through the drains of the reference's K side and the VPB line's
       nfet sink. The K side is cascoded on a low-threshold pfet mirror, and the sink is now a copy
       of the reference's own unit on its gate (VBN). What remains is 2.4% at tt.
     - ``ac`` at every corner; f0 against VDD at tt in ``doc/crossings.md``
   * - 22
     - f0 sigma was 2.13% against the 2% stretch row, and the reference current alone gave 2.0%.
     - misses a stretch row
     - The reference's matched nfets grew from 10/4 to 14/5.6 um, with degenerated 30/6 um mirror
       pfets.
     - ``ac`` over 30 mismatch samples (row ``f0_sigma``)
   * - 23
     - The leaf schematics were grids of devices joined by net labels and read as netlists.
     - weakens review
     - ``bias_ref`` is drawn as a circuit. The generated leaves (``core``, ``outputs``,
       ``bias_mirror``) are still grids; drawing them as circuits is open.
     - read at review
   * - 24
     - The sizing fits (Cgs and Cgd in saturation) could not see an accumulation device on B, whose
       capacitance is almost all Cgb. Read through them, a core sized to 150 MHz ran near 112 MHz.
     - misses a row if followed
     - Each capacitor device is its own table of capacitance against node voltage at every sweep
       corner, and M2, its copy and the cascodes are solved at their own source voltages.
     - ``tests/test_sizing_caps.py``; ``ac`` at tt
   * - 25
     - The sum rule for the stack under A passed while M1C was 15 to 30 mV from triode, because V(B)
       splits the stack.
     - weakens margin
     - V(B) holds 80 mV over VDSsat(M1) + VDSsat(M1C), and V(A) - V(B) 80 mV over VDSsat(M2) +
       VDSsat(M2C), with 40 mV for each device, at every corner and crossing. VG2 lifts V(B).
     - ``stack`` in ``make crossings``; the sizing report
   * - 26
     - The THD budget did not close on its own numbers, and named no crossing. With m = 1 each uA in
       the pair costs 2 uA of supply.
     - weakens margin
     - The LP copy is m = 0.75 (three of M1's four units), which pays for 30.5 uA in MB1.
     - ``thd`` at every corner; ``make crossings``
   * - 27
     - Nodes A and B span the core and the outputs, whose joining wires the top level only
       estimated. 4 to 9 fF on A is 0.8 to 1.6% of f0, missing from rows bound on the extracted layout.
     - weakens a bench
     - The core and the outputs are one drawn block, ``filter``, so A and B lie wholly inside it
       and the top level carries no load on them. The sizing code carries the block's extracted
       wiring (31.3 fF on A and 74.9 fF on B at tt).
     - ``ac`` and ``thd`` on the extracted layout; ``copy_ratios``
   * - 28
     - The noise figure's band was not defined, and the output density is far from flat.
     - weakens a record
     - The band (f0/1.6 to 1.6 f0) and the rms signal are stated in the plan.
     - the noise record, not built yet
   * - 29
     - Extracted with resistance, the drawn core and outputs ran f0 9.8% lower at tt, under the
       135 MHz floor, with Q 0.93 against 1.01 and LP 6.5% higher. M1's sources saw 22 ohm of VSS,
       and the cascode source node d1 63 ohm.
     - misses a row on the real layout
     - Each cascode stands over its units with short straps, sources sit on wide straps tied at
       one point, and B is a wide plate. A recorded resistance run bounds f0 and Q at 1%, the gains
       at 0.2 dB and every DC drop at 2 mV. On the filter block the wiring alone moves f0 by 1.3%;
       the resistors that Magic puts at device terminals take the whole network to 4.9%, which
       stays open on ``signoff/pending``.
     - ``make rc``, ``doc/rc.md``
   * - 30
     - The layout code was a general placer and channel router, which ran d1, d2, dbp and dlp
       across a whole channel and back, about 50 um and 30 to 40 fF each, with 12 mV of drop on d1.
     - weakens margin
     - ``layout/filter.tcl`` places each device and draws each net of this circuit, and
       ``layout/draw.tcl`` holds drawing helpers only. d1 now carries 22.5 fF and d2 17.3 fF.
     - read at review; ``make rc``
   * - 31
     - The copy ratios were set across two cells. The copies sat about 23 um from M2 and M1, and
       the LP ratio moves 0.8% for each mV of VSS between M1 and its copy.
     - weakens a row (gain error)
     - The BP copy's ten units, M2's two, the LP copy's three and M1's four share one centroid in
       one mirror-symmetric row, with a dummy at each end of it and of the middle cluster.
     - ``copy_ratios`` on the drawn block; ``function``; the gains in ``make rc``
   * - 32
     - Wake-up took 458 ns at ss with high R and C, 1.62 V and 85 C, a crossing that no run covered,
       against the 400 ns that the documents stated. VC2 (about 120 kohm into 1.1 pF) settled
       last, 200 to 330 mV low when BP first came within 1 dB.
     - weakens margin; a wrong datasheet figure
     - The VC2 line carries 10 uA with half the resistor and three decoupling units (0.47 pF)
       instead of seven, so it slews and settles with the other lines. ``wake`` runs at every
       crossing in ``make crossings``, and that crossing was added.
     - ``wake``; ``make crossings``
   * - 33
     - The line sources MSC2 and MSG2 ran in triode at 85 C and 1.62 V: MSC2 40 mV under VDSsat at
       ss with high R and 130 mV at ss with low R, MSG2 65 mV.
     - weakens margin
     - The line sources and VBP's diode moved to L = 0.7 um at a twelfth of the old current per
       square, near weak inversion (VDSsat 0.12 V when hot), and the sizing code holds VC2 135 mV
       below VDD at ss with low R and 85 C. The stack's rows are held at every crossing.
     - ``stack_line_sources`` in ``crossings/crossings.toml``
   * - 34
     - EN drove the parking pfets directly, so EN from a 1.62 V buffer with VDD at 1.98 V left the
       reference 10% low and VC2 153 mV low.
     - weakens the interface
     - EN passes through two inverters on VDD inside the bias mirror. The first trips near 0.46
       VDD, so any high from 0.7 VDD up and any low under 0.3 VDD serve, and the second gives the
       reference and the VPB park a gate at VDD.
     - ``enable_level`` (EN from buffers on 1.62 V and on 0.7 VDD), ``enable_threshold``
   * - 35
     - The model's LP distortion was 28 dB too low (-80.7 against -53.1 dBc at 20 uA and f0/8),
       because M1 and the LP copy were linear in it. At f0/8 the loop forces M1's current to
       follow the input, so node A carries M1's curvature, and its slope reaches B through C1.
     - weakens the model
     - M1, the LP copy, M2 and the BP copy each follow their own drain law, fitted to a DC sweep
       of the open loop (the other node held) at the same corner and stretched to the slope that
       the AC bench reads at f0. The model's LP THD now lies within 0.6 dB of the circuit's.
     - ``model_lp_thd`` (5 and 20 uA at f0/8)
   * - 36
     - The pair's second-order term was held positive (+12800 /A against -8860 /A read from the
       pair's sweep) and its compression current, 60 uA, was fitted to the whole circuit's HD3,
       while M2 cuts off at 30 uA. At 150 uA the model's BP minimum was 6.5 uA against 43.8.
     - weakens the model
     - M2's drain law keeps its sign and cuts off at M2's own current. The whole circuit's THD is
       a comparison, not a fit. With static laws alone the model's BP THD was 3.4 dB low, because
       the BP cascode's pole slows as its current falls; that pole now goes as the current to a
       power read from the open loop driven by a sine on B at f0 (0.55 at tt).
     - ``model_bp_thd`` (5 and 20 uA at f0); ``doc/thd_amplitude.csv`` to 150 uA
   * - 37
     - The model woke in 192 ns against the circuit's 315 ns (tt) and 399 ns (slow), with one lag
       matched at 10% of BP's current and no start delay.
     - weakens the model
     - The enable waits for the reference's start, read from the circuit's own EN step (77 ns at
       tt), then follows one lag fitted to the circuit's wake-up to 1 dB in the same run.
     - ``model_wake``
   * - 38
     - The model's BP phase was 15 degrees ahead at f0, and the bench compared magnitudes only.
     - weakens the model
     - Each copy carries its cascode's pole, read from its phase against its drive in the open
       loop (258 ps for BP, 71 ps for LP at tt). The bench compares BP and LP in magnitude and
       phase from f0/10 to 3 f0.
     - ``model_bp_phase``, ``model_lp_phase``, ``model_bp_band``, ``model_lp_band``
   * - 39
     - The two-tone record kept only the larger IM2 product, the sum, while the difference product
       at 10 MHz falls in LP's passband (-70.7 dBc in the circuit against -86.0 in the model).
     - weakens a record
     - The record gives both IM2 products and both IM3 products, and LP's THD against amplitude.
     - ``make model-records``, ``doc/twotone.csv``
   * - 40
     - EN low was said to stop every branch, but at 0.3 VDD the first EN inverter conducts at
       fast and power-down fails.
     - a wrong datasheet condition
     - Power-down is given with EN at 0 V, as ``pd`` drives it.
     - ``pd`` at fast
