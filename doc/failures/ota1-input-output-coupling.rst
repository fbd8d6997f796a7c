OTA1 inputs over the drains of their own output
===============================================

Moving the input trunks of kunar_ota1 away from the sampling clocks first
put the INP trunk straight over an OUTP drain column of the second-stage
load row, and the INN trunk beside an OUTN column. The coupling of each
input to the output of its own sign (INP to OUTP, INN to OUTN) is positive
feedback, and it came to 0.28 fF against 0.05 fF of the negative kind. In
the mdac1 array this is lost beside 250 fF of Cf, but ota1_loop probes the
loop between the summing node and the OTA pin, where the pin carries little
more than its gate capacitance. That local loop made the differential
return ratio negative at low frequency, and `signoff sim` of ota1_loop on
the extracted cell printed a phase margin of -180 degrees at every corner.

The trunk placement of `layout/kunar_ota1.py` now keeps an input trunk
1.3 um from the drops of the output of its own sign and 0.6 um from those of
the other, and starts the search for both inputs from the middle of the
input pair. The same couplings are now 0.07 fF of the positive kind against
0.25 fF of the negative kind, and the extracted ota1_loop gives 71.4 degrees
at tt and 27 C.
