* redundancy_input.inc   input sources, written by scripts/staircase.py
Vinp  vinp_src  0  pwl(0.000n 0.901563 1020.000n 0.901563 1020.500n 0.510938 1220.000n 0.510938 1220.500n 0.751563 1420.000n 0.751563 1420.500n 0.814063 1620.000n 0.814063 1620.500n 0.860938 1820.000n 0.860938 1820.500n 0.970313 2020.000n 0.970313 2020.500n 1.032812 2220.000n 1.032812 2220.500n 1.064062 2420.000n 1.064062 2420.500n 1.289062 2620.000n 1.289062 2620.500n 0.901563)
Vinn  vinn_src  0  pwl(0.000n 0.898438 1020.000n 0.898438 1020.500n 1.289062 1220.000n 1.289062 1220.500n 1.048437 1420.000n 1.048437 1420.500n 0.985938 1620.000n 0.985938 1620.500n 0.939063 1820.000n 0.939063 1820.500n 0.829688 2020.000n 0.829688 2020.500n 0.767188 2220.000n 0.767188 2220.500n 0.735938 2420.000n 0.735938 2420.500n 0.510938 2620.000n 0.510938 2620.500n 0.898438)
.tran 0.5n 3750.0n 0 5.0n
