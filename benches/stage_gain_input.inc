* stage_gain_input.inc   input of the stage gain benches, 16 samples

* Samples 1 to 12 alternate +0.78 V and -0.78 V. Samples 13 to 16 sit 50 mV
* either side of the sub-ADC thresholds (+0.15, +0.25, -0.15, -0.25 V), so
* that the residue steps by the DAC across +Vref/4 and -Vref/4. Each value
* starts tin after the sampling edge ahead of its sample.
Vinp vinp_src 0 pwl(0 1.29
+ {1/fclk} 1.29  {1/fclk+0.5n} 0.51
+ {2/fclk} 0.51  {2/fclk+0.5n} 1.29
+ {3/fclk} 1.29  {3/fclk+0.5n} 0.51
+ {4/fclk} 0.51  {4/fclk+0.5n} 1.29
+ {5/fclk} 1.29  {5/fclk+0.5n} 0.51
+ {6/fclk} 0.51  {6/fclk+0.5n} 1.29
+ {7/fclk} 1.29  {7/fclk+0.5n} 0.51
+ {8/fclk} 0.51  {8/fclk+0.5n} 1.29
+ {9/fclk} 1.29  {9/fclk+0.5n} 0.51
+ {10/fclk} 0.51  {10/fclk+0.5n} 1.29
+ {11/fclk} 1.29  {11/fclk+0.5n} 0.51
+ {12/fclk} 0.51  {12/fclk+0.5n} 0.975
+ {13/fclk} 0.975  {13/fclk+0.5n} 1.025
+ {14/fclk} 1.025  {14/fclk+0.5n} 0.825
+ {15/fclk} 0.825  {15/fclk+0.5n} 0.775
+ ) td={tin}
Vinn vinn_src 0 pwl(0 0.51
+ {1/fclk} 0.51  {1/fclk+0.5n} 1.29
+ {2/fclk} 1.29  {2/fclk+0.5n} 0.51
+ {3/fclk} 0.51  {3/fclk+0.5n} 1.29
+ {4/fclk} 1.29  {4/fclk+0.5n} 0.51
+ {5/fclk} 0.51  {5/fclk+0.5n} 1.29
+ {6/fclk} 1.29  {6/fclk+0.5n} 0.51
+ {7/fclk} 0.51  {7/fclk+0.5n} 1.29
+ {8/fclk} 1.29  {8/fclk+0.5n} 0.51
+ {9/fclk} 0.51  {9/fclk+0.5n} 1.29
+ {10/fclk} 1.29  {10/fclk+0.5n} 0.51
+ {11/fclk} 0.51  {11/fclk+0.5n} 1.29
+ {12/fclk} 1.29  {12/fclk+0.5n} 0.825
+ {13/fclk} 0.825  {13/fclk+0.5n} 0.775
+ {14/fclk} 0.775  {14/fclk+0.5n} 0.975
+ {15/fclk} 0.975  {15/fclk+0.5n} 1.025
+ ) td={tin}
