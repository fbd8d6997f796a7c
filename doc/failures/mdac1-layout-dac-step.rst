Stage-1 DAC step on the drawn array
===================================

The DAC step of stage 1 is the jump of its residue across a sub-ADC
threshold, against Vref, once the input gain is taken out. mdac1_gain reads
it from inputs 50 mV either side of +Vref/4 and -Vref/4. On the schematic it
is 0.025 % at ff_hot and 85 C. With the drawn stage 1, extracted with its
capacitances, it is 0.300 % to 0.438 % and misses the 0.4 % of
stage1_dac_step at ff_hot (0.422 % at 27 C, 0.438 % at 85 C). Every figure
here is from ``signoff sim signoff/kunar.toml mdac1_gain`` on commit
f73e540, with every other block a schematic. The row is listed in
``signoff/pending``.

Two parts of the extracted netlist make the error, and both are in the
drawing.

1. The DAC gate nets (GAPP to GBNN) and the decision lines DH, DHB, DL and
   DLB couple 0.09 fF to 0.22 fF each into SP and SN, unequally between the
   two sides. They hold fixed levels while the array samples and switch with
   the decision in amplify, so their charge moves the residue by a step that
   depends on the decision. Deleting these 24 couplings from the extraction
   took the ff_hot figure at 85 C from 0.438 % to 0.252 %.
2. The rest acts as a Cs/Cf ratio 0.24 % high, which the input gain shows
   too (-0.24 % at ff_hot and 85 C against 0.00 % on the schematic). SN
   couples 0.78 fF to OUTP, which acts against Cf, and 0.33 fF less to FN
   than SP does to FP, so that Cs/Cf is 1.0045 on the N side against 1.0003
   on the P side.

The mend is in ``layout/kunar_mdac1.py``: the gate and decision nets kept
away from the summing nodes or coupled equally into both, and the N-side
summing node wired as the P side. ``spice/kunar_mdac1.spice`` is left as it
is, because the layout must keep matching it.

The full-scale pair of the same bench (stage1_gain_error) holds at 0.014 %
to 0.165 %, because a +1 and a -1 decision at +/-0.78 V move the plates by
only 0.02 V and see a ratio error at about a thirty-eighth.
