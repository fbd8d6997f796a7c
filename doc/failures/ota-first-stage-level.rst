OTA output common mode low at ss_cold
=====================================

With every stage's output common mode read at the end of amplify over the
staircase (adc_dc, ss_cold, schematic), stages 1 and 2 sat 27 mV to 32 mV
below the 0.9 V reference and stages 3 to 6 about 8 mV above it. An ideal
CMFB in ota1_op gave the same 26 mV, so the error is static. The first-stage
common-mode loop of OTA1 and OTA2 settled its outputs 16.6 mV above the
replica level, because the split-gate tail XMST gave 1.0 uA where the load
diode needed 1.21 uA (twice the DA current), and the pair had to unbalance
to supply it. The second stage then drew 25 % more current than the PMOS
loads at IB, and the SC CMFB could only pull CMC, and with it the outputs,
down until they matched. XMST was widened from 0.8 um to 0.9 um in OTA1 and
OTA2, which balances the pair at tt. The static output common mode of OTA1
is then -12.5 mV, -2.7 mV and +7.3 mV at ss_cold, tt and ff_hot (ota1_op
with an ideal CMFB, against -26 mV, -15 mV and -4 mV before). OTA3 already
had this ratio. The output_common_mode row holds every stage within 30 mV.

A stage-2 level 100 mV low, seen once in a review run, did not appear in
these runs: stage 2 read within 4 mV of stage 1 at every staircase sample.
