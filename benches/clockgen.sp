clockgen: kunar_clockgen timing, preset and current
**********************************************************************
* clockgen.sp   clock generator timing, preset and current
**********************************************************************

*---------------------------------------------------------------------
* Sources
*---------------------------------------------------------------------
VDDC   vddc  0     {vdd}
VHALF  half  0     {vdd/2}
VCLK   clks  0     pulse(0 {vdd} 50n 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
RCLK   clks  clk   50
VEN    ens   0     pwl(0 0 130n 0 130.5n {vdd} 1300n {vdd} 1300.5n 0)
REN    ens   en    50

XDUT   clk en p1 p1b p1e p1eb p2 p2b p2e p2eb cko cke pre preb vddc 0 kunar_clockgen

*---------------------------------------------------------------------
* Loads
*---------------------------------------------------------------------
* switch gate loads until the MDAC figures exist
CP1    p1    0     1.0p
CP1B   p1b   0     1.0p
CP2    p2    0     1.0p
CP2B   p2b   0     1.0p
CP1E   p1e   0     0.3p
CP1EB  p1eb  0     0.3p
CP2E   p2e   0     0.3p
CP2EB  p2eb  0     0.3p
CCKO   cko   0     0.25p
CCKE   cke   0     0.25p
CPRE   pre   0     0.2p
CPREB  preb  0     0.2p

.control
set num_threads=1
save v(half) v(en) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(p1eb) v(p2b) v(p2eb)
+ v(cko) v(cke) v(pre) v(preb) i(vddc)
tran 10p 1600n 0 50p

* one period after the preset, CLK rises at 850 ns
meas tran p2f  when v(p2)=v(half)  fall=1 td=840n
meas tran p2ef when v(p2e)=v(half) fall=1 td=840n
meas tran p1r  when v(p1)=v(half)  rise=1 td=840n
meas tran p1er when v(p1e)=v(half) rise=1 td=840n
meas tran p1ef when v(p1e)=v(half) fall=1 td=840n
meas tran p1f  when v(p1)=v(half)  fall=1 td=840n
meas tran p2r  when v(p2)=v(half)  rise=1 td=840n
meas tran p2er when v(p2e)=v(half) rise=1 td=840n
meas tran p2f2 when v(p2)=v(half)  fall=2 td=840n
meas tran ckor when v(cko)=v(half) rise=1 td=840n
meas tran ckof when v(cko)=v(half) fall=1 td=840n
meas tran cker when v(cke)=v(half) rise=1 td=840n
meas tran ckef when v(cke)=v(half) fall=1 td=840n

let gap12 = (p2r - p1f) * 1e9
let gap21 = (p1r - p2f) * 1e9
let gap_min = min(gap12, gap21)
let gap_max = max(gap12, gap21)
let lead_min = min(p1f - p1ef, p2f - p2ef) * 1e9
let lead_max = max(p1f - p1ef, p2f - p2ef) * 1e9
let rise_skew = max(abs(p1r - p1er), abs(p2r - p2er)) * 1e9
let high_min = min(p1f - p1r, p2f2 - p2r) * 1e9
let cko_skew = max(abs(ckor - p1ef), abs(cker - p2ef)) * 1e9
let cko_fall_skew = max(abs(ckof - p1r), abs(ckef - p2r)) * 1e9

* edges at the loads, 10 % to 90 %
meas tran vdd_v find v(half) at=1n
let v10 = 0.2 * vdd_v
let v90 = 1.8 * vdd_v
meas tran p1_rise trig v(p1) val=$&v10 rise=1 td=840n targ v(p1) val=$&v90 rise=1 td=840n
meas tran p1_fall trig v(p1) val=$&v90 fall=1 td=840n targ v(p1) val=$&v10 fall=1 td=840n
meas tran p1b_rise trig v(p1b) val=$&v10 rise=1 td=840n targ v(p1b) val=$&v90 rise=1 td=840n
meas tran p1b_fall trig v(p1b) val=$&v90 fall=1 td=840n targ v(p1b) val=$&v10 fall=1 td=840n
meas tran p1e_fall trig v(p1e) val=$&v90 fall=1 td=840n targ v(p1e) val=$&v10 fall=1 td=840n
meas tran cko_rise trig v(cko) val=$&v10 rise=1 td=840n targ v(cko) val=$&v90 rise=1 td=840n
let edge_max = max(max(p1_rise, p1_fall), max(max(p1b_rise, p1b_fall), max(p1e_fall, cko_rise))) * 1e9

* preset from EN rising to the third CLK rise
meas tran enr  when v(en)=v(half)  rise=1
meas tran pref when v(pre)=v(half) fall=1 td=130n
let pre_width = (pref - enr) * 1e9

* average over two periods
meas tran iavg avg i(vddc) from=850n to=1250n
let current_ua = -iavg * 1e6

* EN low with CLK running
meas tran p1_off max v(p1) from=1350n to=1600n
meas tran p2_off max v(p2) from=1350n to=1600n
meas tran p1e_off max v(p1e) from=1350n to=1600n
meas tran p2e_off max v(p2e) from=1350n to=1600n
meas tran cko_off max v(cko) from=1350n to=1600n
meas tran cke_off max v(cke) from=1350n to=1600n
meas tran pre_off max v(pre) from=1350n to=1600n
meas tran p1b_off min v(p1b) from=1350n to=1600n
meas tran p2b_off min v(p2b) from=1350n to=1600n
meas tran p1eb_off min v(p1eb) from=1350n to=1600n
meas tran p2eb_off min v(p2eb) from=1350n to=1600n
let off_high = max(max(max(p1_off, p2_off), max(p1e_off, p2e_off)), max(max(cko_off, cke_off), pre_off))
let off_low = min(min(p1b_off, p2b_off), min(p1eb_off, p2eb_off))
meas tran ioff avg i(vddc) from=1400n to=1600n
let off_current_ua = -ioff * 1e6

echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "lead_min_ns = $&lead_min"
echo "lead_max_ns = $&lead_max"
echo "early_rise_skew_ns = $&rise_skew"
echo "high_min_ns = $&high_min"
echo "cko_skew_ns = $&cko_skew"
echo "cko_fall_skew_ns = $&cko_fall_skew"
echo "edge_max_ns = $&edge_max"
echo "pre_width_ns = $&pre_width"
echo "current_ua = $&current_ua"
echo "disabled_high_max_v = $&off_high"
echo "disabled_complement_min_v = $&off_low"
echo "disabled_current_ua = $&off_current_ua"
.endc
.end
