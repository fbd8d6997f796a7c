* adc_dc_input.inc   input sources, written by scripts/staircase.py
Vinp  vinp_src  0  pwl(0 1.289062 {1020.000n + 0/fclk} 1.289062 {1020.500n + 0/fclk} 0.526563 {1020.000n + 1/fclk} 0.526563 {1020.500n + 1/fclk} 0.576562 {1020.000n + 2/fclk} 0.576562 {1020.500n + 2/fclk} 0.626563 {1020.000n + 3/fclk} 0.626563 {1020.500n + 3/fclk} 0.676562 {1020.000n + 4/fclk} 0.676562 {1020.500n + 4/fclk} 0.726562 {1020.000n + 5/fclk} 0.726562 {1020.500n + 5/fclk} 0.776563 {1020.000n + 6/fclk} 0.776563 {1020.500n + 6/fclk} 0.826563 {1020.000n + 7/fclk} 0.826563 {1020.500n + 7/fclk} 0.876563 {1020.000n + 8/fclk} 0.876563 {1020.500n + 8/fclk} 0.926562 {1020.000n + 9/fclk} 0.926562 {1020.500n + 9/fclk} 0.976562 {1020.000n + 10/fclk} 0.976562 {1020.500n + 10/fclk} 1.026563 {1020.000n + 11/fclk} 1.026563 {1020.500n + 11/fclk} 1.076563 {1020.000n + 12/fclk} 1.076563 {1020.500n + 12/fclk} 1.126562 {1020.000n + 13/fclk} 1.126562 {1020.500n + 13/fclk} 1.176563 {1020.000n + 14/fclk} 1.176563 {1020.500n + 14/fclk} 1.226562 {1020.000n + 15/fclk} 1.226562 {1020.500n + 15/fclk} 1.276563 {1020.000n + 16/fclk} 1.276563 {1020.500n + 16/fclk} 1.289062)
Vinn  vinn_src  0  pwl(0 0.510938 {1020.000n + 0/fclk} 0.510938 {1020.500n + 0/fclk} 1.273438 {1020.000n + 1/fclk} 1.273438 {1020.500n + 1/fclk} 1.223438 {1020.000n + 2/fclk} 1.223438 {1020.500n + 2/fclk} 1.173437 {1020.000n + 3/fclk} 1.173437 {1020.500n + 3/fclk} 1.123438 {1020.000n + 4/fclk} 1.123438 {1020.500n + 4/fclk} 1.073438 {1020.000n + 5/fclk} 1.073438 {1020.500n + 5/fclk} 1.023438 {1020.000n + 6/fclk} 1.023438 {1020.500n + 6/fclk} 0.973437 {1020.000n + 7/fclk} 0.973437 {1020.500n + 7/fclk} 0.923438 {1020.000n + 8/fclk} 0.923438 {1020.500n + 8/fclk} 0.873438 {1020.000n + 9/fclk} 0.873438 {1020.500n + 9/fclk} 0.823438 {1020.000n + 10/fclk} 0.823438 {1020.500n + 10/fclk} 0.773438 {1020.000n + 11/fclk} 0.773438 {1020.500n + 11/fclk} 0.723438 {1020.000n + 12/fclk} 0.723438 {1020.500n + 12/fclk} 0.673438 {1020.000n + 13/fclk} 0.673438 {1020.500n + 13/fclk} 0.623437 {1020.000n + 14/fclk} 0.623437 {1020.500n + 14/fclk} 0.573438 {1020.000n + 15/fclk} 0.573438 {1020.500n + 15/fclk} 0.523438 {1020.000n + 16/fclk} 0.523438 {1020.500n + 16/fclk} 0.510938)
.tran 0.5n {1000.000n + 21.75/fclk} 0 5.0n
