OTA1 tail headroom under mismatch
=================================

A 30-sample mismatch run of the OTA1 operating point with the bias block gave
the tail Vsd - Vdsat a sigma of 29 mV to 32 mV, almost all of it from VCMI
(sigma 36 mV to 40 mV), on a mean of 0.136 V at ff_hot, 0.164 V at tt and
0.184 V at ss_cold. The mean less 3 sigma was 0.049 V to 0.087 V against the
0.1 V row. The VCMI replica in kunar_bias was a pfet_01v8 of W/L = 1/0.5 um,
while the input pairs of all three OTAs are 1 um long. At the same current
density the short replica has a VSG about 75 mV below that of the pairs, so
the tail of each OTA sat 75 mV above the level S that the drop across R1 is
meant to set. The replica is now W/L = 2/1 um, the pairs' length. VCMI falls
by 50 mV to 75 mV (0.154 V at ss_cold, 0.309 V at tt, 0.456 V at ff_hot), the
nominal tail headroom is 0.222 V to 0.232 V, and the mean less 3 sigma of 30
samples is 0.136 V at ss_cold, 0.150 V at tt and 0.142 V at ff_hot. The
sigma itself is unchanged, because it comes from the constant-gm current
through R1 and from the replica's own threshold.
