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
     - ``tests/rtl/tb_kunar_digital.sv`` (``make test-logic``) at 5 and 10 MHz:
       EN falling at four phases of CLK, CLK stopping high and low 0, 1 and 2
       edges after EN falls, restarts in both orders. The logic_bench row
       around the model is not built yet.
   * - 4
     - fin = 2.401 MHz with 4096 points is not coherent, so an ideal quantizer
       reads 14.7 dB.
     - high
     - fin = 1967/4096 x fclk (983/4096 x fclk at 10 MS/s), rectangular window,
       signal on one bin.
     - ``tests/test_spectrum.py``: an ideal 8-bit quantized sine reads
       49.9 +/- 0.3 dB and non-coherent records are refused. The model bench
       is not built yet.
   * - 5
     - Floating CMFB capacitors keep any charge through a long sleep, leaving
       90 mV to 150 mV of common-mode error at the first sample.
     - medium
     - PRE connects every CMFB capacitor across VCM and the PMOS bias node for
       the first three periods after EN. The sense plates leave the OTA outputs
       during the preset (see ``failures/mdac-preset-drives-ladder.rst``), and
       Cr is twice Cc so that the error left when the outputs return falls to a
       third each period (``failures/mdac-cmfb-wake-drift.rst``).
     - wake_cmfb_code and wake_cmfb_common_mode, each with every CMFB node
       forced to 0 V and to VDD by .ic, at every corner.
   * - 6
     - With the true referral factor 1/(2 beta) a 3 mV OTA1 sigma fails the
       +/-12 mV row about half the time on 30 samples.
     - medium
     - OTA1 input pair of pfet_01v8, 24/1 um a side, for a sigma near 1.6 mV.
     - input_offset (30 samples). The 300-sample run outside CI has not been
       run yet.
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
     - ota1_tail_headroom, with the real bias block.
   * - 9
     - A layout fault cannot be judged in a configuration of kind models.
     - medium
     - The stage-1 layout gets ``signoff/kunar_mdac1.toml`` of kind analog.
     - Not built yet; listed in ``signoff/pending``.
   * - 10
     - d_cosim draws no current, so the logic's leakage is missing from the
       power-down figure.
     - medium
     - The pd bench takes the gate-level logic once the flow exists.
     - Not built yet; listed in ``signoff/pending``. The pd figure is the
       analog core alone.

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

3. Changes made in the build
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
