Comparator held its last decision at 1 mV
=========================================

The first cut drove the NAND SR latch straight from the StrongARM outputs OA and OB.
At 1 mV of overdrive the comparator then repeated its previous decision whatever the sign of the input.
The NAND inputs load OA and OB by different amounts depending on the state that the latch holds, because the gate capacitance of each NAND depends on the level of its own output.
That imbalance acts as an offset of more than 1 mV in favour of the held state.
Two inverters now sit between each StrongARM output and the latch, so OA and OB always see the same load, which is reset to the same state every period.
With them the comparator toggles at 0.1 mV of overdrive at threshold 0 (build/comparator/delay.csv).
