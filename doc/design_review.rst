==============================
KUNAR design review findings
==============================

The plan was reviewed before design work, and again later from the
specification and the plan alone. The table below keeps every finding with its
failing case, its severity, the fix in the design and the row, test or run that
covers it. Rows named here are ``signoff/kunar.toml`` rows unless another file
is given. Findings whose part is not built yet are also listed in
``signoff/pending``.

1. Findings of the first review
===============================

The following table holds the ten findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The SC CMFB drove the first-stage NMOS load gates, which makes the
       common-mode loop positive feedback at every corner.
     - high
     - The SC CMFB drives the second-stage PMOS loads (CMC). The first stage
       holds its own output common mode with a sensing pair that compares the
       average of its outputs with a replica level and steers its load gates.
       Resistive averaging was dropped because res_high_po is too low in sheet
       resistance for the megohms it needs.
     - ota1_cm_phase_margin, ota2_cm_phase_margin, ota3_cm_phase_margin (the
       loop benches break the CM loop at CMC and report -180 deg for a positive
       DC return ratio); cm_recovery.
   * - 2
     - Standard-threshold gates have a dead zone near 0.95 V at ss, 1.7 V,
       -40 C, so tracking, the Cf switch, the output short and the d = 0 short
       fail and distortion rises.
     - high
     - Every mid-rail switch is a low-threshold transmission gate. The d = 0
       code splits each side's Cs between VREFP and VREFN, so no DAC switch
       passes a mid-rail level. The stage-1 input gates were widened after the
       first sweep.
     - midrail_switch_ron_stage1 to _stage3, input_switch_ron,
       input_switch_flatness, sampling_hd3, dc_linearity at ss_cold.
   * - 3
     - VALID could mark codes that lost later decisions to an EN fall, or a
       first code taken less than 1 us after EN rose.
     - high
     - EN low clears the EN synchroniser, the wake-up counter and the valid
       pipeline asynchronously. A sample is marked valid once
       ceil(1 us x fclk) + 1 sampling edges have passed since EN rose, the two
       synchroniser edges included.
     - logic_bench (``tests/rtl/tb_kunar_logic.sv`` around the model, one
       build at 5 MHz with RATE low and 10 MHz with RATE high): EN falling at
       four phases of CLK, CLK stopping high and low 0, 1 and 2 edges after EN
       falls, restarts in both orders. ``tests/rtl/tb_kunar_digital.sv``
       (``make test-logic``) repeats the cases on fixed decisions.
   * - 4
     - fin = 2.401 MHz with 4096 points is not coherent, so an ideal quantizer
       reads 14.7 dB.
     - high
     - fin = 1967/4096 x fclk (983/4096 x fclk at 10 MS/s), rectangular window,
       signal on one bin.
     - ``tests/test_spectrum.py``: an ideal 8-bit quantized sine reads
       49.9 +/- 0.3 dB and non-coherent records are refused. The model bench
       (sndr, sndr_10msps) uses the same record.
   * - 5
     - Floating CMFB capacitors keep any charge through a long sleep, leaving
       90 mV to 150 mV of common-mode error at the first sample.
     - medium
     - PRE connects every CMFB capacitor across VCM and the PMOS bias node for
       the first three periods after EN. The sense plates leave the OTA outputs
       during the preset (see ``failures/mdac-preset-drives-ladder.rst``), and
       Cr is twice Cc so that the error left when the outputs return falls to a
       third each period (``failures/mdac-cmfb-wake-drift.rst``).
     - wakeup_negative_full_scale and wake_cmfb_common_mode, each with every
       CMFB node forced to 0 V and to VDD by .ic, at every corner.
   * - 6
     - With the true referral factor 1/(2 beta) a 3 mV OTA1 sigma fails the
       +/-12 mV row about half the time on 30 samples.
     - medium
     - OTA1 input pair of pfet_01v8, 24/1 um a side, for a sigma near 1.6 mV.
     - input_offset (30 samples, extracted stage 1). ``make offset-300``
       gave a sigma of 2.82 mV and 3 sigma about the mean from -8.03 mV to
       +8.89 mV over 300 samples (``records.rst``).
   * - 7
     - A single-pole settling budget leaves 0.42 % to 0.55 % error at
       ss, 1.7 V, 85 C with 60 deg of margin.
     - medium
     - OTA1 crosses unity loop gain at 27.7 MHz at ss_cold, 85 C with 77 deg of
       margin (ota1_loop), and its load includes (1 - beta) Cf and stage 2.
     - stage1_gain_error at every corner and at -40, 27 and 85 C; mdac1_gain
       also prints the error 60, 70 and 80 ns into amplify.
   * - 8
     - VCMI = 0.45 V leaves OTA1's tail 0.05 V to 0.10 V at ss_cold.
     - medium
     - VCMI comes from an open-loop replica of the input pair in kunar_bias
       and falls to 0.205 V at ss_cold, where the tail keeps 0.18 V above
       Vdsat (ota1_op).
     - ota1_tail_headroom, with the real bias block, and
       ota1_tail_headroom_mismatch (30 mismatch samples of ota1_op with
       kunar_bias at ss_cold and ff_hot, 3 sigma below the mean at least
       0.1 V). The CI run of commit 212e832 read 0.221 V at nominal (worst
       corner) and 0.133 V for 3 sigma below the mean.
   * - 9
     - A layout fault cannot be judged in a configuration of kind models.
     - medium
     - The stage-1 layout gets ``signoff/kunar_mdac1.toml`` of kind analog.
     - The planted fault mdac1_open_unit (one Cf unit of one side left
       unconnected in the layout script) is caught by lvs in
       ``signoff/kunar_mdac1.toml``; ota1_miller_cap patches the schematic and
       the drawing alike.
   * - 10
     - d_cosim draws no current, so the logic's leakage is missing from the
       power-down figure.
     - medium
     - The pd bench takes kunar_digital as sky130_fd_sc_hd cells on the
       kit's transistor models, synthesised by Yosys from the same RTL
       (``scripts/logic_cells.py``, run by ``make rtl``). The other benches
       keep d_cosim.
     - powerdown_current. A ``signoff sim`` run of pd at ff_hot on the
       schematic netlists read 0.0986 µA with the logic and 0.0829 µA
       without it. The transistor models give the logic about 16 nA, far
       below the 1.1 µA that the ff_100C_1v95 Liberty sums to.

