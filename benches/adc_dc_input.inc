* adc_dc_input.inc   input sources, written by scripts/staircase.py
Vinp  vinp_src  0  pwl(0.000n 1.289062 1020.000n 1.289062 1020.500n 0.526563 1220.000n 0.526563 1220.500n 0.576562 1420.000n 0.576562 1420.500n 0.626563 1620.000n 0.626563 1620.500n 0.676562 1820.000n 0.676562 1820.500n 0.726562 2020.000n 0.726562 2020.500n 0.776563 2220.000n 0.776563 2220.500n 0.826563 2420.000n 0.826563 2420.500n 0.876563 2620.000n 0.876563 2620.500n 0.926562 2820.000n 0.926562 2820.500n 0.976562 3020.000n 0.976562 3020.500n 1.026563 3220.000n 1.026563 3220.500n 1.076563 3420.000n 1.076563 3420.500n 1.126562 3620.000n 1.126562 3620.500n 1.176563 3820.000n 1.176563 3820.500n 1.226562 4020.000n 1.226562 4020.500n 1.276563 4220.000n 1.276563 4220.500n 1.289062)
Vinn  vinn_src  0  pwl(0.000n 0.510938 1020.000n 0.510938 1020.500n 1.273438 1220.000n 1.273438 1220.500n 1.223438 1420.000n 1.223438 1420.500n 1.173437 1620.000n 1.173437 1620.500n 1.123438 1820.000n 1.123438 1820.500n 1.073438 2020.000n 1.073438 2020.500n 1.023438 2220.000n 1.023438 2220.500n 0.973437 2420.000n 0.973437 2420.500n 0.923438 2620.000n 0.923438 2620.500n 0.873438 2820.000n 0.873438 2820.500n 0.823438 3020.000n 0.823438 3020.500n 0.773438 3220.000n 0.773438 3220.500n 0.723438 3420.000n 0.723438 3420.500n 0.673438 3620.000n 0.673438 3620.500n 0.623437 3820.000n 0.623437 3820.500n 0.573438 4020.000n 0.573438 4020.500n 0.523438 4220.000n 0.523438 4220.500n 0.510938)
.tran 0.5n 5350.0n 0 5.0n
