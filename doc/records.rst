=====================
KUNAR recorded runs
=====================

Some runs are too long for CI and are make targets instead. This document
records what each gave, with the command, the commit of the tree, what was
simulated, and the run time. The corner crossings have their own record in
``crossings.rst``.

1. Input offset over 300 mismatch samples
=========================================

``make offset-300`` runs the bench of the input_offset row, ``mdac1_offset``,
at tt over 300 mismatch samples (``signoff sim signoff/kunar.toml mdac1_offset
--corner tt --samples 300``) and then ``scripts/sample_stats.py`` over the 300
sample logs. Stage 1 (kunar_mdac1 with kunar_ota1) is the layout extracted by
Magic with its capacitances; the bias block, clock generator, ladder, stage 2
and comparators are schematics. The draw is signoff's fixed seed, so the
first 30 samples are those of the input_offset row in CI.

The following table gives the result on the tree of commit 617ba0c. The standard deviation is the sample
one (n - 1), and the 3-sigma bounds are about the mean, as the row takes them.

======================================  ==============
Figure                                  Value
======================================  ==============
samples                                 300
mean                                    +0.43 mV
standard deviation                      2.82 mV
mean - 3 sigma                          -8.03 mV
mean + 3 sigma                          +8.89 mV
lowest sample                           -7.95 mV
highest sample (worst, sample 139)      +8.83 mV
limit (input_offset, 3 sigma)           within +/-12 mV
======================================  ==============

The row is met over 300 samples with 3.1 mV of margin, and every one of the
300 samples is inside +/-12 mV as well. The input_offset row in the CI run
of commit 212e832 read 10.60 mV over its 30 samples (a sample sigma of
3.52 mV); the first 30 samples of this run are the same values, sample for
sample, so the 30-sample figure sits at the high end of what 300 samples
give. The design review's first estimate
(finding 6) was a sigma near 1.6 mV from the input pair alone; the measured
2.82 mV also holds the mismatch of the switches, the capacitor array and
OTA1's second stage referred to the input. No sample failed to simulate.

The run took 33 minutes with five jobs at lower priority, while the crossing
runs used three more cores.

2. Redundancy at ss_cold
========================

``make redundancy-record`` runs the redundancy bench over the 16 staircase
inputs and both extremes (codes 3 and 252) at ss_cold, with the sub-ADC
thresholds moved in a bench-only copy of the top level
(``benches/kunar_analog_shifted.inc``, written by ``scripts/shifted_analog.py``)
by series sources on the comparator references: both thresholds of stages 1
and 5 moved by +150 mV and of stage 2 by -150 mV, stage 3's spread and
stage 4's squeezed by 100 mV each, and all of it again with every sign
reversed, while stage 6 is squeezed by 150 mV in both runs so that its
residue leaves +/-0.4 V and the flash decides beyond its outer thresholds
(``signoff sim signoff/kunar.toml redundancy_full --corner ss_cold --at
shift_sign=-1,1``). Stage 1 is the extracted layout; the other blocks are
schematics.

The following table gives the codes of both runs on the tree of commit
e7e9b24, read by ``scripts/redundancy.py full``.

==========  ================================================================================  ==================  ===============  ===================
Shift sign  Codes                                                                             Ideal-code error    End-point error  Stage-6 residue
==========  ================================================================================  ==================  ===============  ===================
-1          3 8 24 40 56 72 88 104 120 136 152 168 184 200 216 232 248 252                  0 LSB               0.002 LSB        -580.7 to +644.5 mV
+1          3 8 24 40 56 72 88 104 120 136 152 168 184 200 216 232 248 252                  0 LSB               0.002 LSB        -580.6 to +644.4 mV
==========  ================================================================================  ==================  ===============  ===================

Every one of the 18 codes is the ideal code of its input at both signs, the
same codes as with the thresholds in place: moving the thresholds of all six
stages by up to 150 mV costs nothing at ss_cold on transistors, and the
flash reads stage 6's residues beyond both of its outer thresholds right.
The end-point error is the staircase's deviation from its end-point line,
under the 1 LSB limit of dc_linearity. The two runs took 800 CPU-seconds
together (6.8 minutes on two cores, beside the crossing runs on five). The
record of commit 617ba0c, with stages 1 to 4 moved and the flash inputs
driven directly, had read the same codes.

