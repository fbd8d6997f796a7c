Stage 2 left low at ss_cold by its own CMFB array
=================================================

Stage 2's CMFB capacitors were moved into an array of their own beside the
CMFB switches, as stage 3's had been, because its refresh bottom plates
also reached their switches over long trunks beside CMC. With that change
the staircase of the CI run of commit 86abf3f read stage 2's output common
mode at -32.9 mV from 0.9 V at ss_cold (row output_common_mode, at most
30 mV), against -27.2 mV before the change, while ff_hot moved from 29.6 mV
to 9.0 mV. The short trunks took away the upward shift that the long ones
had added at every corner, and left the spread of the schematic's own CMFB
offset over the corners, centred low.

OTA2's CMC loads (XM3P, XM3N) are now 14 % wider. CMC then sits higher for
the same second-stage current, and the CMFB, which holds the output common
mode at VCM plus CMC less IB, moves stage 2 up at every corner. In
cm_recovery at cm_step 0.3 a 10 % wider load moved stage 2 from -24.6 mV
to -18.7 mV at ss_cold and from 7.1 mV to 17.1 mV at ff_hot, and OTA2's
phase margins did not move. The CI run of commit ac669a1 read stage 2 at
-24.6 mV at ss_cold and 23.2 mV at ff_hot in the staircase, and the row at
25.0 mV (stage 1 at ss_cold).
