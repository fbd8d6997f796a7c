* redundancy_body.inc   converter with moved sub-ADC thresholds

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.include kunar_analog_shifted.inc
.include converter_fixture.inc
.include converter_clock.inc
.include kunar_logic.inc
.option klu

Xadc vinp vinn vrefp vrefn clk en
+    D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3 vdd 0  kunar_analog_shifted

* Threshold moves of stages 1 to 6, in differential volts: offsets of both
* signs in stages 1, 2 and 5, a spread and a squeeze in stages 3 and 4, and
* stage 6 squeezed for both signs, so that its residue leaves +/-0.4 V on
* both sides and the flash decides beyond its outer thresholds
.param shift_sign   = 1
.param shift_high_1 = {0.15*shift_sign}
.param shift_low_1  = {0.15*shift_sign}
.param shift_high_2 = {-0.15*shift_sign}
.param shift_low_2  = {-0.15*shift_sign}
.param shift_high_3 = {0.1*shift_sign}
.param shift_low_3  = {-0.1*shift_sign}
.param shift_high_4 = {-0.1*shift_sign}
.param shift_low_4  = {0.1*shift_sign}
.param shift_high_5 = {-0.15*shift_sign}
.param shift_low_5  = {-0.15*shift_sign}
.param shift_high_6 = -0.15
.param shift_low_6  = 0.15

.control
set num_threads=1
save v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n) v(d1h) v(d1l) v(d2h) v(d2l) v(d3h) v(d3l) v(d4h) v(d4l)
run
rusage totiter
linearize v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
set wr_singlescale
set wr_vecnames
wrdata redundancy.txt v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
.endc
