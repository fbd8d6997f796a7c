OTA1 first-stage common-mode loop margin
========================================

Broken between its drive VGD and the load gates VGL, the first-stage
common-mode loop of OTA1 crossed over at 15 MHz to 20 MHz with 44 deg of
margin at tt and 40.5 deg at ff_hot and 85 C. The control diode was a single
nfet_01v8 finger of 1/2 um at 1.5 uA, whose 17 uS against the 0.2 pF of the
two load gates put a pole at 13 MHz, inside the crossover. The diode is now
two fingers at 2.9 uA and the PMOS mirror that drives it four fingers, so the
load mirror ratio falls from eight to four, the loop gain stays the same and
the pole moves to about 25 MHz. The margin is now 50 deg to 61 deg over the
three corners and -40, 27 and 85 C, for 1.5 uA more supply current.

The drawn OTA1 adds the wiring of the joined VGD and VGL nets and read
41.9 deg at ff_hot and 85 C with two fingers. The diode is now three fingers
and the mirror six, the load ratio eight thirds, and the drawn OTA1 reads
46.7 deg there (52.3 deg at tt, 57.8 deg at ss_cold, both at 85 C, the worst
temperature).

With VGL held, the floating summing nodes close a positive loop through the
output common mode, Cf and the input pair, so the circuit with this loop
broken has one pole in the right half-plane (the first stage runs to a rail
within 3 us of a 1 uV step on VGL). The return ratio is therefore negative
from 1 Hz up to its unstable pole, and the margin script judges the loop by
the Nyquist test with that one pole rather than by the sign of its DC ratio.
