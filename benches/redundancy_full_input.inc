* redundancy_full_input.inc   input sources, written by scripts/staircase.py
Vinp  vinp_src  0  pwl(0.000n 0.901563 1020.000n 0.901563 1020.500n 0.510938 1220.000n 0.510938 1220.500n 0.526563 1420.000n 0.526563 1420.500n 0.576562 1620.000n 0.576562 1620.500n 0.626563 1820.000n 0.626563 1820.500n 0.676562 2020.000n 0.676562 2020.500n 0.726562 2220.000n 0.726562 2220.500n 0.776563 2420.000n 0.776563 2420.500n 0.826563 2620.000n 0.826563 2620.500n 0.876563 2820.000n 0.876563 2820.500n 0.926562 3020.000n 0.926562 3020.500n 0.976562 3220.000n 0.976562 3220.500n 1.026563 3420.000n 1.026563 3420.500n 1.076563 3620.000n 1.076563 3620.500n 1.126562 3820.000n 1.126562 3820.500n 1.176563 4020.000n 1.176563 4020.500n 1.226562 4220.000n 1.226562 4220.500n 1.276563 4420.000n 1.276563 4420.500n 1.289062 4620.000n 1.289062 4620.500n 0.901563)
Vinn  vinn_src  0  pwl(0.000n 0.898438 1020.000n 0.898438 1020.500n 1.289062 1220.000n 1.289062 1220.500n 1.273438 1420.000n 1.273438 1420.500n 1.223438 1620.000n 1.223438 1620.500n 1.173437 1820.000n 1.173437 1820.500n 1.123438 2020.000n 1.123438 2020.500n 1.073438 2220.000n 1.073438 2220.500n 1.023438 2420.000n 1.023438 2420.500n 0.973437 2620.000n 0.973437 2620.500n 0.923438 2820.000n 0.923438 2820.500n 0.873438 3020.000n 0.873438 3020.500n 0.823438 3220.000n 0.823438 3220.500n 0.773438 3420.000n 0.773438 3420.500n 0.723438 3620.000n 0.723438 3620.500n 0.673438 3820.000n 0.673438 3820.500n 0.623437 4020.000n 0.623437 4020.500n 0.573438 4220.000n 0.573438 4220.500n 0.523438 4420.000n 0.523438 4420.500n 0.510938 4620.000n 0.510938 4620.500n 0.898438)
.tran 0.5n 5750.0n 0 5.0n