2. Findings of the second review
================================

The second review worked two more cases through the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - Shorting only the OTA outputs leaves three quarters of the last residue
       on the Miller capacitors, and a gain bench that repeats one input hides
       the slow start.
     - high
     - Each OTA also shorts its first-stage outputs during the sampling phase.
     - stage1_gain_error: mdac1_gain alternates +0.78 V and -0.78 V from sample
       to sample and measures each pair after a reversal.
   * - 12
     - After EN falls the second-stage gates can float at their operating
       levels and keep the OTAs conducting, and a pd bench that starts asleep
       never sees it.
     - high
     - In power-down each OTA clamps its PMOS load gates to VDD and its
       second-stage NMOS gates to VSS.
     - powerdown_current: pd converts for ten periods, then EN falls, the
       clock stops, and the current is averaged 4 us to 6 us later.

3. Findings of the review of the first landed circuit
====================================================

The converter that first converted on transistors was reviewed from its
netlists, benches and measurements. The following table holds those findings
and what answers each in this build. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - The wake-up sample sat at code 180, where the stage-1 residue is only
       -0.14 V, so a stage 1 still waking could hide 8 % of gain error.
     - medium
     - adc_dc takes its wake sample at code 252 (stage-1 residue +0.756 V)
       and wake_cmfb holds code 3 (-0.756 V), each against a settled sample
       of the same input.
     - wakeup (adc_dc) and wakeup_negative_full_scale (wake_cmfb, with every
       CMFB node forced to 0 V and to VDD), at every corner.
   * - 14
     - The first-stage common-mode loop of each OTA was broken in no bench, and
       OTA1's control-diode pole sat inside its crossover.
     - high
     - The loop benches break it between VGD and VGL. The loop has one
       right-half-plane pole with VGL held (the floating summing nodes close a
       positive loop), so the margin comes from the Nyquist test with that
       pole declared. OTA1's control diode is now two fingers and its mirror
       four, which moves the pole from 13 MHz to about 25 MHz.
     - ota1_vg_phase_margin, ota2_vg_phase_margin, ota3_vg_phase_margin
       (at least 45 deg at every corner and -40, 27 and 85 C);
       ``tests/test_loop_margin.py``.
   * - 15
     - The loop benches fed IB and VCMI from ideal sources.
     - medium
     - Each loop bench instantiates kunar_bias, with its other outputs on
       OTA-like diodes.
     - The phase margin rows of every OTA.
   * - 16
     - Bias and ladder start-up were benched without the preset's load.
     - medium
     - bias_startup and refladder carry the clock generator and six MDACs
       through the preset, and read each OTA's bias current through a copy
       of its diode on the IB node. The rows miss: the IB nodes slew 1.2 V
       onto the preset's 1.15 pF each, and the fall couples into T09 through
       1.9 pF. The converter's own wake-up rows hold at every corner.
     - bias_preset_error and ladder_preset_error, listed as measured misses
       in ``signoff/pending``.
   * - 17
     - cm_recovery read stages 3 to 6 after the force, so a stage held at
       1.2 V read 0 mV.
     - medium
     - Each stage is read at its own amplify ends before, one phase after and
       long after the force, and the settled level is bounded against 0.9 V.
     - cm_recovery, cm_settled; ``tests/test_cm_recovery.py`` holds a stage
       at 1.2 V and fails the row.
   * - 18
     - The VALID wake count is fixed when the logic is built.
     - medium
     - A RATE input selects a wake count of 5 sampling edges for 5 MS/s or
       10 for 10 MS/s.
     - logic_bench runs one build of the logic at both clocks, RATE driven
       by the bench.
   * - 19
     - The staircase outran its time-out under a full CI load.
     - high
     - Every transient deck selects KLU, and the converter decks bound the
       step at 5 ns. ngspice's statistics showed 83 % of the accepted points
       within 5 ns of a clock edge, where the clock generator, switches and
       comparators move; the step bound had held the settled parts of each
       phase at 0.5 ns. The staircase fell from 19,407 to 10,801 accepted
       points at tt with equal codes and power within 0.01 %.
     - The README's table of bench runs and CPU time.
   * - 20
     - Six design decks were run by no configuration.
     - low
     - clockgen, comparator and refladder are judged with rows of their own;
       the stage transient decks are removed.
     - clock_gap_min, clock_gap_max, clock_early_lead, comparator_delay,
       ladder_preset_error.
   * - 21
     - Stage 2 was seen holding its output common mode 100 mV low at ss_cold.
     - high
     - The 100 mV did not appear in this build's runs. Stages 1 and 2 sat
       27 mV to 32 mV low and stages 3 to 6 about 8 mV high at ss_cold,
       because the split-gate tail of OTA1 and OTA2 gave too little current
       and unbalanced the first-stage common-mode pair
       (``failures/ota-first-stage-level.rst``). XMST is 0.9 um wide now, and
       the worst stage reads 17 mV at ss_cold.
     - output_common_mode (adc_dc, every stage at the end of every amplify
       phase of the staircase, at most 30 mV from 0.9 V at every corner);
       cm_settled.
   * - 22
     - The redundancy was shown on no transistor run.
     - high
     - A bench-only copy of the top level moves both thresholds of stages 1
       and 2 by 150 mV, spreads stage 3's and squeezes stage 4's by 100 mV,
       in both signs. The review's own case (stages 1 to 3 at -150, +150 and
       -100 mV, code 180 held through a whole staircase run at tt) gave every
       code exact in this build. No mechanism was found to mend.
     - redundancy (tt, eight inputs, both signs, in CI); ``make
       redundancy-record`` (ss_cold, the 16 staircase inputs and both
       extremes), recorded in ``records.rst``.
   * - 23
     - The whole CI could not hold the work ahead.
     - high
     - Each bench's runs and CPU time are tabled in the README. New cases run
       inside existing runs where they fit, and long sweeps are make targets.
     - The README's table and the CI time of each landing.
   * - 24
     - The first-stage loop could be broken only outside the product cell.
     - medium
     - Each OTA brings out VGD and VGL as a pair of ports that its MDAC joins,
       so the loop bench breaks the loop on the drawn OTA1 too.
     - ota1_vg_phase_margin on the extracted OTA1.
   * - 25
     - A model fed one gain would not see distortion.
     - medium
     - The model bench fits each stage's input gain, DAC gain, cubic term and
       offset to residues of a transistor run of stages 1 to 3 on the
       2.4 MHz sine, takes stage 1's held third harmonic from the same run,
       and saturates residues at the OTA's swing.
     - ``tests/test_model.py``: -45 dBc HD3 planted in stage 1 reads below
       47 dB and a stage-2 gain of 3 reads low without a crash; the planted
       fault mdac2_feedback_cap is caught by sndr.

