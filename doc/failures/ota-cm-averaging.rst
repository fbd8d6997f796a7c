OTA first-stage common mode by resistive averaging
==================================================

The first stage was first meant to hold its output common mode by averaging
its two outputs onto the NMOS load gates through a pair of resistors. The
resistors must be well above the first-stage output resistance (about
0.8 Mohm) so that they do not cut the differential gain, and res_high_po has
only about 325 ohm per square, so each resistor would have needed close to
10,000 squares. The averaging is done instead by a split-gate pair of
nfet_01v8_lvt devices (gates on the two outputs) against a pair on a replica
of one second-stage finger, whose difference current is mirrored onto the
load gates. The replica makes the first-stage output level track the
second-stage NMOS, so the second-stage current is set by ratio at every
corner.
