OTA2 and OTA3 input trunks beside the outputs
=============================================

In the first trial drawing of kunar_ota2 and kunar_ota3 (a working copy on
commit 668c54e) the input trunks were placed in the order of the stage-1
script, after the bias and enable trunks. Those took the gaps over the
input pair that clear the output drops, and the shorter mirror row put the
PSB drop of XMHP over the middle of the pair, so INP ended 15 um and 13 um
to the right of the pair, in kunar_ota3 0.9 um beside the OUTN trunk
along 14 um. The extraction held 1.41 fF from INP to OUTN, against 0.09 fF
from INN to OUTP, and `signoff sim` of ota3_loop at tt and 27 C read a
return ratio of 38.4 dB at low frequency, against 71.8 dB on the schematic.

The input trunks of kunar_ota2 and kunar_ota3 are now placed first, and
XMHP ends their mirror rows, so both inputs start from the middle of the
input pair. In the extraction of commit c58bfeb every input-to-output
coupling of kunar_ota3 is below 0.05 fF, and the same run reads 75.1 dB.
kunar_ota1 keeps its own order and its drawing.
