OTA bias diode level at ss_cold
===============================

The IB pin of each OTA is a diode-connected pfet_01v8 that was expected to sit
0.6 V to 1.1 V below VDD. With L = 0.5 um at 1.4 uA/um the diode reads
1.07 V at tt and 0.96 V at ff_hot, but 1.21 V at ss_cold, so the pin sits
0.49 V above VSS at 1.7 V. The pfet_01v8 threshold at ss and -40 C keeps the
source-gate voltage above 1.15 V for every length of 0.35 um or more, even at
0.2 uA/um, and a 0.15 um diode would not match the 0.5 um mirrors it feeds.
The diode was kept, because the 5 uA sink in kunar_bias still has about
0.3 V above its saturation voltage there.
