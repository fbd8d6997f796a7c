Drawn stage 3 raises its output common mode
===========================================

The output_common_mode row reads every stage's output common mode at the
end of each amplify phase of the staircase against 0.9 V, at most 30 mV.
With every stage and comparator extracted (drawing of commit 705cef4),
``signoff sim signoff/kunar.toml adc_dc --corner tt`` read 66.3 mV, and
the stages read -3.0, 8.7, 66.3, 54.5, 49.5 and 50.7 mV against -5.2,
-9.3, 17.2, 15.1, 16.5 and 17.6 mV on the schematics. The drawn
``kunar_mdac3`` (stages 3 to 6) thus added 35 mV to 50 mV.

Unless stated otherwise, every figure below is a single run of
``signoff sim CONFIG cm_recovery --corner CORNER --at cm_step=0.3`` with
every stage and comparator extracted by Magic (capacitances only), and
gives the settled common mode of stages 3 to 6 (row cm_settled, at most
30 mV). Where couplings were taken out, CONFIG was a scratch copy of
``signoff/kunar.toml`` whose kunar_mdac3 cell named an edited copy of
the extraction with ``extracted``. CPU time is the user time of the
whole call.

1. Cause
--------

In sampling the refresh capacitors Cr are charged between VCM (RTP, RTN)
and IB (RBP, RBN), and in amplify they are laid across the outputs and
CMC. Whatever charge the bottom plates carry in either phase beyond that
of Cr is exchanged with CMC at each refresh, so in the steady state the
output common mode moves by that charge over 2 Cr. A wiring capacitance
Cp from a bottom plate to a quiet net adds about (CMC - IB) Cp/Cr to the
offset that the schematic already has, and a coupling C to a clock that
swings by dV between the phases adds about C dV / 2 Cr.

In the first drawing the CMFB capacitors stood in the top rows of the
signal array and reached their switches at the bottom of the cell over
met2 trunks about 280 um long, side by side in the order RTP, CSP, RBP,
CMC, RBN, CSN, RTN. Each refresh capacitor of stage 3 was then a single
62.5 fF unit (stage 2 has two, stage 1 four), and each bottom plate
carried 59 fF to 70 fF of wiring besides the other plate and Cr, about
the size of Cr itself. The bottom plates were also coupled unevenly to
the complementary CMFB clocks (RBP 1.11 fF to PARB against 0.39 fF to
PAR), which left -1.8 fC each period.

The following runs at tt, each taking couplings out of the extraction of
commit 705cef4, locate the cause.

==  ==================================================  ===============================  =======
#   Extraction                                          Stages 3 to 6 (mV)               CPU
==  ==================================================  ===============================  =======
0   as drawn                                            50.4, 46.0, 48.7, 48.7           183 s
1   no coupling of RBP or RBN (144 fF)                  14.5, 13.3, 14.0, 14.9           187 s
2   no coupling of CMC, CSP or CSN (233 fF)             31.2, 31.6, 30.9, 29.9           181 s
3   no coupling between RBP or RBN and CMC (44 fF)      42.9, 38.5, 41.2, 41.5           172 s
4   no coupling of RBP or RBN to VSS, VDD, IB or VCM    45.4, 41.5, 44.0, 46.1           193 s
==  ==================================================  ===============================  =======

The schematics read 17.0, 14.2, 16.3 and 15.3 mV at tt (99 s). Run 1
ends at that level, so the couplings of the bottom plates account for the
whole shift. Run 2 takes out the bottom plates' couplings to CMC and the
sense plates together with the rest of those nets' wiring.

2. Fix
------

The following changes were made, in this order, each checked by LVS and
by DRC in KLayout and Magic (``signoff run`` of a scratch copy of
``signoff/kunar_mdac3.toml`` with ``--only drc,lvs``). The drawings of
stage 1 and stage 2 are unchanged (XOR against commit 705cef4 empty in
every layer).

1. The CMFB capacitors of stage 3 are drawn in an array of their own,
   with its own ring of dummies, 3 um below the CMFB switch rows
   (``CMFB_ARRAYS`` in ``layout/kunar_mdac1.py``). The trunks of the
   refresh plates now run about 75 um, not 280 um. Commit 6ec1ed4.
2. The bottom-plate tracks in the CMFB rows were moved away from the
   clock tracks (``CMFB_ORDER``). Left of the IB and VSS trunks those
   nets have no track, so RBP lay two track pitches from PARB there.
3. Each refresh capacitor of stage 3 has two units, in the schematic and
   in the array, whose rows hold the sense row between them. The layout
   alone could not bring the shift well under the row's limit, because
   the bottom plate of a unit and its track under the row carry about
   6 fF to VSS and CMC of their own. Commit 591d076.
4. Each bottom-plate track lies between CMC and the refresh top-plate
   track of the other side, which move with it (a coupling to a top plate
   only adds to Cr). The crossing evens out the short P-side and long
   N-side tracks, so both sides' top plates see the same wiring to the
   bottom plates within 0.5 fF. Commit 51b7b60.

The couplings of the extracted kunar_mdac3 are compared in the following
table (fF, P side then N side). "Quiet share" is the wiring of a bottom
plate to every net except the other bottom plate and the refresh top
plates, over Cr.

=============================================  ==============  ==============  ==============
Coupling                                       705cef4         After 1         After 4
=============================================  ==============  ==============  ==============
Bottom plate total                             69.7, 81.2      40.5, 51.7      59.2, 65.8
Bottom plate to CMC                            21.3, 23.1      6.1, 7.6        12.1, 16.2
Bottom plate to VSS                            12.8, 11.9      9.2, 8.8        13.2, 14.5
Bottom plate to IB                             5.3, 10.1       5.3, 10.1       1.8, 1.8
Bottom plate to its sense plate                9.7, 10.3       2.0, 1.8        2.4, 3.5
Clock charge per period, both plates           -1.79 fC        -1.62 fC        -0.25 fC
Quiet share                                    0.94, 1.12      0.47, 0.64      0.28, 0.33
=============================================  ==============  ==============  ==============

