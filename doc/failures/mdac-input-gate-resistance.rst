Stage-1 input gates too resistive at ss_cold
============================================

The first stage-1 input transmission gates (13/26 um for Cf and 6.5/13 um for
each Cs half) gave the three gates of one side a combined peak of 322 ohm near
0.95 V at ss_cold, with 287 ohm between the peak and the lowest value, in the
switch_ron1 sweep. That misses the 300 ohm and +/-100 ohm targets of the
sampling network. Every input gate was widened by half again, which brings the
peak to 213 ohm and the spread to 190 ohm at ss_cold. The 1/2 um low-threshold
gates of the CMFB, the preset and the OTA first-stage short peaked at 11 kohm
there and were widened to 1.5/3 um (7 kohm).
