==================================
Stage 2 and stage 3 MDAC layouts
==================================

1. Design
=========

``kunar_mdac2`` (stage 2) and ``kunar_mdac3`` (stages 3 to 6) are drawn by
``layout/kunar_mdac1.py``, the script of stage 1, with the placement of
stage 1. The capacitor array sits at the top in a ring of dummies, the
input, feedback, DAC and gating switch rows lie below it, then the OTA, and
the CMFB rows at the bottom. The trunks are at the left, the summing nodes
on met1 under a met2 shield tied to VSS. Each stage has its own table of
array rows with their unit sizes (``ARRAYS``) and its own switch widths and
drawn fingers (``SIZES``). The input gates of stages 2 and 3 are drawn in
fingers of 3.25 um or less, which LVS merges into the single devices of the
schematics.

Each stage holds its own OTA, ``kunar_ota2`` or ``kunar_ota3``, drawn by
``layout/kunar_ota1.py`` from the placement of OTA1, and ``signoff/kunar.toml``
simulates the extractions of both stages. Sections 3 and 4 were measured
on earlier drawings, named by commit, with OTA1 in place of the stage's own
OTA; the figures of the drawing as it stands are those of the sign-off run
named in the README.

The array rows are given in the following table, from the bottom, as the
bottom-plate net of each column. The top plate is the summing node of the
side in the signal rows and RTP, RTN, CSP or CSN of the side elsewhere.
Stage 1 is listed for comparison.

=====  =====================  ===================  ===========================
Row    Stage 1 (5.44 um)      Stage 2 (5.44 um)    Stage 3
=====  =====================  ===================  ===========================
0      RBP RBP RBP RBP        FP AP                FP AP (3.80 um)
1      FP AP BP FP            AN FN                AN FN (3.80 um)
2      FN AN BN FN            FN BN                FN BN (3.80 um)
3      FN BN AN FN            BP FP                BP FP (3.80 um)
4      FP BP AP FP            (none)               (none)
5      RBN RBN RBN RBN        (none)               (none)
6      CMC CMC CMC CMC        (none)               (none)
=====  =====================  ===================  ===========================

Stages 2 and 3 draw their CMFB capacitors in a second array, with its own
ring of dummies, below the CMFB switch rows. Its rows are given in the
following table, from the bottom, in the same way.

=====  =================  ===========================
Row    Stage 2            Stage 3
=====  =================  ===========================
0      RBP RBN (5.44 um)  RBP RBN (5.44 um)
1      CMC CMC (5.44 um)  CMC CMC (3.80 um)
2      RBP RBN (5.44 um)  RBP RBN (5.44 um)
=====  =================  ===========================

2. Matching
===========

The signal rows go P, N, N, P with mirrored columns, so Cf and Cs of each
side have their centroid at the centre of the signal rows in every stage.
With one unit for each Cs half, the halves of stages 2 and 3 are not
common-centroid by themselves but lie point-symmetric about that centre.
Every unit of a two-column row is an end unit, so the strap ends and end
tabs of stage 1 fall on Cf and Cs alike. The ratio capacitors of stage 3
and its sense capacitors are 3.80 um half units, and each refresh
capacitor is two 5.44 um units, as in the schematic. The refresh and sense
capacitors of stages 2 and 3 lie P left and N right in their own array next
to the CMFB switches, because their bottom plates must carry little wiring
(``failures/mdac3-layout-cmfb-trunks.rst``). Stage 3 keeps the 5.44 um
pitch throughout.

The top-plate exit of each signal row passes the first unit of the row
below, at 0.065 fF in stage 2 (measured by exchanging the columns of one
row in a trial drawing). A coupling from a summing node to a DAC
plate of the other side shrinks that half's step, and one to a plate of its
own side enlarges it. The N rows of stages 2 and 3 therefore start with A
and F, so that SP's exit passes FN and SN's exits pass FP and AN. The first
drawing (commit 85045bd) started them with F and B, which coupled SP to BN
alone (section 4 gives both).

The couplings below come from ``signoff extract`` of each cell on the
drawing of commit 7fbf551 (capacitances only). Cs/Cf is estimated from the
extracted wiring capacitance between each summing node and its own plates,
with the nominal unit (62.5 fF in stage 2, 31.25 fF in stage 3).

=========================================  ===============  ===============
Figure                                     Stage 2          Stage 3
=========================================  ===============  ===============
Cs/Cf, P side (A half, B half)             1.0004, 0.9999   1.0010, 0.9997
Cs/Cf, N side (A half, B half)             1.0011, 1.0005   1.0024, 1.0006
SP to SN                                   7.94 fF          7.31 fF
SP to VSS, SN to VSS                       37.7, 34.4 fF    35.7, 32.3 fF
SP to AN, BN and FN                        0.068, 0.034,    0.043, 0.033,
                                           0.146 fF         0.115 fF
