Drawn stage 1 sits high at ff_hot
=================================

The output_common_mode row reads every stage's output common mode at the end
of each amplify phase of the staircase against 0.9 V. In the CI run of commit
212e832 it missed at ff_hot only: stage 1, as drawn and extracted, read
34.2 mV, against at most 30 mV. At the same corner the staircase code at
input 72 read 73, so dc_linearity is met there with no margin (1.000 LSB
against at most 1 LSB).

What was run, each a single ``signoff sim signoff/kunar.toml adc_dc`` at
ff_hot on the tree with the preset counter clocked by the early phases:

- extracted stage 1: stage 1 at 34.7 mV, stages 2 to 6 at -3.5, 20.5, 18.7,
  17.2 and 28.6 mV; input 72 reads 73;
- the same with ``--schematic``: stage 1 at -2.9 mV, the others within
  27.8 mV, every code exact;
- extracted stage 1 with ff_hot devices at 27 C (``--at temp=27``): stage 1
  at 35.5 mV and input 72 reading 73, so junction and channel leakage, which
  fall by two orders from 85 C to 27 C, are not the cause.

The drawn stage 1 therefore adds about 37 mV to its output common mode at
ff_hot. The extraction holds capacitances only, so the cause is a charge
effect of the switching and not a static level. An earlier change on the
schematic, the OTA1 split tail XMST from 0.8 um to 0.9 um, had moved the
worst stage at ss_cold from 31.8 mV to 17 mV on the schematic
(``failures/ota-first-stage-level.rst``) and left this miss as it was.

1. Cause
--------

In amplify the bottom plates of the refresh capacitors (RBP, RBN) join CMC,
and in sampling they are reset to IB while the top plates (RTP, RTN) go to
VCM. Whatever charge the bottom plates hold at the end of amplify, beyond
that of the refresh capacitors, is thrown away at the reset, so in the
steady state the output common mode moves by that charge over 2 Cr
(0.5 pF). A coupling C from a bottom plate to a net that swings by dV
between the phases moves the output common mode by about -C dV / 2 Cr.

The first drawing coupled RBP 4.06 fF to REF and RBN 3.70 fF to PARB. Both
clocks fall by 1.9 V from sampling to amplify and their complements were
coupled below 0.7 fF, so together they leave about -16 fC, or about
+32 mV. RBP ran beside REF and RBN two tracks from PARB in the alphabetical
source channels of the CMFB rows, over the 60 um to 70 um from the switches
to the trunks. The bottom-plate trunks also ran beside the DAC plate trunks
(RBP 7.2 fF to AP, RBN 9.1 fF to BN) and CMC ran between the RBN and RTP
trunks, which gave the uneven CMC couplings seen in the extraction (22.4 fF
to RBN against 1.24 fF to RBP, 17.5 fF to RTP against 2.68 fF to RTN).

2. Attempts
-----------

The figures of mdac1_gain come from a scratch copy of the bench that also
reads the residue common mode at the end of amplify of sample 9 (+0.78 V)
and sample 10 (-0.78 V), given here as the two deviations from 0.9 V. On the
schematic stage 1 they read -0.05 mV and +0.05 mV at ff_hot, on the first
drawing +23.3 mV and +34.5 mV, so this bench shows the shift in under a
minute. Where a netlist was edited, ngspice ran the deck that signoff had
assembled, on which the first drawing read +24.9 mV and +35.8 mV.

1. The six CMC couplings of the first drawing were added as capacitors to a
   scratch copy of the schematic stage 1, to see whether they alone give the
   shift. mdac1_gain at ff_hot read -4.1 mV and +6.4 mV. adc_dc at ff_hot
   read stage 1 at 9.7 mV, stage 6 at 27.8 mV and every code exact. They
   account for the difference between the signs and for a third of the
   shift. Not kept.
2. Couplings were taken out of a copy of the extracted netlist, with
   mdac1_gain at ff_hot. Without every CMC coupling it read 27.1 mV and
   28.8 mV. Without any wiring capacitance it read 3.1 mV and 2.7 mV, so the
   devices as drawn are not the cause. Without only the couplings between
   RBP or RBN and the clocks (REF, REFB, PAR, PARB, PA, PAB, PS, PSB, PRE,
   PREB, PSE, PSEB) it read -4.2 mV and +6.8 mV, which locates the cause of
   section 1. Not kept.
