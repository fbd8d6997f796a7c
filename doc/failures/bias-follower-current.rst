VCMI follower starved at cold
=============================

The current of RG flows into VCMI, so the follower runs at its sink current minus about 1.9 uA. That difference falls much faster than the level-shift current when the core current drops, and at tt, -40 C the follower VGS came out 20 mV below the level-shift VGS, which put 27 mV of temperature drift on VCMI. RLS now bleeds the level-shift diode in the same ratio (1.37 Mohm across the diode against 526 kohm for RG), so the two currents keep their 1:4 ratio. This cut the drift of VCMI from -40 C to 85 C at tt from 51 mV to 30 mV.