SN to AP, BP and FP                        0.037, 0.067,    0.036, 0.043,
                                           0.123 fF         0.093 fF
=========================================  ===============  ===============

3. Physical verification
========================

DRC and LVS were run with ``signoff run CONFIG --only drc,lvs`` on a
configuration that lists ``kunar_ota1``, ``kunar_mdac2`` and
``kunar_mdac3`` with copies of the stage schematics whose XOTA line names
``kunar_ota1`` (15.5 s of CPU). The results on commit 7fbf551 are given in
the following table.

===========================  ===============================  ===============================
Check                        kunar_mdac2                      kunar_mdac3
===========================  ===============================  ===============================
DRC, KLayout and Magic       no violation                     no violation
LVS                          153 devices and 24 ports match   151 devices and 24 ports match
Size                         116.14 um by 325.55 um           116.14 um by 314.40 um
Area (OTA1 4,778 um2)        37,809 um2                       36,514 um2
===========================  ===============================  ===============================

With ``tests/faults/mdac2_feedback_cap.patch`` applied to a copy of the
tree of commit eeeaa58, the patched stage-2 layout and schematic matched in
the same run (151 devices), and the patched layout against the unpatched schematic
failed on XCFP1 and XCFN1. The drawing of stage 1 is unchanged: its GDS
after the change equals the one before in every layer (XOR empty), and
``signoff extract signoff/kunar_mdac1.toml kunar_mdac1`` still matches.

With its CMFB array (commit 51b7b60, own OTA3 inside), ``kunar_mdac3``
is 103.14 um by 336.65 um (34,722 um2, 3,068 um2 more than before the
array). ``signoff run`` of a copy of ``signoff/kunar_mdac3.toml`` with
``--only drc,lvs`` passed on it (no DRC violation in KLayout or Magic,
LVS matched, 9 s of CPU). The GDS of stages 1 and 2 is unchanged by the
array (XOR empty in every layer).

4. Gain on the extracted stages
===============================

``mdac2_gain`` and ``mdac3_gain`` were run with ``signoff sim CONFIG BENCH
--corner CORNER -j 1`` on a configuration like ``signoff/kunar.toml`` in
which stages 2 and 3 carry their layout keys (OTA1 inside, extracted by
Magic with capacitances) and every other block but ``kunar_ota1`` is a
schematic. The references are the same benches on the stage schematics of
commit 51c1aaa (unchanged since), once with OTA1 in place of the stage's
OTA and once as committed (``signoff/kunar.toml``, own OTA). The following
table gives the row figure (``stage_error_pct``, the worse of the
full-scale pair and the DAC step) in percent. The gain error and the DAC
steps at the upper and lower threshold are those of the extracted drawing
of commit 7fbf551, and the CPU time is that of its run, with two runs at a
time on a shared machine.

=====  ========  ==========  =====================  ==========  =========  =========  ======
Stage  Corner    Extracted,  Gain error,            Extracted,  Schematic  Schematic  CPU
                 7fbf551     DAC steps              85045bd     OTA1       own OTA
=====  ========  ==========  =====================  ==========  =========  =========  ======
2      tt        0.167       0.167, 0.103, 0.038    0.190       0.049      0.045      110 s
2      ss_cold   0.120       0.120, 0.073, 0.036    0.181                  0.025      113 s
2      ff_hot    0.137       0.125, 0.137, 0.039    0.234                  0.121      124 s
3      tt        0.361       0.361, 0.242, 0.058    0.408       0.066      0.032      104 s
3      ss_cold   0.260       0.260, 0.230, 0.073    0.363                  0.055      95 s
3      ff_hot    0.417       0.417, 0.316, 0.098    0.511                  0.039      99 s
=====  ========  ==========  =====================  ==========  =========  =========  ======

The rows allow 0.8 % in stage 2 and 1.6 % in stage 3, so both are met on
the extracted drawings with OTA1 at the three corners. The new row order
lowered the upper DAC step by 0.05 % to 0.20 % against the first drawing.
The rise of the gain error over the schematic is consistent with the
summing-node capacitance of the drawing (about 36 fF to VSS and 7 fF
between SP and SN), which lowers the feedback factor and weighs more in
stage 3, whose Cf is a quarter of stage 1's. It was not separated from the
other parasitics. The residues of the
extracted and schematic runs of ``mdac3_gain`` at tt were plotted and
settle alike within each amplify phase, the extracted one slightly slower.
The figures with OTA2 and OTA3 in place are not yet measured.
