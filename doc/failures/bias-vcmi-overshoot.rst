VCMI overshoots after enable
============================

After EN rises, the gate of the VCMI follower charged from its level-shift current before the replica node had settled. The follower then drove VCMI to about 0.59 V at ss_cold and -40 C, against a final value of 0.23 V, and only the follower sink could discharge the 2.9 pF. With the later start-up kick, which pulls VP to ground, the same happened because every PMOS copy then runs at several times its final current. The kick now goes through a W = 0.42 um, L = 2 um device, the follower gate is held at VSS while KICK is high, and the replica sinks hang on the core node VN rather than on the slower output reference. VCMI now rises without overshoot and is within 7 mV of its final value 500 ns after EN at every corner.
