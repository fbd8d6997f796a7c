* redundancy_input.inc   input sources, written by scripts/staircase.py
Vinp  vinp_src  0  pwl(0 0.901563 {1020.000n + 0/fclk} 0.901563 {1020.500n + 0/fclk} 0.510938 {1020.000n + 1/fclk} 0.510938 {1020.500n + 1/fclk} 0.751563 {1020.000n + 2/fclk} 0.751563 {1020.500n + 2/fclk} 0.814063 {1020.000n + 3/fclk} 0.814063 {1020.500n + 3/fclk} 0.860938 {1020.000n + 4/fclk} 0.860938 {1020.500n + 4/fclk} 0.970313 {1020.000n + 5/fclk} 0.970313 {1020.500n + 5/fclk} 1.032812 {1020.000n + 6/fclk} 1.032812 {1020.500n + 6/fclk} 1.064062 {1020.000n + 7/fclk} 1.064062 {1020.500n + 7/fclk} 1.289062 {1020.000n + 8/fclk} 1.289062 {1020.500n + 8/fclk} 0.901563)
Vinn  vinn_src  0  pwl(0 0.898438 {1020.000n + 0/fclk} 0.898438 {1020.500n + 0/fclk} 1.289062 {1020.000n + 1/fclk} 1.289062 {1020.500n + 1/fclk} 1.048437 {1020.000n + 2/fclk} 1.048437 {1020.500n + 2/fclk} 0.985938 {1020.000n + 3/fclk} 0.985938 {1020.500n + 3/fclk} 0.939063 {1020.000n + 4/fclk} 0.939063 {1020.500n + 4/fclk} 0.829688 {1020.000n + 5/fclk} 0.829688 {1020.500n + 5/fclk} 0.767188 {1020.000n + 6/fclk} 0.767188 {1020.500n + 6/fclk} 0.735938 {1020.000n + 7/fclk} 0.735938 {1020.500n + 7/fclk} 0.510938 {1020.000n + 8/fclk} 0.510938 {1020.500n + 8/fclk} 0.898438)
.tran 0.5n {1000.000n + 13.75/fclk} 0 5.0n
