* kunar_logic.inc   kunar_digital in Icarus through d_cosim, with its bridges

Vrst   rst_n   0  pwl(0 0 5n 0 5.5n {vdd})
* RATE is a static strap: 0 for 5 MS/s, 1 for 10 MS/s
.param rate = 0
Vrate  rate    0  {rate*vdd}

Alogic_in [clk en rate rst_n D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F3 F2 F1]
+ [lclk len lrate lrst l1h l1l l2h l2l l3h l3l l4h l4l l5h l5l l6h l6l lf3 lf2 lf1] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

Alogic [lclk len lrate lrst l1h l1l l2h l2l l3h l3l l4h l4l l5h l5l l6h l6l lf3 lf2 lf1]
+ [lvalid ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kunar_digital_cosim.vvp"]

Alogic_out [lvalid ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0]
+ [valid q7 q6 q5 q4 q3 q2 q1 q0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
