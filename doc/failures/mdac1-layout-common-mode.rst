Drawn stage 1 sits high at ff_hot (open)
========================================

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
ff_hot; tt and ss_cold were not run on the schematic for this comparison.
The extraction holds capacitances only, so the cause is a charge effect of
the switching and not a static level. The extracted netlist shows CMC coupled unevenly
to the CMFB plates of the two sides (22 fF to RBN against 1.2 fF to RBP,
17.5 fF to RTP against 2.7 fF to RTN, 15.9 fF to CSN against 7.9 fF to CSP),
which the schematic does not have; whether those couplings, the clock
wiring or the switch diffusions set the shift is not yet found. The row
stays in ``signoff/pending`` as a measured miss until it is.
