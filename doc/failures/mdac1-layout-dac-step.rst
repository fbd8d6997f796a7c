Stage-1 DAC step on the drawn array
===================================

The DAC step of stage 1 is the jump of its residue across a sub-ADC
threshold, against Vref, once the input gain is taken out. mdac1_gain reads
it from inputs 50 mV either side of +Vref/4 and -Vref/4, and the row
stage1_dac_step allows at most 0.4 % at every corner and at -40 C, 27 C and
85 C. On the schematic it is 0.025 % at ff_hot and 85 C. The first drawing
of stage 1, extracted with its capacitances, read 0.422 % at 27 C and
0.438 % at 85 C at ff_hot (commit 88c6e56, and the same on commit f73e540)
and 0.300 % to 0.393 % at the other seven points (commit f73e540).

Every figure here is from ``signoff sim signoff/kunar.toml mdac1_gain
--corner CORNER -j 2`` with stage 1 extracted from its layout by Magic
(capacitances only) and every other block a schematic. Coupling figures
are from ``signoff extract signoff/kunar_mdac1.toml kunar_mdac1``.

1. Cause
--------

The summing nodes SP and SN float in amplify, so every femtofarad between
them and a net that moves from sampling to amplify counts against Cf
(0.25 pF a side, where 0.1 fF is 0.04 %). Three parts of the first drawing
did this.

1. The trunks of SP and SN stood at the edge of the trunk field, and the
   met3 track of every other net crossed them on its way to the devices.
   The DAC gate nets (GAPP to GBNN) and the decision lines DH, DHB, DL and
   DLB thus coupled 0.09 fF to 0.22 fF each into SP and SN, unequally
   between the two sides. They switch with the decision in amplify, so
   their charge moved the residue by a step that depends on the decision.
   Deleting these 24 couplings from the extraction took ff_hot at 85 C
   from 0.438 % to 0.252 % (commit f73e540).
2. The source tracks of the input switch row were in alphabetical order,
   which put the SN track beside the OUTP track for 7.5 um (0.78 fF from SN
   to OUTP against 0.29 fF from SP). A summing node coupled to the output
   of the other side acts against Cf, so the N side read Cs/Cf 0.5 % high.
3. The Cf units stand at the ends of the signal rows, with a summing-node
   plate on one side only, while every Cs unit has one on both sides. Each
   Cf unit therefore carried 0.12 fF to 0.18 fF less wiring capacitance to
   its summing node than a Cs unit, which leaves Cs/Cf 0.2 % to 0.27 %
   high. In the first drawing the trunk crossings of item 1 hid this
   on the P side.

2. Fix
------

The drawing in ``layout/kunar_mdac1.py`` was changed as follows. The
schematic is unchanged.

- The SP and SN trunks are met1, one empty slot apart, under a met2 shield
  that joins the VSS trunk and leaves a hole round each via. Tracks of
  other nets now cross the shield, not the summing nodes.
- The source channel of the input switch row starts with SP, VCMI, SN and
  VSS, nearest the devices, so both summing tracks have the same quiet
  neighbours and no output track runs beside them.
- The met4 strap of each signal row runs half a unit gap past its last
  unit, and each end unit has a met4 tab of 0.6 um by 0.8 um over its own
  plate extension. Both make up the neighbour that an end unit lacks. The
  tab size was set in the extraction.

The couplings of the first and the final drawing are compared in the
following table (fF, Cs/Cf estimated from the extracted couplings with a
62.5 fF unit).

==============================  ===============  ===============
Coupling                        First drawing    Commit 866a9fa
==============================  ===============  ===============
DAC gate net to SP, each        0.137            0.017
DAC gate net to SN, each        0.145 to 0.223   0.022 to 0.027
DH, DHB, DL, DLB to SP, SN      0.091 to 0.121   0.011 to 0.015
SP to OUTP, OUTN                0.286, 0.147     0.190, 0.047
SN to OUTN, OUTP                0.281, 0.778     0.157, 0.064
SP to SN                        14.72            8.53
SP to VSS, SN to VSS            17.91, 16.58     39.07, 35.78
Cs/Cf, P side (A half, B half)  0.9998, 1.0003   1.0008, 1.0006
Cs/Cf, N side (A half, B half)  1.0051, 1.0045   1.0000, 1.0000
==============================  ===============  ===============