3. Results
----------

The cm_recovery runs of each step at tt are given in the following
table.

=====================================================  ===============================  =======
Drawing                                                Stages 3 to 6 (mV)               CPU
=====================================================  ===============================  =======
705cef4                                                50.4, 46.0, 48.7, 48.7           183 s
step 1 (commit 6ec1ed4)                                36.1, 35.6, 35.4, 35.8           148 s
step 1 without the bottom plates' clock couplings      24.1, 23.7, 23.6, 23.9           181 s
steps 1 and 2 with one unit (not committed)            32.3, 31.3, 31.6, 32.1           158 s
steps 1 to 3 (commit 591d076)                          25.2, 23.8, 24.9, 24.0           138 s
steps 1 to 3 without any bottom-plate coupling         15.2, 13.6, 14.9, 15.2           201 s
steps 1 to 4 (commit 51b7b60)                          22.1, 20.4, 21.7, 21.3           152 s
=====================================================  ===============================  =======

The staircase ``signoff sim signoff/kunar.toml adc_dc --corner tt`` on
commit 51b7b60 read output_common_mode at 24.5 mV, stage 3 the worst, with
the stages at -3.5, 7.4, 24.5, 20.7, 21.7 and 21.9 mV. Every code was
within 0.001 LSB, and the power row read 1.096 mW. The 10 MS/s point of
the same call read stage 3 at 29.4 mV (that row is not judged there).
The call took 1,153 s of CPU for both points.

At ff_hot the same staircase (``--at fclk=5e6``, 1,153 s of CPU for the
point and its RATE-high copy) read output_common_mode at 30.6 mV, a miss
of 0.6 mV, with the stages at 19.0, 30.4, 30.1, 26.4, 26.7 and 30.6 mV and
every code within 0.002 LSB. The miss is listed in ``signoff/pending``.
The staircase was not run at ss_cold on this drawing.

Stage 3 still reads about 7 mV above the schematic in the staircase at
tt, and stages 4 to 6 about 5 mV. What is left comes from the quiet
share of the table above. A third refresh unit would lower it by less than a third, because
each unit row brings its own plate and track wiring.

4. Other rows
-------------

The second refresh unit adds 62.5 fF to each output of stage 3 in
amplify, and the stage settles more slowly. ``signoff sim
signoff/kunar_mdac3.toml mdac3_gain`` on commit 51b7b60 read the following
figures of stage3_gain_error (at most 1.6 %), against the extracted drawing
of commit 705cef4 at ss_cold.

========  ==============  ==============  =======
Corner    51b7b60         705cef4         CPU
========  ==============  ==============  =======
tt        0.225 %                         82 s
ss_cold   1.009 %         0.541 %         68 s
ff_hot    0.205 %                         62 s
========  ==============  ==============  =======

The row holds at every corner, but the margin at ss_cold fell from 1.06 %
to 0.59 %.

cm_recovery on commit 51b7b60 (cm_step = 0.3) read the following figures.
The row cm_recovery (one phase after the force, at most 10 mV) holds at
the three corners. At ff_hot, stage 6 misses cm_settled by 0.3 mV, where the
schematics read 24.1 mV (82 s), so the drawing still adds about 6 mV
there.

========  ======================================  ===========  =======
Corner    Settled, stages 1 to 6 (mV)             Recovery     CPU
========  ======================================  ===========  =======
tt        -2.7, -0.9, 22.1, 20.4, 21.7, 21.3       3.9 mV       152 s
ss_cold   -21.8, -25.6, 11.3, 8.7, 11.0, 8.2      7.2 mV       190 s
ff_hot    10.6, 16.1, 26.8, 26.7, 26.5, 30.3      4.6 mV       179 s
========  ======================================  ===========  =======

wake_cmfb at tt on commit 51b7b60 read every wake-up code exact and at
most 1.55 mV of common-mode error at the wake-up sample (stage 1, at most
10 mV), with every CMFB capacitor forced to 0 V and to VDD (544 s of CPU
for both). It was not run at ss_cold or ff_hot.

benches/ota3_loop.sp loads OTA3 with the two refresh units of each side
and the refresh resistor of 2 Cr = 250 fF. ``signoff sim
signoff/kunar.toml ota3_loop --corner tt`` (12 s of CPU, extracted OTA3)
read the following worst margins over -40 C, 27 C and 85 C. The
differential row (at least 60 deg) already missed on commit 705cef4, and
the second unit takes 1.8 deg more from it.

===========================  ===========  ===========  ===========
Margin at tt                 51b7b60      705cef4      Row
===========================  ===========  ===========  ===========
Differential                 55.36 deg    57.13 deg    60 deg
Common mode                  86.66 deg    87.09 deg    45 deg
First-stage common mode      58.53 deg    61.41 deg    45 deg
===========================  ===========  ===========  ===========

5. Power
--------

The power row read 1.096 mW at tt on the drawing of commit 51b7b60, and
the same call read 1.097 mW on the drawing of commit 705cef4 and
1.007 mW on the schematics, so the change to stage 3 leaves it as it was.
The extra 90 uW was not measured by block. It fits the charging of the
extracted wiring of the switched nets, which the schematics lack. The
extraction holds 3.8 pF of capacitance on the clock, gate and decision
nets of the six MDACs and 2.0 pF on the clocked nodes of the 15
comparators. Charged once a period at 1.8 V and 5 MHz these would draw
62 uW and 32 uW, an upper estimate, since the decision lines do not
switch every period.
