Stage-1 summing node coupled to the opposite output
===================================================

The first drawing of kunar_mdac1 gave a stage-1 gain error of -0.995 % at tt
in mdac1_gain on the extracted layout, against -0.116 % on the schematic. The
extraction showed 4.7 fF between the summing node SN and OUTP, and 7.4 fF
between SP and the CMFB sense plate CSN, while each side's other cross
couplings stayed below 1 fF. A summing node coupled to the output of the
other side acts as a negative feedback capacitor, so about 5 fF against the
250 fF of Cf raised the residue gain by about 1 %. The SN trunk ran beside
the OUTP trunk over the height of the block, the SP and SN tracks ran beside
the output tracks along the switch rows, and the split CMFB row sent CSN out
through the gap beside the SP strap. The trunks now start with SN and SP
at the edge of the wiring, followed by quiet nets. The top-plate
switches sit at the end of their row, the summing-node tracks above the
OTA are the ones nearest its inputs, and the split row is the top row of
the array. The cross couplings are now below 1 fF on both sides,
and the gain error on the extracted layout is below 0.1 % at tt, ss_cold
and ff_hot.