3. Model linearity at tt
========================

``make model-linearity`` runs the real-number model (``model/``, built by
Verilator at 5 MS/s) through ``scripts/model_run.py linearity`` with the
block figures that the model bench fits at tt. ``make model-figures`` makes
that figures file (``build/records/model_tt_figures.txt``) with
``signoff sim signoff/kunar.toml model --corner tt``, whose transistor run
holds the extracted stage 1 and the schematic stages 2 and 3. The input is a
slow ramp from 2 LSB below to 2 LSB above full scale (+/-0.8 V differential)
at 64 samples per LSB, and DNL and INL follow from the hits of every code,
with INL taken from the end-point line. Every code's figures are written to
``build/records/model_linearity.csv``. Another figures file is given with
``make model-linearity FIGURES=file``.

The following table gives the result on the tree of commit fdfdbb1, with
the redrawn stage 1 and the model bench reading each residue 1 ns ahead of
the next stage's early phase, where the model bench read 49.22 dB SNDR at tt,
and the same ramp with the ideal figures of ``tests/cases/model_ideal.txt``
beside it.

======================================  ===============  ===============
Figure                                  tt block figures Ideal figures
======================================  ===============  ===============
worst DNL (codes 1 to 254)              0.141 LSB        0.000 LSB
worst INL (codes 1 to 254)              0.178 LSB        0.000 LSB
missing codes                           0                0
worst error against the ideal code      1 LSB            0 LSB
======================================  ===============  ===============

With ideal figures the model is an ideal 8-bit quantiser to within the
ramp's resolution of 1/64 LSB, which confirms the code mapping of the model
and the correction logic. The tt figures (stage-1 input gain 2.0007 and DAC
gain 1.0002, stage-2 input gain 1.9995, offsets, cubic terms and the noise of
each stage, 0.55 mV to 0.99 mV rms at the stage outputs) move some code edges
by a sixth of an LSB, and no code is missing. On the tree of commit 3aacffc,
with the first drawing of stage 1 (DAC gain 1.003) and stage 2 fitted at
1.981, the same ramp read a worst DNL of 0.282 LSB and INL of 0.279 LSB. Runs
before that commit held no noise at all
(``doc/failures/model-noise-localized.rst``). Each run took about 12
CPU-seconds, most of it the Verilator build.

4. Model comparator offset sweep
================================

``make model-offset-sweep`` runs ``scripts/model_offset_sweep.py`` on the
model with the tt block figures of section 3, on the tree of commit fdfdbb1.
The bound of the comparator offsets (``comparator_offset_v``, since renamed
``threshold_shift_v`` and drawn on top of the Gaussian offsets of section 9)
is stepped from
0 to 250 mV in 10 mV steps, and at each bound ten seeds (1 to 10) draw the
two offsets of every stage uniformly within +/-bound and the noise of every
sample. The flash offsets stay at the figures file's 30 mV. Each case runs the
slow ramp of section 3, for the worst error against the ideal code and the
missing codes, and a -0.5 dBFS sine at 1967/4096 of the 5 MHz clock, for the
SNDR. The 260 cases are written to ``build/records/model_offset_sweep.csv``,
and the plot ``doc/model_offset_sweep.png`` is generated by the same script.

The following table gives the lowest and mean SNDR, the largest code error and
the most missing codes over the ten seeds.

==============  ================  ================  ==================  =============
Offset bound    Lowest SNDR       Mean SNDR         Worst code error    Most missing
==============  ================  ================  ==================  =============
0 mV            49.05 dB          49.22 dB          1 LSB               0
100 mV          49.11 dB          49.21 dB          1 LSB               0
150 mV          49.10 dB          49.21 dB          1 LSB               0
200 mV          49.09 dB          49.20 dB          1 LSB               0
210 mV          49.08 dB          49.20 dB          1 LSB               0
220 mV          48.83 dB          49.15 dB          1 LSB               0
230 mV          48.30 dB          48.92 dB          2 LSB               1
240 mV          46.74 dB          48.41 dB          4 LSB               3
250 mV          44.59 dB          47.56 dB          5 LSB               7
==============  ================  ================  ==================  =============

