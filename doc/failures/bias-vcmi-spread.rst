VCMI spread over corners
========================

The first open-loop replica took its source from a divider at a fixed fraction of VDD and ran at a copy of the core current. Its error against the reference swung from +65 mV at ss_cold, -40 C to -62 mV at ff_hot, 85 C. Every term moved the same way: the drop shrinks with VDD, the constant-gm current (and the replica density) is lowest where the resistors are high and cold, and the sinks under the replica lose about 7 % at 0.2 V drain voltage. The drop is now made by R1 carrying the replica current plus the current of RG, which is the replica VSG over a resistor, so the drop grows with VSG and does not follow VDD. The error is now +43 mV to -40 mV.
