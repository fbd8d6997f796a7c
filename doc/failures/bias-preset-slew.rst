Bias and ladder still moving at the end of the preset
=====================================================

With the clock generator and the six MDACs on the bias and the ladder, the
IB nodes fall about 1.2 V from VDD onto the preset's load, and the bias
block slews them with its 5 uA sinks. IB1 carries stage 1's share, about
1.3 pF judged by its slew rate, and takes the whole preset. The fall couples into T09 through the
1.9 pF of CMFB capacitors that the preset hangs between T09 and the IB
nodes, and T09 recovers through the ladder's 20 kohm tap resistance. On
the tree of commit 6b3cf5f, with the extracted stage 1, the bias_startup
bench read OTA1's current 31.4 % from final at ss_cold and -40 C, and the
refladder bench read T09 52.5 mV low at ss_cold. At ff_hot the two read
0.37 % to 2.16 % and 1.6 mV. The tt corner was not rerun on that tree. The
converter's own wake-up rows hold at every corner, because the refreshes
after the preset correct the CMFB charge before the first sample at 1 us.

1. Attempts
===========

Every figure below is from ``signoff sim signoff/kunar.toml BENCH --corner
CORNER`` with stage 1 extracted from its layout and every other block a
schematic. The bias_startup figures span -40 C, 27 C and 85 C. The
attempts were the following, and none of them is kept.

1. A slew assist in kunar_bias took bias_startup at ss_cold and -40 C from
   8 % to 2 % but left the T09 part. It was taken out again.
2. A wake-up boost in kunar_bias (commit 367695f) added sinks on every IB
   node for 90 ns to 140 ns after EN rose, four units on IB1 and one on
   each other node, fed by a resistor-fed diode that is up before the bias
   core and timed by an RC delay on EN. The IB nodes then sat 0.27 V
   (ss_cold) to 0.34 V (ff_hot) below their level and returned within
   about 100 ns. It took bias_startup at ss_cold from 31.4 % to 0.30 % to
   0.63 % (tt 0.08 % to 0.57 %) and refladder at ss_cold from 52.5 mV to
   5.0 mV (tt 2.7 mV). The wake_cmfb rows at tt and ss_cold and adc_dc at
   tt held (exact codes, 1.007 mW). At ff_hot, however, refladder went
   from 1.6 mV to 30.0 mV and bias_startup from the range 0.37 % to 2.16 %
   to the range 0.96 % to 6.49 %. In a rerun of the deck with ngspice's
   default settings that saved the stage outputs, the OTAs were biased
   early in the preset with their common-mode loops open, the stage-3 and
   stage-5 outputs sat at VDD, and most of the charge into T09 came
   through their off low-threshold sense and refresh gates.
3. The boost of attempt 2 with standard-threshold devices on the output
   side of the sense and refresh gates of kunar_mdac2 and kunar_mdac3
   (XQ4, XQ5, XK1 and XK5, commit 9e4346c) read refladder 4.9 mV at
   ss_cold, 2.4 mV at tt and 5.5 mV at ff_hot, and bias_startup 0.30 % to
   0.84 % at ss_cold, 0.08 % to 0.24 % at tt and 0.97 % to 5.00 % at
   ff_hot. The wake_cmfb rows held at tt (0.9 mV, 0 LSB) and ss_cold (3.8
   mV, 0 LSB), and adc_dc at tt printed the exact codes at 1.007 mW with
   the output common mode 21.9 mV from 0.9 V. The cm_recovery bench at
   ss_cold, however, went from 4.7 mV to 46.0 mV (cm_settled from 16.7 mV
   to 43.4 mV), which points to standard-threshold gates conducting poorly
   near 0.9 V at ss and -40 C. With only the PMOS at standard threshold it
   read 13.3 mV against its 10 mV limit (refladder 5.5 mV at ff_hot,
   bias_startup 0.30 % to 0.76 % at ss_cold and 0.96 % to 4.94 % at
   ff_hot). Both the gates and the boost were reverted.

2. Outlook
==========

The ff_hot ladder reading is fragile. The deck of the ff_hot refladder run
on commit 6b3cf5f, rerun with ngspice's default settings in place of those
that signoff sets (ngbehavior=hsa among them), read 38.2 mV instead of 1.6
mV, so the figure appears to hinge on where the open-loop stage outputs
settle during the preset. A fix wants the IB nodes at their level early in
the preset together with output-side gates that neither leak from a railed
output at ff_hot nor slow the refresh at ss_cold, or stage outputs held off
the rails while PRE is high. The boost also left OTA1's current 5 % from
final at ff_hot and 85 C, for a cause not isolated.