Up to 220 mV the worst code error stays at the 1 LSB that the stage gain
errors give with no offset at all, and no code goes missing, as the 1.5-bit
redundancy predicts for offsets within a quarter of the 0.8 V reference.
The mean SNDR moves by 0.02 dB from 0 to 200 mV (0.10 dB with the stage
figures of commit 3aacffc, whose larger stage-1 and stage-2 gain errors a
moved threshold exposed more). Past 220 mV a residue leaves the next stage's
range, and the lowest seed loses 4.5 dB by 250 mV. At 0 mV the seeds differ
by their flash offsets and their noise; before commit 3aacffc the model added
no noise and read 49.03 dB (lowest) and 49.18 dB (mean) there. With the ideal figures of ``tests/cases/model_ideal.txt``, which
hold no noise, and flash offsets of 0, on the tree of commit adf5a8c, every
code was exact up to 200 mV at 49.49 dB, and the lowest seed read 49.43,
49.24, 48.58, 46.78 and 44.52 dB at 210 to 250 mV. The 260 cases took 38
CPU-seconds on one core.

5. CMFB wake-up at 10 MS/s
==========================

At 10 MS/s the clock generator's preset still lasts three clock periods,
because RATE reaches only the logic, so PRE ends 300 ns after EN where it ends
600 ns after EN at 5 MS/s. At ss_cold the IB1 node needs about 300 ns to slew
onto the preset's load. ``make wake-10msps-record`` runs the bench of the
wakeup_negative_full_scale and wake_cmfb_common_mode rows, ``wake_cmfb``, at
10 MS/s with RATE high, at ss_cold and ff_hot, with every CMFB capacitor
forced to 0 V and to VDD (``signoff sim signoff/kunar.toml wake_cmfb --corner
CORNER --at fclk=10e6 --at rate=1 --at cmfb_level=0,1``). The input is held
near code 3, the largest negative stage-1 residue, and the wake sample is the
sampling edge 1 us after EN (edge 10 of the 10 MHz clock). Its code is
compared with that of edge 13, and each stage's output common mode at the end
of its amplify phase with the same stage three samples later. Stage 1 is the
layout extracted by Magic with its capacitances, and every other block is its
schematic.

The following table gives the result, at ss_cold on the tree of commit
31aa592 and at ff_hot on that of commit 512d401, whose decks and scripts are
the same.

===========  ===========  =========  ============  ===========  ==========================
Corner       CMFB start   Wake code  Settled code  Wake error   Common-mode error (stage)
===========  ===========  =========  ============  ===========  ==========================
ss_cold      0 V          3          3             0 LSB        1.02 mV (1)
ss_cold      VDD          3          3             0 LSB        1.70 mV (1)
ff_hot       0 V          3          3             0 LSB        0.17 mV (1)
ff_hot       VDD          3          3             0 LSB        0.11 mV (6)
===========  ===========  =========  ============  ===========  ==========================

The wake sample holds at both corners, within the 1 LSB of the wakeup row and
the 10 mV of the wake_cmfb_common_mode row, so the shorter preset does not
limit the wake-up at 10 MS/s. The CMFB refreshes of the seven periods between
the end of PRE and the wake sample (two at 5 MS/s) correct the charge that
the short preset leaves. The two runs of a corner ran side by side and took 567
CPU-seconds at ss_cold and 402 CPU-seconds at ff_hot.

The preset itself is not held to its rows at 10 MS/s, and those rows already
miss at 5 MS/s (``signoff/pending``). Timing PRE from RATE would keep it at
600 ns at both clocks. The counter of ``kunar_clockgen`` would take RATE as
a static input and gain three more master-slave stages behind Q3, and PRE
would end on Q3 with RATE low and on Q6 with RATE high, selected by a
two-input multiplexer of NAND gates in front of the PRI gate. RATE would be
brought out of ``kunar_analog`` as a port and tied in the converter decks to
the same strap that the logic reads. Because RATE is a strap and does not
change while EN is high, the selection needs no synchroniser.

6. Staircase at 10 MS/s
=======================

The rows dc_linearity_10msps and wakeup_10msps run ``adc_dc`` at every corner
with fclk = 10 MHz and RATE high. The input schedule, the stop time and the
power window follow fclk, so the wake sample is edge 10 (1 us after EN) and
the 16 levels are edges 11 to 26. Each corner was run once with ``signoff sim
signoff/kunar.toml adc_dc --corner CORNER --at fclk=10e6 --at rate=1`` on the
tree of commit 31aa592, with stage 1 extracted and every other block a
schematic. The following table gives the result.

