Output common mode still moving at the wake-up sample
=====================================================

With Cr at half of Cc (stage 1: Cc two units, Cr one unit a side) the
wake_cmfb run left 12 mV to 15 mV of common-mode error at the wake-up sample
at every corner, against 10 mV. The preset charges Cc across VCM and the PMOS
bias node correctly, but the outputs float during PRE, and the gate-drain
capacitance of the second-stage PMOS loads (about 13 fF a device in OTA2)
carries the floating output level into the CMC node when the sense plates
return to the outputs. Stage 2 started 70 mV low and the refresh removed only
a third of the error each period. Cr is now twice Cc in every stage, so each
refresh leaves a third of the error, and the same run reads 3.4 mV to 6.9 mV.
The loop benches model the larger Cr, and the OTA1 common-mode margin at
ff_hot fell from 66 deg to 65 deg.
