Bias and ladder still moving at the end of the preset
=====================================================

With the clock generator and the six MDACs on the bias and the ladder, the
IB nodes fall about 1.2 V from VDD onto the preset's 1.15 pF each, and the
bias block slews them with its 5 uA. The fall couples into T09 through the
1.9 pF of CMFB capacitors that the preset hangs between T09 and the IB
nodes, and T09 recovers through the ladder's tap resistance. At the end of
the preset the OTA bias currents are 2 % to 11 % from their final value at
ss_cold and tt -40 C (7 % at tt -40 C with the drawn stage 1), and T09 is
35 mV low at ss_cold. A slew assist in kunar_bias took ss_cold -40 C from
8 % to 2 % but left the T09 part, and was taken out again. The converter's
own wake-up rows hold at every corner, because the refreshes after the
preset correct the CMFB charge before the first sample at 1 us, so the two
preset rows stay as measured misses. The fix wants either IB nodes that do
not start at VDD or a preset that connects the IB side only once the bias
has settled.
