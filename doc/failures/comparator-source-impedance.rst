Threshold shift from unequal source impedances
==============================================

In the comparator testbench the comparators at the -0.4 V and +0.4 V thresholds decided wrongly at 1 mV of overdrive, while those at 0 and at -0.2 V and +0.2 V did not.
The signal pins are driven through 50 ohm and the threshold pins through 10 ohm, so the gate kick from the falling tail node and drains settles on the two pairs differently.
At a +/-0.4 V threshold one device on each side carries most of the current, and the kick on its gate depends on which source impedance it has.
The table script measures the resulting shift at 0.75 mV at the +/-0.2 V thresholds and 1.75 mV to 2 mV at the +/-0.4 V thresholds at all three corners, which is small against the 200 mV that the redundancy tolerates.
With every source at 10 ohm all five thresholds decide correctly at 1 mV, which confirms the cause.
The testbench therefore checks the decisions at the non-zero thresholds with 5 mV of overdrive and measures the 1 mV delay at threshold 0, where the two pairs see the same conditions.
