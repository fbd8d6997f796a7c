OTA3 layout and its narrow first-stage loads
============================================

The first drawing of kunar_ota3 (commit 48fc51d) took the finger patterns of
stage 1 and made each device's fingers as narrow as its pattern needed. The
first-stage loads XMLP and XMLN, two 1 um fingers each in the schematic
(w = 2, l = 2), became four 0.5 um fingers in two rows, and the cascodes
0.5 um fingers. A narrower finger falls in another model bin. `signoff sim`
of ota3_loop at ff_hot and -40 C, on a scratch copy of
`signoff/kunar.toml` that gives kunar_ota2 and kunar_ota3 their layout keys
with capacitance only, read a differential phase margin of 57.75 deg on the
extracted cell, under the 60 deg limit, against 65.29 deg on the schematic.
The schematic netlist of the same run with only the loads split into
0.5 um fingers read 60.79 deg, so the split alone cost 4.5 deg.

The loads are now a cross-coupled quad: each of the two rows holds one
1 um finger of each side on a shared source, in opposite order. The
cascodes are one 1 um finger each. The D1P and D1N trunks keep 3 um apart
and their tracks are never neighbours in a channel, because the coupling
between the first-stage outputs loads them twice in differential mode. In
the extraction of commit c58bfeb the two nets carry 33.8 fF and 29.2 fF of
wiring, 3.7 fF of it between them.

On the extracted cell of commit c58bfeb the same run reads 62.03 deg, the
worst of the three corners at -40, 27 and 85 C (62.58 deg at ss_cold, 63.10
deg at tt, both at -40 C).