4. Findings of the review of the landed specification
=====================================================

The converter that met every part of the specification was reviewed again
from its runs. The following table holds those findings and what answers
each in this build. Findings 31 and 33 came with the drawing of stages 2 to
6 and the comparator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 26
     - With every sub-ADC threshold moved 180 mV at ss_cold, inputs at codes
       24, 56 and 88 read one code high, and at 10 MS/s and ff_hot input 72
       read 73: the flash took a stage-6 residue of about -430 mV to -500 mV
       for one above -0.4 V.
     - high
     - The comparators decide within 0.3 ns of their clock edge, well before
       stage 6 lets go. The cause is their own kickback, which pulled the
       soft stage-6 output 45 mV in common mode and toward zero, and moved the
       outer thresholds about 100 mV out at ss_cold. Each flash comparator
       input, residue and tap alike, now sits on its own 31 fF behind its own
       40 kohm, so the signal and threshold gates take equal kicks
       (``failures/flash-kickback-common-mode.rst``). The sub-ADCs keep
       direct inputs, because the redundancy absorbs their share, -19 mV to
       +32 mV in the flash_race runs (``records.rst``, section 7).
     - flash_race (12 levels 60 mV and 150 mV either side of -0.4 V, 0 and
       +0.4 V, at most 0 misreads) and flash_decision_margin at every
       corner; redundancy with stages 5 and 6 moved, so that stage 6's
       residue leaves +/-0.4 V at both signs; dc_linearity_10msps.
   * - 27
     - The model's noise did nothing: 5 mV rms on stage 1 of the ideal
       figures read 49.495 dB for every seed, against about 44.8 dB from the
       closed form.
     - high
     - Verilator's localize pass made the generator state, passed as an
       inout argument, a local reset to zero at every edge. The stage and
       flash now step their state in plain assignments
       (``failures/model-noise-localized.rst``). The ideal figures with
       5 mV read 44.75 dB against 44.77 dB from the closed form.
     - ``tests/test_model_noise.py``: noise alone within 0.3 dB of the
       closed form on stages 1 and 2, codes changing with the seed, and the
       model's codes equal to a Python reckoning of the stage equations over
       a full sine.
   * - 28
     - The gain bench could not see the capacitor ratio, and stage 3's Cf of
       one 5.44 um unit against Cs of 3.80 um half units moved the ratio with
       the corner: a DAC step error of 1.62 % at ff_hot.
     - high
     - Stage 3 takes Cf from two half units, the unit of its Cs halves
       (``failures/mdac3-array-unit-size.rst``), and reads 0.060 % there.
       The gain benches now also step the input 50 mV either side of each
       sub-ADC threshold and read the DAC step. That showed the drawn
       stage 1 at 0.438 % at ff_hot, from gate and decision lines coupled
       into the summing nodes and an unbalanced N side. The summing trunks
       are now shielded and the end units trimmed, and the worst point reads
       0.068 % (``failures/mdac1-layout-dac-step.rst``).
     - stage1_dac_step at every corner and temperature; stage2_gain_error
       and stage3_gain_error, each the worse of the full-scale pair and the
       DAC step.
   * - 29
     - No row bounded the gain of stages 2 to 6, and the model bench fitted
       stage 2's input gain at 1.981.
     - medium
     - mdac2_gain and mdac3_gain run each stage with its clocks, bias,
       ladder and sub-ADC, loaded by its next stage. Stage 2 reads at most
       0.129 % and stage 3 at most 0.060 % on the schematic. The 1.981 came
       from the model bench reading each residue at the next stage's early
       edge, inside its kick. It now reads 1 ns ahead, as the gain benches
       do, and fits 1.9993 at tt.
     - stage2_gain_error (at most 0.8 %) and stage3_gain_error (at most
       1.6 %) at three corners; the fault mdac2_feedback_cap_gain;
       ``tests/test_model_bench.py`` on the read instant.
   * - 30
     - The datasheet's Source column said "transistors" where a figure must
       name its netlist, and signoff's table of a models configuration says
       "on the schematic" whatever ran.
     - low
     - The datasheet generator reads the cells.spice of each row's runs and
       names the blocks that ran extracted. The README's results table names
       its sources the same way.
     - ``tests/test_datasheet.py``.
   * - 31
     - The stage-2 planted fault patched only the schematic, so once stage 2
       is drawn the model bench would simulate the unpatched extraction, or
       the patched schematic would no longer match the layout.
     - high
     - ``mdac2_feedback_cap.patch`` leaves out XCFP2 and XCFN2 in the
       schematic without wire loads and draws the same two Cf units with
       both plates on VSS, like the dummies, so the patched pair still
       matches in LVS. Both fault entries rebuild the layout
       (``build = "make layout"``).
     - The fault mdac2_feedback_cap fails sndr in ``signoff/kunar.toml``, and
       mdac2_feedback_cap_gain fails stage2_gain_error in
       ``signoff/kunar_mdac2.toml``, both on the patched extraction.
   * - 32
     - A mend of the race trades against the comparator clock skew and the
       amplify window, which no row judged, and the clock bench's lumped
       loads read the gap 0.3 ns to 0.4 ns long.
     - medium
     - The clock generator is unchanged, because the race was not a late
       decision. Its bench now carries the converter's MDACs, sub-ADCs and
       flash as loads.
     - clock_comparator_skew (at most 1 ns) and clock_amplify_window (at
       least 92 ns) at every corner, beside the gap and lead rows;
       flash_race at the flash's own input common mode and clock load.
   * - 33
     - The extracted signal path may overrun the CI budget.
     - medium
     - An extracted staircase at tt took 1261 CPU-seconds for its two
       points against 826 s on the schematics (1.53 times), because Magic
       gives every finger and dummy its own device and every net its
       capacitance. The stage gain rows and the comparator rows run in their
       own configurations, which run beside kunar.toml. The own rows that no
       corner but one or two sets run there alone, each with its reason and
       figures in its row; the wake-up rows at tt and ff_hot and the 10 MS/s
       staircase at tt and ff_hot are make targets (``make
       wake-cmfb-record``, ``make staircase-10msps-record``), whose runs on
       the tree of commit ac669a1 met both rows (``records.rst``, sections
       10 and 11).
       The drawn cells' configurations take two cores each, and the longest
       own runs stand first. The CI run of commit 86abf3f took 34.4 minutes
       and 208 CPU-minutes; that of commit ac669a1, with these changes, 25.4
       minutes and 170.6 CPU-minutes.
     - The README's run table, from the CI run named there.
   * - 34
     - At 10 MS/s the preset lasts 300 ns, while IB1 needs about 300 ns to
       slew at ss_cold.
     - medium
     - The CMFB wake-up at 10 MS/s with every CMFB node forced to 0 V or to
       VDD reads its first sample at its settled code at ss_cold and ff_hot,
       with 1.7 mV of common-mode error at worst (``records.rst``,
       section 5), so PRE is still timed by the clock alone.
     - make wake-10msps-record; dc_linearity_10msps and wakeup_10msps at
       ss_cold, and make staircase-10msps-record at tt and ff_hot.
   * - 35
     - The datasheet gave the stage-1 gain error as 0.0046 % typical, an
       unsettled input read.
     - low
     - Typ from kunar_mdac1.toml (0.096 %, extracted stage 1, CI run of
       commit ac669a1); Min withdrawn.
     - ``tests/test_datasheet.py``.