=======  ====================================================  ===============  ===========  ========  ===========
Corner   Codes                                                 End-point error  Wake error   Power     CPU time
=======  ====================================================  ===============  ===========  ========  ===========
tt       8 24 40 56 72 88 ... 248, every code exact            0.002 LSB        0 LSB        1.069 mW  481 s
ss_cold  8 24 40 56 72 88 ... 248, every code exact            0.001 LSB        0 LSB        0.803 mW  515 s
ff_hot   8 24 40 56 **73** 88 ... 248                          1.000 LSB        0 LSB        1.436 mW  405 s
=======  ====================================================  ===============  ===========  ========  ===========

At ff_hot the input of code 72 reads 73, which meets the row only at its
limit. Stage 6 decides +1 on that sample and its residue is held at
-428 mV, 28 mV below the flash's -0.4 V threshold, and the flash reads it
above the threshold. This is finding 26 of the design review. The cause is
the flash comparators' own kickback into the stage-6 output, mended by the
flash's input isolation (section 7); these runs are of the flash before that
mend, and the CI run after it is the record of these rows. The same run at
5 MS/s at tt reads every code exact, with 0.001 LSB, a wake error of 0 LSB
and 1.007 mW, as before the schedule followed fclk.

7. Race at the comparators
==========================

Every comparator latches on the rising edge of its comparator clock (CKO
for stages 1, 3, 5 and the flash, CKE for stages 2, 4 and 6), which follows
the fall of the early phase that ends the sampling of the stage it serves.
The stage whose residue it reads stops amplifying when the late phase falls,
one early-phase lead later, and shorts its outputs when the other phase
rises, one non-overlap gap after that. A decision must therefore be complete
within the lead plus the gap, and it must be taken on the residue as it was
held, not on the residue as the comparators' own kickback has moved it
(``failures/flash-kickback-common-mode.rst``).

The ``flash_race`` bench drives stage 6 (``kunar_mdac3`` with its sub-ADC)
from a stage-5-like source through 500 ohm a side, into the flash. The clock
generator, bias block and ladder are the converter's, and stages 1 to 5 with
their sub-ADCs load the phases, the comparator clocks and the taps. Twelve
levels put stage 6's residue 60 mV and 150 mV either side of -0.4 V, 0 and
+0.4 V, and the figure is the number of levels at which the flash count
differs from the count of the residue held 0.25 ns before CKO rises. The same
run steps stage 3's residue across stage 4's +0.2 V threshold in about 10 mV
steps and locates that sub-ADC's threshold on a quarter-scale stage output
with its kickback and the converter's clocks. Stage 1 is the extracted
layout, the other blocks are schematics, and the figures below come from the
tree of commit c367906 (``signoff sim signoff/kunar.toml flash_race
--corner CORNER``).

The following table gives the figures of the flash_race runs.

=======================================  ==========  ==========  ==========
Figure                                   tt          ss_cold     ff_hot
=======================================  ==========  ==========  ==========
flash misreads, 12 levels                0           0           0
flash misreads before the change         2           2           1
closest level to a flash threshold       59.9 mV     53.1 mV     59.5 mV
flash settled ahead of the output short  1.97 ns     2.56 ns     1.68 ns
stage-4 sub-ADC threshold (+0.2 V)       180.3 mV    190.8 mV    180.3 mV
threshold shift, +/-5 mV                 -19.2 mV    -8.8 mV     -19.2 mV
CPU time                                 124 s       121 s       112 s
=======================================  ==========  ==========  ==========

The closest level lies further from its threshold than the comparator's
3-sigma offset (34 mV at ss_cold in the tables of ``comparator_table.py``)
plus the 8 mV that fifteen comparators kick a tap pair.

The runs before the change are those of commit c2ca504 with the bench added
and the flash inputs driven directly. There the residues of -458 mV and
+458 mV were read one count too close to the centre at tt and ss_cold, and
+463 mV at ff_hot. At 10 MS/s and ff_hot (``--at fclk=1e7``, 119 s of CPU)
the changed flash also reads every level, and settles 1.63 ns ahead of the
output short.

