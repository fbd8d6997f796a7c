Tail-reference amplifier ran out of headroom
============================================

The loop that holds the replica source S at five sixths of VDD first used a five-transistor OTA with an NMOS pair. Its inputs sit near 1.5 V, so the tail node is at about 0.75 V. The pass gate, however, must go down to VDD minus a pfet VSG (0.6 V to 0.7 V), and the output device of the pair dropped out of saturation. The loop then had no gain and S sat 50 mV high at -40 C. The amplifier now has diode loads and the pass devices mirror the VT-side load. Its integrating node is the replica drain, whose current is fixed by the sinks. The pass devices were widened to W/L = 8, so they stay saturated with 0.3 V across them. This brought the offset of S to 2 mV at tt and 12 mV at -40 C.