3. The CMFB source channels were given an order (CMFB_TRACKS in
   layout/kunar_mdac1.py) with the clocks next to the switches, a rail
   between them and the plates, and the sides mirrored around CMC. The
   CMFB trunks were given fixed slots as mirrored pairs around CMC, with
   empty slots beside CMC. The bottom-plate coupling to the clocks fell to
   -0.5 fC. mdac1_gain at ff_hot read +6.1 mV and -10.2 mV. adc_dc at
   ff_hot read stage 1 at -7.9 mV, stage 6 at 28.3 mV (the row's worst)
   and every code within 0.003 LSB. Not kept, because the refresh plates
   were now coupled unevenly to their own sides (RTP to RBP 35.3 fF, RTN to
   RBN 46.0 fF), since the N-side tracks run further to the right along the
   rows.
4. Each bottom plate was placed between quiet nets in the channels (RBP
   between the rail and IB, RBN between IB and VCM), and the RBP and RBN
   trunks were placed beside each other, as both hold the same level in
   every phase. The couplings of both plates together to RTP and RTN, and
   to CSP and CSN, agreed within 2 fF. mdac1_gain at ff_hot read +2.3 mV
   and -9.5 mV, with CMC coupled 12.1 fF to RTN against 5.7 fF to RTP. Not
   kept; adc_dc was not run.
5. As 4, with the CMC trunk between the RBP and RBN trunks, so that the two
   bottom plates, which hold CMC's level in amplify and IB's in sampling,
   keep the other nets away from it. mdac1_gain at ff_hot read -1.7 mV and
   +5.2 mV. adc_dc read stage 1 at 7.4 mV at ff_hot (stage 6 at 28.2 mV the
   row's worst), -12.3 mV at tt (stage 6 at 18.3 mV) and -29.5 mV at
   ss_cold, the row's worst there, with every code within 0.003 LSB. DRC
   and LVS passed. Kept, and taken further in 7, because ss_cold was left
   with 0.5 mV of margin.
6. As 5, with the CSP and RTP trunks exchanged and likewise on the N side,
   so that the bottom-plate trunks see the refresh top plates through the
   empty slots instead of the sense plates. mdac1_gain read -0.9 mV and
   +4.9 mV at ff_hot, and -32.0 mV and -27.0 mV at ss_cold against -32.9 mV
   and -27.9 mV for 5. Not kept, as it changed nothing.
7. As 5, with IB moved in the channel above OTA1 from beside PSB to beside
   CMC, which took IB to PSB from 4.05 fF to 1.20 fF. At ss_cold mdac1_gain
   read -19.2 mV and -19.3 mV on the schematic and -32.9 mV and -27.9 mV
   on layout 5. With the wiring capacitance of layout 5 taken out it read
   -21.9 mV for both, without the couplings of IB -25.1 mV and -20.2 mV,
   and without those of the bottom plates or of CMC it moved by less than
   2 mV. The refresh plates sample IB as PS falls and PSB rises, so a kick
   from PSB raises the sampled IB and lowers the output common mode by
   about as much. mdac1_gain read +5.8 mV and +12.3 mV at ff_hot and
   -28.2 mV and -23.1 mV at ss_cold. Kept; the figures are in section 3.

3. Result
---------

The layout of attempt 7 passes DRC and LVS in
``signoff run signoff/kunar_mdac1.toml``, and its stage-1 gain error is
0.025 % at tt, 0.015 % at ss_cold and 0.103 % at ff_hot. Its width grows by
2.8 um to 115.4 um for the empty trunk slots (38,014 um2). The table gives
the couplings of the extracted kunar_mdac1 before and after.

=============================================  ==============  ==============
Coupling                                        First drawing   Attempt 7
=============================================  ==============  ==============
RBP to REF, RBN to PARB                         4.06, 3.70 fF   0.47, 0.29 fF
Bottom plates to the clocks, charge per cycle   -15.8 fC        -1.8 fC
RBP to AP, RBN to BN                            7.22, 9.12 fF   0.25, 0.00 fF
CMC to RBP, RBN                                 1.24, 22.4 fF   19.1, 25.5 fF
CMC to RTP, RTN                                 17.5, 2.68 fF   5.69, 1.54 fF
CMC to CSP, CSN                                 7.90, 15.9 fF   9.42, 8.44 fF
IB to PSB                                       4.05 fF         1.20 fF
=============================================  ==============  ==============

The next table gives single runs of ``signoff sim signoff/kunar.toml adc_dc``
with the extracted stage 1 of attempt 7.

========  ========  ==================  ==================  ==========
Corner    Stage 1   Stages 2 to 6       Row, stage          Code error
========  ========  ==================  ==================  ==========
ff_hot    14.7 mV   -3.1 to 28.3 mV     28.3 mV, stage 6    0.002 LSB
tt        -6.3 mV   -9.1 to 18.3 mV     18.3 mV, stage 6    0.001 LSB
ss_cold   -25.0 mV  -18.3 to 8.5 mV     25.0 mV, stage 1    0.002 LSB
========  ========  ==================  ==================  ==========

The same run with ``--schematic`` at ff_hot read stage 1 at -2.9 mV again,
so the drawn stage 1 still adds 17.6 mV there. What remains of the layout's
share on mdac1_gain is -4 mV to -9 mV at ss_cold and +6 mV to +12 mV at
ff_hot, depending on the sign of the residue. Stage 6, which is simulated
from its schematic, now sets the row at ff_hot with 1.7 mV of margin.

The other common-mode rows that hold stage 1 still meet on this layout, each
from a single run: cm_recovery at ss_cold reads 4.7 mV one phase after the
force and 23.4 mV long after it, and wake_cmfb at ss_cold and ff_hot reads
at most 3.3 mV with every wake-up code exact. cm_recovery at ff_hot was run
on the layout of attempt 5 only (2.7 mV and 24.8 mV). tt was not run for
these benches.