Two more runs of a copy of the same deck, with stage 6's residue 30 mV
either side of each threshold (-430, -370, -520, -250, -30, +30, -120, +120,
+370, +430, +250 and +520 mV), show how far the outer thresholds still move.
At ss_cold the residues of -428 mV and +428 mV were still read one count too
close to the centre, and at ff_hot every level was read right (each run about
150 s of CPU). After the change the outer thresholds therefore lie between
28 mV and 58 mV out at ss_cold, against between 58 mV and 148 mV before, and
within 33 mV at ff_hot. Flash inputs with 62.5 fF capacitors, behind 40 kohm
or 20 kohm, left the ss_cold misreads at 28 mV in place, so the remainder is
not the kick on the isolated gates. In that ss_cold run stage 6's output
common mode at the end of amplify lay 16 mV to 27 mV below 0.9 V, against
3 mV below to 7 mV above it with the levels of the table, and the outer
thresholds move by about twice the difference between the residue's and the
taps' common modes at ss_cold (``failures/flash-kickback-common-mode.rst``).
The same comparator, isolated as in the flash and driven through 2 kohm from
an ideal residue at 0.9 V against taps through 200 ohm, put the -0.4 V
threshold between -0.40 V and -0.39 V at ss_cold, where the same comparator
driven directly read every level down to -0.45 V as above it.

The race and kickback at a sub-ADC move its threshold by -19 mV to +32 mV
(with the 5 mV resolution of the levels) over these runs, against the 200 mV
that a sub-ADC threshold may be off: -19.2, -8.8 and -19.2 mV at tt, ss_cold
and ff_hot with the levels of the table, and +31.5 and +0.6 mV at ss_cold
and ff_hot with the levels 30 mV from the flash thresholds. The figure moves
with the decisions that stage 6's sub-ADC takes on the same CKE edge from the
same taps, which puts the ladder's share of the kickback in it. The budget of
the design leaves 110 mV of the 200 mV after the comparator offset (3 sigma),
the ladder kickback, the aperture difference and the tracking lag, so the
race takes at most about 37 mV with the resolution, a third of what is left.
These figures come from stage 4's sub-ADC alone, whose residue comes from a
quarter-scale stage, the softest output that a sub-ADC reads.

The clock rows come from the clockgen bench, which now loads the clock
generator as the converter does: the six MDACs, the six sub-ADCs, the flash,
the bias block, the ladder and the wire estimates of kunar_analog, on a
supply apart from the generator's, so that the generator's current is still read alone. Its
former lumped loads (1 pF on each late phase) read the gap 0.3 ns to 0.4 ns
longer than the real loads, 1.85 ns against 1.54 ns at ff_hot, and the
generator's current 61 uA against 25 uA there. The clock generator itself is
unchanged. Stage 1 in this bench is the extracted layout and the rest are
schematics. The following table gives the rows with the converter's loads
on the tree of commit fb9ea5d (``signoff sim signoff/kunar.toml clockgen``).

=======================================  ==========  ==========  ==========  ===============
Figure                                   tt          ss_cold     ff_hot      limit
=======================================  ==========  ==========  ==========  ===============
comparator clock against early phase     0.14 ns     0.19 ns     0.11 ns     at most 1 ns
amplify window (late phase high)         98.02 ns    97.39 ns    98.39 ns    at least 92 ns
non-overlap gap, shorter                 1.95 ns     2.57 ns     1.54 ns     at least 1 ns
non-overlap gap, longer                  1.96 ns     2.60 ns     1.63 ns     at most 4 ns
early-phase lead                         0.81 ns     1.05 ns     0.66 ns     at least 0.3 ns
clock generator current                  21.6 uA     19.1 uA     24.8 uA
CPU time                                 99 s        85 s        100 s
=======================================  ==========  ==========  ==========  ===============

The flash now takes its inputs through a 1.6 ns filter, so its gates hold
their value for some nanoseconds after the output short closes as well.
The comparator row (``comparator``) is unchanged: 0.59 ns, 0.86 ns and
0.45 ns at 1 mV at tt, ss_cold and ff_hot, 6 s to 7 s of CPU a run.

