MDAC preset tied the OTA outputs to the ladder tap
==================================================

The first preset connected OUTP and OUTN to VCM while PRE was high, because the
sense capacitors Cc hang directly on the outputs. In the whole-converter run at
tt (adc_dc) the six OTAs then drove the 0.9 V ladder tap through the preset
switches, pulled every tap up to about 1.6 V for the 520 ns of the preset, and
the output common modes took until about 1 us to recover. The sense plates now
reach the outputs through a low-threshold transmission gate that opens while
PRE is high, and only the plates are tied to VCM and the IB node. After the
change the taps settle by 250 ns and the output common modes are back at 0.9 V
about 150 ns after the preset ends.