The shield adds about 20 fF from each summing node to VSS, which lowers
the feedback factor slightly. The stage-1 gain error stays below 0.2 %.

3. Attempts
-----------

Each attempt was run at ff_hot on a tree based on commit 88c6e56. CPU time
is the user time of the whole ``signoff sim`` call, three temperatures.

==  ===============================================  =======  =======  =======
#   Change                                           85 C     27 C     CPU
==  ===============================================  =======  =======  =======
0   first drawing (rerun of commit 88c6e56)          0.438 %  0.422 %  186 s
1   shielded met1 summing trunks, switch-row order   0.203 %  0.150 %  219 s
2   1 with strap ends and tabs of 0.6 um by 1.2 um   0.137 %  0.098 %  232 s
3   1 with strap ends and tabs of 0.6 um by 0.8 um   0.068 %  0.024 %  235 s
==  ===============================================  =======  =======  =======

Attempt 1 left both steps negative (the step too large, -0.203 % and
-0.166 % at 85 C), as item 3 of the cause predicts. Attempt 2 turned both
positive at every corner (at most 0.084 % at tt and 0.070 % at ss_cold),
so the tab was made smaller. Attempt 3 is the drawing of commit 866a9fa.

4. Results
----------

The following table gives mdac1_gain on the drawing of commit 866a9fa at
the three corners of the specification, stage 1 extracted.

========  ======  ==================  ==============  =======
Corner    Temp    dac_step_error_pct  gain_error_pct  CPU
========  ======  ==================  ==============  =======
ff_hot    -40 C   0.041               0.098           235 s
ff_hot    27 C    0.024               0.195
ff_hot    85 C    0.068               0.009
tt        -40 C   0.020               0.109           187 s
tt        27 C    0.042               0.094
tt        85 C    0.008               0.048
ss_cold   -40 C   0.015               0.083           205 s
ss_cold   27 C    0.022               0.104
ss_cold   85 C    0.017               0.053
========  ======  ==================  ==============  =======

stage1_dac_step is met with at most 0.068 % against 0.4 %, and
stage1_gain_error with at most 0.195 %. The gain error rose from 0.165 %
(first drawing, ff_hot, 27 C) because the ratio error of the first drawing
had offset part of the OTA's settling error.

5. Other rows
-------------

The following runs were made on the drawing of commit 866a9fa.

- ``signoff run signoff/kunar_mdac1.toml``: SIGNOFF PASS, with DRC clean
  in KLayout and Magic, LVS matched, stage1_gain_error at most 0.094 %
  and the planted fault mdac1_open_unit caught by LVS (3 min 22 s of
  CPU). The block is 38,245 um2, 231 um2 more than before, for the
  shield slot.
- ota1_loop at ff_hot: phase margin 67.7 deg to 69.2 deg, common-mode
  margin 73.6 deg to 74.4 deg and VG margin 46.7 deg to 47.4 deg (14 s of
  CPU), the same figures as the first drawing gives.
- mdac1_offset at tt, 30 samples: input_offset -10.61 mV to +10.59 mV
  (3 sigma, sample sigma 3.53 mV), against 10.60 mV in the CI run of
  commit 212e832 (7 min 53 s of CPU).
- sampling_hd3 at ss_cold: -66.1 dBc against at most -60 dBc, and -65.0
  dBc in the CI run of commit 212e832 (2 min 0 s of CPU).

The ota1_op rows and output_common_mode were not run. ota1_op, like ota1_loop, holds kunar_ota1 alone, whose drawing is
unchanged. The refresh plates RBP and RBN and CMC kept their trunk order
and now cross the grounded shield instead of the summing trunks. Their
couplings to every net changed by 0.44 fF or less, which by the estimate
of ``mdac1-layout-common-mode.rst`` moves the stage-1 output common mode
by well under 1 mV.