The redundancy bench now also moves stages 5 and 6 (stage 5 by 150 mV with
the sign of the run, stage 6 squeezed by 150 mV in both runs), so that stage
6's residue leaves +/-0.4 V at both signs in each run. The following table
gives its two runs at tt on the same tree (``signoff sim
signoff/kunar.toml redundancy --corner tt --at shift_sign=SIGN``), with the
stage-6 residue at the end of each sample's amplify phase.

==========  ===============================  ====================================================  ===============  ========
Shift sign  Codes                            Stage-6 residues (mV)                                 End-point error  CPU time
==========  ===============================  ====================================================  ===============  ========
-1          3 80 100 115 150 170 180 252     663 -583 -563 636 194 216 -585 -548                   0.001 LSB        261 s
+1          3 80 100 115 150 170 180 252     663 -496 -483 -74 259 261 -579 -548                   0.001 LSB        274 s
==========  ===============================  ====================================================  ===============  ========

Every code is the ideal code of its input. The same +1 run with the flash
of commit c2ca504, its inputs driven directly, read code 101 for the input of
code 100, whose stage-6 residue of -483 mV the flash took for one above
-0.4 V (253 s of CPU). That is 1 LSB, which the redundancy row (at most
1 LSB) still passes, so the flash_race row is the one that holds the flash.

8. Drawn OTA2 and OTA3 in their loops
=====================================

kunar_ota2 and kunar_ota3 are drawn by ``layout/kunar_ota1.py`` with the
placement of OTA1 and a size table for each stage. ``signoff/kunar.toml``
does not yet give them layout keys, so CI still simulates their schematics.
The extracted cells were run from a copy of ``signoff/kunar.toml`` under
``build/`` that adds the layout keys of both cells with capacitance only
(``signoff sim build/kunar_drawn.toml ota2_loop --corner CORNER``, and the
same for ota3_loop), on the tree of commit c58bfeb. The cells.spice of each
run holds kunar_ota2 and kunar_ota3 as extracted by Magic, which also places
the extracted OTA3 inside the stage-3 load of the ota2_loop bench. The
schematic runs are the same commands on ``signoff/kunar.toml``.

The following table gives the worst figure of each row over -40, 27 and
85 C, on the schematic and on the extracted cell, with the CPU time of each
run of three temperatures.

============  ========  ==============  ==============  ==============  ===============
Cell          Corner    Differential    Common mode     First-stage CM  CPU time
                        (at least 60)   (at least 45)   (at least 45)   schematic / drawn
============  ========  ==============  ==============  ==============  ===============
kunar_ota2    tt        71.07 / 68.95   82.05 / 79.00   57.85 / 51.36   8.3 s / 11.9 s
kunar_ota2    ss_cold   71.31 / 70.75   85.79 / 84.12   61.12 / 56.17   8.7 s / 14.8 s
kunar_ota2    ff_hot    68.54 / 65.42   78.15 / 74.09   54.10 / 46.54   7.8 s / 13.6 s
kunar_ota3    tt        66.58 / 63.10   89.33 / 86.78   69.19 / 60.49   10.4 s / 17.1 s
kunar_ota3    ss_cold   65.90 / 62.58   91.61 / 89.56   70.91 / 64.18   11.0 s / 16.8 s
kunar_ota3    ff_hot    65.29 / 62.03   87.10 / 83.92   66.55 / 56.36   8.9 s / 12.8 s
============  ========  ==============  ==============  ==============  ===============

Every phase margin is in degrees, schematic first. Every row is met on
both netlists. The closest is the first-stage common-mode loop of kunar_ota2
at ff_hot and 85 C, 1.5 deg above its limit, where the joined VGD and VGL
wiring slows the loop as it does in OTA1 (46.7 deg in the CI run of commit
440ce54). The differential return ratio of kunar_ota2 at low frequency
falls from 73.5 dB to 57.8 dB at tt and 27 C, because its input trunks pass
0.6 um from drains of the opposite output (0.18 fF from INP to OUTN), which
the probe sees as a local loop. OTA1 reads 63.4 dB in ota1_loop at tt and
27 C on the same tree.

The drawn cells are 53.94 by 70.91 um (3,825 um2) and 51.64 by 66.41 um
(3,429 um2), against 64.64 by 73.91 um (4,778 um2) for OTA1. Both pass DRC
(KLayout and Magic) with no errors and match their schematics in LVS, from
``signoff run`` with ``--only drc,lvs`` on a scratch configuration of kind
analog that lists the two cells (9 s of CPU).

