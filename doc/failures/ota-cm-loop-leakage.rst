OTA common-mode loop bench at ff_hot
====================================

The first common-mode loop bench set the DC level of the sense node with an
E source behind a very large inductor, open at every analysis frequency. At
ff_hot and 85 C the return ratio then fell below one at 10 Hz and the margin
script found no crossing, because the leakage of the CMC power-down clamp
was the only DC path on the sense node. In the converter the refresh
capacitors restore that node every period, which below the clock frequency
acts as a resistor of 1/(fclk 2 Cr). The bench now uses that resistor from
the level the refresh restores, and the return ratio at 10 Hz is 45 dB to
51 dB at every corner.
