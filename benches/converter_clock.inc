* converter_clock.inc   running clock, enable at t = 0

Vclk   clk_s   0  pulse(0 {vdd} {0.5/fclk} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Rclk   clk_s   clk  50
Ven    en_s    0  pwl(0 0 1n 0 1.5n {vdd})
Ren    en_s    en  50
