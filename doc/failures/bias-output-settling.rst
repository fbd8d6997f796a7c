Output sinks slowed the core
============================

With the thirty output devices on the core node VN, the IB outputs were still 2 % to 4 % off 500 ns after EN at ss_cold and at tt, -40 C. The core loop has a gain close to one near its operating point, so the 1 pF of output gates settled with a time constant several times C/gm of the diode. The output sinks now hang on their own diode VN2, fed by a PMOS copy of the core current, which sits outside the loop. The enable error dropped below 0.3 % at every corner for 1 uA of extra current.
