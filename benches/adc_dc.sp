KUNAR whole converter, 16-level staircase after wake-up

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.include ../spice/kunar_analog.spice
.include adc_dc_input.inc
.include kunar_logic.inc

*---------------------------------------------------------------------------
* Supplies, references, clock, enable
*---------------------------------------------------------------------------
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

*---------------------------------------------------------------------------
* Converter
*---------------------------------------------------------------------------
Xadc vinp vinn vrefp vrefn clk en
+    D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3 vdd 0  kunar_analog

.control
set num_threads=1
save v(vdd) v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdd) i(vrefp) i(vrefn)
run

* Power over 16 periods of the staircase, supply and references
meas tran ivdd   avg i(vdd)   from=1.4u to=4.6u
meas tran irefp  avg i(vrefp) from=1.4u to=4.6u
meas tran irefn  avg i(vrefn) from=1.4u to=4.6u
meas tran vsupply avg v(vdd)   from=1.4u to=4.6u
let analog_power_mw = -(ivdd*vsupply + irefp*1.3 + irefn*0.5)*1e3
* d_cosim draws no current: the logic adds its 0.03 mW budget estimate
let power_mw = analog_power_mw + 0.03
echo "analog_power_mw = $&analog_power_mw"
echo "power_mw = $&power_mw"

linearize v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
set wr_singlescale
set wr_vecnames
wrdata adc_dc.txt v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