5. Changes made in the build
============================

The build changed the plan where a simulation showed it wrong or a check could
not be made otherwise.

- Each OTA is a cell of its own (kunar_ota1, kunar_ota2, kunar_ota3), listed in
  the configuration and instantiated by its MDAC, because signoff keeps one
  subcircuit a cell file and the loop benches must break the loop at the OTA
  input.
- Every standard-threshold PMOS runs at L = 0.18 um, because at L = 0.15 um the
  clock buffers alone leaked 3.6 uA at ff_hot
  (``failures/leakage-minimum-length-pmos.rst``).
- The CMFB preset opens the sense plates from the OTA outputs, because tying the
  outputs to VCM let six OTAs pull the ladder taps to 1.6 V.
- The stage-1 input gates are 20 % wider, in 3.9 um fingers, because the
  drawn gates, simulated finger by finger, spread 217 ohm against the 200 ohm
  bound at ss_cold where the schematic's single wide devices had read 190 ohm.
- Every nulling resistor is res_high_po at 1.41 um, a width the kit models,
  with its length set for the same resistance.
- The gain bench of ``signoff/kunar_mdac1.toml`` lists only the drawn cells
  and includes the other blocks as schematics, as they stand in the
  converter, so the row is judged on the extracted stage 1 with its real
  neighbours.