9. Drawn comparator
===================

``kunar_comparator`` is drawn by ``layout/kunar_comparator.py`` as a mirror
image about its vertical axis, 17.80 um by 34.76 um (619 um2). Its input
devices form one row of two 1.5 um fingers each, A C B D C A D B with a dummy
at each end, below the tail switch's row. Above them the latch, its reset
switches and the first buffer inverters form one block, NMOS below and PMOS
above, and the second buffer inverters and the NAND SR latch a second block
of the same kind. OA and OB stay within the first block on li and met1, and
each cross-coupled pair crosses the axis on two li tracks of equal length.
These crossings are the only parts of the cell that are not mirrored
(``failures/comparator-layout-slow-regeneration.rst``). The rows and blocks
are joined by met1 tracks and met3 trunks. Every track of a net is matched
by that of its twin, and pairs that cross the axis ahead of the latch's
outputs run between VSS shields
(``failures/comparator-layout-wiring-balance.rst``).

Its own configuration, ``signoff/kunar_comparator.toml``, judges DRC, LVS
and the capacitance extraction, the decision time at 1 mV and the offset
sigma. ``signoff run`` with ``--only drc,lvs`` found no DRC error (KLayout
and Magic) and matched LVS, 5 CPU-seconds. The extraction gives OA and OB
3.2 fF of wiring each, SA 2.8 fF, SNA 1.7 fF, Q 2.8 fF, DA 10.9 fF and TAIL
23.1 fF. The figures below are those of ``signoff sim`` on that
configuration, on the extracted cell, on the tree of commit 02d30e6; the
decision time of the schematic is that of section 7, and the first drawing's
figures are those of commit e5f5371.

The following table gives the comparator's figures at each corner.

=========================================  ==========  ==========  ==========  ===============
Figure                                     tt          ss_cold     ff_hot      limit
=========================================  ==========  ==========  ==========  ===============
decision at 1 mV, extracted                1.02 ns     1.46 ns     0.78 ns     at most 3 ns
decision at 1 mV, schematic                0.59 ns     0.86 ns     0.45 ns
decision at 1 mV, first drawing            1.84 ns     2.87 ns     1.39 ns
supply current, extracted                  0.79 uA     0.73 uA     0.86 uA
offset sigma, 30 samples, extracted                                11.77 mV    at most 15 mV
offset mean, 30 samples, extracted                                 1.93 mV
offset without mismatch, extracted                                 0.20 mV
offset sigma, 30 samples, schematic                                12.44 mV
offset mean, 30 samples, schematic                                 -2.13 mV
offset sigma, 30 samples, first drawing    8.69 mV     8.60 mV     8.85 mV
offset mean, 30 samples, first drawing     -3.12 mV    -3.03 mV    -3.18 mV
CPU time, comparator bench                 9.7 s       10.0 s      10.9 s
CPU time, 30 offset samples                                        587 s
=========================================  ==========  ==========  ==========  ===============

The offset bench (``benches/comparator_offset.sp``) drives the comparator as
the flash's threshold-0 comparator: residue through 500 ohm, both threshold
gates from tap T09 of the real ladder, every gate behind its own 40 kohm and
31 fF. For each sample it bisects the input between -80 mV and +80 mV to
0.08 mV, once after a first decision at -100 mV and once after one at
+100 mV, and prints the mean of the two thresholds and their difference,
which was within one step (0.08 mV) in every sample. The row takes the
sigma at ff_hot alone, where it is largest. The 15 mV limit is the
comparator's share of the redundancy, 45 mV as 3 sigma of the 200 mV that a
sub-ADC threshold may be off.

The drawn comparator decides 1.7 times slower than the schematic at
ss_cold, where it keeps 1.54 ns of the 3 ns limit. The waveforms of the
comparator bench at ss_cold and ff_hot show the input held at -1.00 mV
through the CK edge, with the kickback (about 0.2 mV through the 50 ohm
source) arriving only during regeneration. The sub-ADC and flash rows of
``signoff/kunar.toml`` still simulate the schematic comparator, because
that configuration does not yet give the cell its layout key.

