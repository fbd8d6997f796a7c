KUNAR power-down current after operation, clock stopped

.include converter.inc
.include kunar_logic_cells.inc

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

* Gear integration: the trapezoidal rule rings point to point in the supply
* current of an ideal source on the internal capacitors, which hides the decay
.option method=gear klu

.control
set num_threads=1
save i(vdd) i(vrefp) i(vrefn)
tran 1n 8u 0 10n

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