- The preset counter of kunar_clockgen is clocked by the early phases, the
  masters on phase 2 and the slaves on phase 1, because clocked from the two
  inverters of the CLK buffer it could shift two places on one edge and end
  PRE a period early (``failures/clockgen-counter-race.rst``). The preset
  rows now read 1 ns ahead of the CLK rise that ends PRE.
- In the drawn stage 1 the bottom plates of the CMFB refresh capacitors no
  longer run beside REF and PARB, and IB no longer runs beside PSB above
  OTA1. Both couplings left charge that the refresh turned into a common-mode
  shift, so stage 1 read 34.7 mV at ff_hot on the extracted layout and now
  reads 14.7 mV, with -25.0 mV at ss_cold
  (``failures/mdac1-layout-common-mode.rst``).
- cm_recovery bounds its step at 5 ns as the other converter decks do and
  reads each level at a point, not as a 1 ns average, which needs no point
  inside the window; its ff_hot run took 265 CPU-seconds on a fully loaded
  machine, where the CI run of commit 212e832 had taken 456 s.
- sampling_hd3 is judged at ss_cold alone, with its reason in the row: the
  figure is set by the input gates' on-resistance, and the other corners
  read more than 20 dB below the limit. Its step is bounded at 5 ns, which
  halves its run (13 minutes, nearly alone, in the CI run of commit 0a5e8b5;
  6.0 minutes under full load in that of 9d589e5) and moved the figure from
  -65.13 dBc to -65.70 dBc at ss_cold.
