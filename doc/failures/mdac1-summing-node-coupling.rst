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

Sampling clocks beside the OTA inputs
-------------------------------------

With the gain error met, a nominal `signoff sim` of mdac1_offset (stage 1 at
zero input) on the extracted layout read 12.72 mV at tt, 10.53 mV at ss_cold
and 15.50 mV at ff_hot, against 0.00 mV on the schematic. PS falls and PSB
rises after the top-plate switches open, so any charge they couple into a
floating summing node stays there. The extraction gave 2.77 fF between SP
and PS and 1.46 fF between SN and PSB, against 0.29 fF and 0.10 fF for the
crossed pairs, and both differences push the residue the same way. Inside
kunar_ota1 the INN trunk ran 21 um beside the PS trunk (2.44 fF) and the
INP trunk 10 um beside the PSB trunk (1.12 fF). In kunar_mdac1 the port
stubs of PS and PSB ran beside those of INN and INP.

PS now leaves the OTA at its bottom edge, below the input pair, and enters
the MDAC in the channel under the OTA. PSB, and every drop of either clock,
keeps 2.5 um from the input trunks, and kunar_mdac1 refuses an OTA whose
clock port lies within 2.5 um of an input port. The table gives the
couplings of the extracted kunar_mdac1 and the offset from one nominal run
of mdac1_offset at each corner on the extracted layout.

| Figure | Before | After |
|---|---|---|
| SP to PS, SN to PS | 2.77 fF, 0.29 fF | 0.055 fF, 0.050 fF |
| SP to PSB, SN to PSB | 0.10 fF, 1.46 fF | 0.101 fF, 0.143 fF |
| Offset at tt | 12.72 mV | -0.20 mV |
| Offset at ss_cold | 10.53 mV | -0.17 mV |
| Offset at ff_hot | 15.50 mV | -0.22 mV |

The stage-1 gain error in mdac1_gain on the extracted layout is now 0.076 %
at tt, 0.043 % at ss_cold and 0.020 % at ff_hot.
