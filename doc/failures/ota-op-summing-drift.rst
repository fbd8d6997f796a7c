OTA1 operating point with floating summing nodes
================================================

The first OTA1 operating-point bench returned the summing nodes to VCMI
through 1 Tohm and ran a 3 us transient from power-down. The summing nodes
followed the output common mode through Cf as the OTA woke up and stopped at
0.65 V instead of 0.38 V, which left the tail in triode with 18 uA instead of
27 uA. The return resistors are now 1 Mohm, a time constant of 0.5 us
against the 4 us run, so the operating point is that of an amplify phase
that starts from the sampled VCMI.