- The model's block figures come from one transistor run of stages 1 to 3
  in a pipeline, not from separate MDAC benches at chosen residues. Stage 1
  takes the 2.4 MHz sine and each later stage takes the residue of the one
  before it, so every stage is fitted over residues spread across its range,
  on the load of its real successor, and read at the edge on which that
  successor samples. Twenty-five held samples after 1.2 us of wake-up fit gain,
  DAC gain, cubic term and offset by least squares, and a sine fit at the
  known frequency takes the held third harmonic, where a coherent record of
  the held charge would need 64 periods. At 5 MS/s the samples alternate in
  sign under an envelope that beats at fclk/50, so 25 of them take stage 1
  through every level from 0 to full scale; 16 had left out the middle
  decision. The run takes about 1.5 minutes alone at tt. Stages 4 to 6 take stage 3's figures, because they are the same
  cell on the same load.

- The signal path is drawn: ``kunar_comparator`` (17.80 by 34.76 um),
  ``kunar_mdac2`` with ``kunar_ota2`` and ``kunar_mdac3`` with ``kunar_ota3``
  (areas in the datasheet, section 7), by the scripts of stage 1 with a
  table of sizes for each stage, and by ``layout/kunar_comparator.py``.
  Each has its own configuration of kind analog
  (``signoff/kunar_comparator.toml``, ``signoff/kunar_mdac2.toml``,
  ``signoff/kunar_mdac3.toml``) for DRC, LVS, extraction and its own rows:
  the comparator's decision time and offset sigma, and the stage gain
  rows, which moved there from ``signoff/kunar.toml``. In
  ``signoff/kunar.toml`` every drawn cell has its layout key, and the
  schematics of stages 2 and 3 lost their estimated wire loads.