The offset sigma of the drawn cell, 11.77 mV, is below the 12.44 mV of its
schematic on the same bench, corner and seed (``signoff sim --schematic``,
469 CPU-seconds). A second draw of 30 samples of the extracted cell
(``--seed 2``, 608 CPU-seconds) read 9.95 mV with a mean of 3.51 mV. The
first drawing read a lower 8.85 mV. Its heavier OA and OB may account for
that, because a longer integration ahead of regeneration refers the latch's
mismatch to the input through more gain, but no run has separated that
effect from the spread between draws.

The mean offsets over 30 samples are the spread of the draws, not a
difference between the two sides. The per-sample offsets of the first
drawing, the present one and the schematic are uncorrelated (correlation
-0.20 to 0.29 for seed 1), because the kit's mismatch parameters are drawn
in the order of the devices in each netlist, so each netlist sees its own
draws. The schematic, which has no drawn sides, read -2.13 mV, the first
drawing -3.18 mV and the present one 1.93 mV and 3.51 mV (seeds 1 and 2),
all within two standard errors (sigma over the square root of 30, about
2 mV) of zero. Without mismatch the offset is 0.20 mV here and 0.04 mV on
the first drawing, the residue of the one crossing that is not mirrored.
Pooled over its 60 samples the present drawing's mean is 2.7 mV, 1.9
standard errors from zero, so these runs cannot exclude a systematic part
of that size.

``make comparator-offset-record`` wrote ``records/comparator_offset.txt``
from the 30 ff_hot samples of commit 02d30e6 (sigma 11.77 mV), which the
model bench reads. With it the model bench (``signoff sim signoff/kunar.toml
model --corner tt``, 407 CPU-seconds for both clocks) read an SNDR of
49.28 dB at 5 MS/s and 49.09 dB at 10 MS/s, against 49.22 dB and 49.25 dB
with the first drawing's record of 8.85 mV. The model bench was not rerun at
ss_cold or ff_hot.

10. Staircase at 10 MS/s at tt and ff_hot
=========================================

The rows dc_linearity_10msps and wakeup_10msps run at ss_cold in CI. ``make
staircase-10msps-record`` runs the same staircase at tt and ff_hot (``signoff
sim signoff/kunar.toml adc_dc --corner CORNER --at fclk=10e6 --at rate=1``),
with every stage and comparator extracted, on the tree of commit ac669a1.
Both runs ran at nice 19 beside the CI run of that commit. The following
table gives the result.

=======  ====================================  ===============  ==========  ===============================  ========
Corner   Codes                                 End-point error  Wake error  Common mode, stages 1 to 6 (mV)  CPU time
=======  ====================================  ===============  ==========  ===============================  ========
tt       8 24 40 ... 248, every code exact     0.003 LSB        0 LSB       -4.2 10.1 28.3 17.1 19.9 19.7   491 s
ff_hot   8 24 40 ... 248, every code exact     0.001 LSB        0 LSB       17.1 23.5 26.3 20.1 23.4 24.4   479 s
=======  ====================================  ===============  ==========  ===============================  ========

At ss_cold the same staircase misses (``signoff/pending``,
``failures/stage3-10msps-ss-cold.rst``).

11. CMFB wake-up at 5 MS/s at tt and ff_hot
===========================================

The rows wakeup_negative_full_scale and wake_cmfb_common_mode run at ss_cold
in CI. ``make wake-cmfb-record`` runs their bench, ``wake_cmfb``, at tt and
ff_hot with every CMFB capacitor forced to 0 V and to VDD (``signoff sim
signoff/kunar.toml wake_cmfb --corner CORNER --at cmfb_level=0,1``), every
stage and comparator extracted, on the tree of commit ac669a1. The
following table gives the result.

=======  ===========  =========  ============  ==========  =================
Corner   CMFB start   Wake code  Settled code  Wake error  Common-mode error
=======  ===========  =========  ============  ==========  =================
tt       0 V          3          3             0 LSB       0.84 mV
tt       VDD          3          3             0 LSB       1.48 mV
ff_hot   0 V          3          3             0 LSB       2.62 mV
ff_hot   VDD          3          3             0 LSB       2.67 mV
=======  ===========  =========  ============  ==========  =================

The two runs of a corner ran side by side and took 416 CPU-seconds at tt
and 420 CPU-seconds at ff_hot. The CI run of commit ac669a1 read 0 LSB and
at most 5.7 mV at ss_cold.
