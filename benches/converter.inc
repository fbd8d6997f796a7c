* converter.inc   whole converter with its supplies, references, clock and enable

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.include ../spice/kunar_analog.spice

Vdd    vdd     0  {vdd}
Vrefp  refp_s  0  1.3
Vrefn  refn_s  0  0.5
Rrefp  refp_s  vrefp  10
Rrefn  refn_s  vrefn  10

Vclk   clk_s   0  pulse(0 {vdd} {0.5/fclk} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Rclk   clk_s   clk  50
Ven    en_s    0  pwl(0 0 1n 0 1.5n {vdd})
Ren    en_s    en  50
Vrst   rst_n   0  pwl(0 0 5n 0 5.5n {vdd})

Rinp   vinp_src  vinp  50
Rinn   vinn_src  vinn  50

Xadc vinp vinn vrefp vrefn clk en
+    D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3 vdd 0  kunar_analog
