KUNAR whole converter, 16-level staircase after wake-up

.include converter.inc
.include converter_clock.inc
.include adc_dc_input.inc
.include kunar_logic.inc
.option klu

* The power window follows the clock, so the control section gets fclk
.csparam fclk = {fclk}

.control
set num_threads=1
save v(vdd) v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) i(vdd) i(vrefp) i(vrefn) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
run
rusage all

* Power over 16 periods of the staircase, supply and references
let power_from = 1u + 2/fclk
let power_to   = 1u + 18/fclk
meas tran ivdd   avg i(vdd)   from=$&power_from to=$&power_to
meas tran irefp  avg i(vrefp) from=$&power_from to=$&power_to
meas tran irefn  avg i(vrefn) from=$&power_from to=$&power_to
meas tran vsupply avg v(vdd)   from=$&power_from to=$&power_to
let analog_power_mw = -(ivdd*vsupply + irefp*1.3 + irefn*0.5)*1e3
* d_cosim draws no current: the logic adds its 0.03 mW budget estimate
let power_mw = analog_power_mw + 0.03
echo "analog_power_mw = $&analog_power_mw"
echo "power_mw = $&power_mw"

linearize v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
set wr_singlescale
set wr_vecnames
wrdata adc_dc.txt v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
.endc
.end