- The first drawing of stage 3 raised the output common mode of stages 3
  to 6 by 35 mV to 50 mV, because the refresh bottom plates carried about
  as much wiring as the 62.5 fF refresh capacitor
  (``failures/mdac3-layout-cmfb-trunks.rst``). The CMFB capacitors of
  stages 2 and 3 now sit in an array of their own beside the CMFB
  switches, each stage-3 refresh capacitor has two units, and each bottom
  plate runs between CMC and the other side's refresh top plate. OTA3's CMC
  loads are 7 % narrower, which centres stages 3 to 6 (cm_recovery at
  ff_hot, cm_step 0.3: stages 3 to 6 at 18.7 mV to 22.4 mV, against 26.4 mV
  to 30.3 mV before; ``signoff sim`` on the tree of commit 4821636).
- Against the extracted next stage and the doubled refresh units OTA3 kept
  only 54 to 57 deg of phase margin. Its Miller capacitors are now
  0.125 pF with 8.01 kohm nulling resistors (61.95 deg at ff_hot, -40 C,
  63.4 deg at tt and 63.6 deg at ss_cold, extracted).
- The first comparator drawing decided at 1 mV in 2.87 ns at ss_cold, three
  times the schematic's, because OA and OB carried 16.7 fF of wiring. The
  latch is now one compact block about the axis (1.46 ns at ss_cold,
  ``failures/comparator-layout-slow-regeneration.rst``).
- The model draws every comparator offset, sub-ADC and flash alike, from a
  Gaussian with the sigma of 30 mismatch samples of the extracted
  comparator at ff_hot (``records/comparator_offset.txt``), where it drew
  them within +/-30 mV before.
- The own rows that one or two corners set run at those corners only, each
  with its reason and the figures of the CI run of commit 668c54e in its
  row (finding 33).

6. Open findings of this build
==============================

The following are measured in this build and not yet mended. Each is listed
in ``signoff/pending`` with its figure where a row misses.

- OTA1's bias current and tap T09 are still slewing at the end of PRE
  (bias_preset_error, ladder_preset_error), worst at ss_cold and at the
  crossings with high resistors (``crossings.rst``). The wake-up rows, which
  read the converter's first sample 1 us after EN, hold at every corner and
  crossing.
- With the flash isolated, its outer thresholds still lie 28 mV to 58 mV
  out at ss_cold when stage 6's output common mode sits 16 mV to 27 mV low at
  the end of amplify, which it does for some residue patterns
  (``records.rst``, section 7). flash_race holds levels 60 mV from each
  threshold, so it passes there with little margin. A tighter stage-6
  common mode, or a flash threshold pair referred to the residue's own
  common mode, would close it.
- The model bench's fit of the extracted stage 1 leaves 1.16 mV rms of
  residue error at tt that its gain, DAC gain, cubic and offset terms do not
  hold, against 0.05 mV for stages 2 and 3 (``make model-figures`` on the
  tree of commit fdfdbb1). The model leaves that error out, so its SNDR may
  read high by up to about 0.4 dB if the error is random from sample to
  sample. Its cause is not yet found.
- With the signal path extracted, the 10 MS/s staircase at ss_cold reads
  codes off by one or two in a stage-3 pattern (1.933 LSB in the CI run of
  commit ac669a1, 1.001 LSB on earlier drawings,
  ``failures/stage3-10msps-ss-cold.rst``), where the schematics read every
  code exactly. Two changes of OTA3's compensation moved no code. The row
  dc_linearity_10msps is listed in ``signoff/pending``.
- Some margins are thin on the extracted path: OTA2's first-stage
  common-mode loop reads 47.3 deg at ff_hot, 85 C (at least 45 deg) and
  its phase margin 60.4 deg at ff_hot, -40 C (at least 60 deg); OTA3's
  phase margin reads 61.95 deg at ff_hot, -40 C; and stages 1 and 2 sit
  25.0 mV and 24.6 mV below 0.9 V at ss_cold in the staircase (at most
  30 mV, CI run of commit ac669a1). OTA2's CMC loads were widened by 14 %
  to centre stage 2, whose own CMFB array had left it 32.9 mV low there
  (CI run of commit 86abf3f).
- The schematic comparator driven at threshold 0 through 50 ohm, with both
  threshold gates on one node behind 10 ohm and no input isolation, repeated
  a first decision taken at +/-100 mV for inputs within about 16 mV of
  threshold (a copy of ``comparator_offset.sp`` so driven, ``signoff sim
  --schematic`` at tt, commit e5f5371). The extracted cell in the same copy
  and both netlists behind the flash's isolation showed no such memory. Its
  cause is not yet found.
