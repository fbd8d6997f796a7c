Flash outer thresholds moved by the comparators' own kickback
=============================================================

The flash read stage-6 residues just beyond -0.4 V and +0.4 V as lying
inside them. In the flash_race bench (schematic, commit c2ca504 with the
bench added) the residues of -458 mV and +458 mV, 58 mV beyond the outer
thresholds, gave a flash count one too close to the centre at tt and
ss_cold, and +463 mV did at ff_hot; the residues 150 mV beyond were read
correctly. Every residue held its value until the comparator clock rose,
and the comparators had decided within 0.3 ns of that edge, 0.6 ns before
P1 fell and 3 ns before stage 6's output short closed at ss_cold, so the
clock edges were not the cause.

The flash comparators took their decision on a residue that they had moved
themselves. When CKO rises, the tail node of each StrongARM falls by about
0.5 V, and the channel charge of every input device that conducts is drawn
from its gate. At a residue of -0.46 V the three devices on the 1.13 V output
conduct and those on the 0.67 V output hardly do. The stage-6 output, which
its OTA cannot hold within a fraction of a nanosecond, fell by 45 mV in
common mode and moved 45 mV toward zero differentially (ss_cold), while the
ladder taps with 0.48 pF each moved by about 10 mV.

At the outer thresholds each input pair sees +/-0.2 V, so at ss_cold the
devices at 0.7 V are near cut-off and the decision rests on the 1.1 V devices
alone. A sweep of one comparator driven through 50 ohm at ss_cold put the
-0.4 V threshold at -0.41 V with the residue at the taps' common mode of
0.9 V, and 20 mV further out for every 10 mV that the residue's common mode
lay below it. The kick therefore moved the outer thresholds by roughly
100 mV. Three other cures were tried on copies of the ss_cold deck. A
125 fF capacitor on each stage-6 output, or a 5 kohm and 1 pF filter in
front of the flash, cut the kick but slowed the stage's common-mode settling,
which left the residue 20 mV to 25 mV low at the end of amplify, and one or
two misreads stayed. A 10 kohm and 0.5 pF filter left one. Clock-driven dummy
devices that return the kick charge on the signal gates mended the levels
58 mV out and broke those 150 mV out.

Each flash comparator input, residue and tap alike, now has its own 40 kohm
res_high_po resistor and 31 fF MIM capacitor. At its threshold a comparator's
signal and threshold gates sit at equal voltages behind equal networks, so
their kicks are equal whatever the source behind them, and the 40 kohm keeps
the kick charge off the stage-6 output for the duration of the decision. The
time constant of about 1.6 ns is short against the amplify phase, and the
filter holds the comparator inputs for a few nanoseconds after the output
short closes. The sub-ADCs keep their direct inputs, because the redundancy
absorbs the same effect there.

After the change the flash_race bench reads no misread level at tt, ss_cold
and ff_hot (doc/records.rst, section on the race at the comparators). At
ss_cold a residue 28 mV beyond an outer threshold is still read inside it,
so the outer thresholds lie 28 mV to 58 mV out there, against 58 mV to
148 mV before.
