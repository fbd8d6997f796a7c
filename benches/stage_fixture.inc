* stage_fixture.inc   supplies, clocks, bias and ladder of the stage benches

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_comparator.spice
.include ../spice/kunar_bias.spice
.include ../spice/kunar_clockgen.spice
.include ../spice/kunar_refladder.spice
.option klu

Vdd    vdd     0  {vdd}
Vrefp  refp_s  0  1.3
Vrefn  refn_s  0  0.5
Rrefp  refp_s  vrefp  10
Rrefn  refn_s  vrefn  10
XCrefp vrefp 0  sky130_fd_pr__cap_mim_m3_1  w=70 l=70
XCrefn vrefn 0  sky130_fd_pr__cap_mim_m3_1  w=70 l=70

Vclk   clk_s   0  pulse(0 {vdd} {0.5/fclk} 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
Rclk   clk_s   clk  50
Ven    en_s    0  pwl(0 0 1n 0 1.5n {vdd})
Ren    en_s    en  50

Rinp   vinp_src  vinp  50
Rinn   vinn_src  vinn  50

Xbias   en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd 0  kunar_bias
Xclock  clk en p1 p1b p1e p1eb p2 p2b p2e p2eb cko cke pre preb vdd 0  kunar_clockgen
Xladder vrefp vrefn en t07 t08 t09 t10 t11 vdd 0  kunar_refladder
