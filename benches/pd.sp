KUNAR power-down current after operation, clock stopped

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.include ../spice/kunar_analog.spice

Vdd    vdd     0  {vdd}
Vrefp  refp_s  0  1.3
Vrefn  refn_s  0  0.5
Rrefp  refp_s  vrefp  10
Rrefn  refn_s  vrefn  10

* Ten periods of conversion, EN falls at 2.05 us, the clock stays low after
Vclk   clk_s   0  pwl(
+ 0 0  {(0+0.5)/fclk} 0  {(0+0.5)/fclk+0.5n} {vdd}  {(0+1)/fclk} {vdd}
+ {(0+1)/fclk+0.5n} 0  {(1+0.5)/fclk} 0  {(1+0.5)/fclk+0.5n} {vdd}  {(1+1)/fclk} {vdd}
+ {(1+1)/fclk+0.5n} 0  {(2+0.5)/fclk} 0  {(2+0.5)/fclk+0.5n} {vdd}  {(2+1)/fclk} {vdd}
+ {(2+1)/fclk+0.5n} 0  {(3+0.5)/fclk} 0  {(3+0.5)/fclk+0.5n} {vdd}  {(3+1)/fclk} {vdd}
+ {(3+1)/fclk+0.5n} 0  {(4+0.5)/fclk} 0  {(4+0.5)/fclk+0.5n} {vdd}  {(4+1)/fclk} {vdd}
+ {(4+1)/fclk+0.5n} 0  {(5+0.5)/fclk} 0  {(5+0.5)/fclk+0.5n} {vdd}  {(5+1)/fclk} {vdd}
+ {(5+1)/fclk+0.5n} 0  {(6+0.5)/fclk} 0  {(6+0.5)/fclk+0.5n} {vdd}  {(6+1)/fclk} {vdd}
+ {(6+1)/fclk+0.5n} 0  {(7+0.5)/fclk} 0  {(7+0.5)/fclk+0.5n} {vdd}  {(7+1)/fclk} {vdd}
+ {(7+1)/fclk+0.5n} 0  {(8+0.5)/fclk} 0  {(8+0.5)/fclk+0.5n} {vdd}  {(8+1)/fclk} {vdd}
+ {(8+1)/fclk+0.5n} 0  {(9+0.5)/fclk} 0  {(9+0.5)/fclk+0.5n} {vdd}  {(9+1)/fclk} {vdd}
+ {(9+1)/fclk+0.5n} 0 )
Rclk   clk_s   clk  50
Ven    en_s    0  pwl(0 0 1n 0 1.5n {vdd} 2050n {vdd} 2050.5n 0)
Ren    en_s    en  50

Vinp   vinp_src  0  1.05
Vinn   vinn_src  0  0.75
Rinp   vinp_src  vinp  50
Rinn   vinn_src  vinn  50

* Decision outputs on the logic input estimate
Xadc vinp vinn vrefp vrefn clk en
+    D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3 vdd 0  kunar_analog
Clg1 D1H 0 5f
Clg2 D1L 0 5f
Clg3 D2H 0 5f
Clg4 D2L 0 5f
Clg5 D3H 0 5f
Clg6 D3L 0 5f
Clg7 D4H 0 5f
Clg8 D4L 0 5f
Clg9 D5H 0 5f
Clg10 D5L 0 5f
Clg11 D6H 0 5f
Clg12 D6L 0 5f
Clg13 F1 0 5f
Clg14 F2 0 5f
Clg15 F3 0 5f

* Gear integration: the trapezoidal rule rings point to point in the supply
* current of an ideal source on the internal capacitors, which hides the decay
.option method=gear

.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn)
tran 1n 8u

* Operating current as a check that the converter ran, then sleep
meas tran ivdd_run avg i(vdd) from=1.0u to=2.0u
meas tran ivdd   avg i(vdd)   from=6u to=8u
meas tran irefp  avg i(vrefp) from=6u to=8u
meas tran irefn  avg i(vrefn) from=6u to=8u
let run_current_ua = abs(ivdd_run)*1e6
let current_ua = (abs(ivdd) + abs(irefp) + abs(irefn))*1e6
echo "run_current_ua = $&run_current_ua"
echo "current_ua = $&current_ua"
.endc
.end
