clockgen: kunar_clockgen timing, preset and current
**********************************************************************
* clockgen.sp   clock generator timing, preset and current
**********************************************************************

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.option klu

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
* The converter's own loads on their own supply: six MDACs holding d = 0,
* the six sub-ADCs and the flash on CKO and CKE, and the wire estimates of
* kunar_analog. Lumped capacitors of 1 pF on each phase read the gap 0.3 ns
* to 0.4 ns longer than these loads do.
VDDL   vddl  0     {vdd}
VREFP  refps 0     1.3
VREFN  refns 0     0.5
RREFP  refps vrefp 10
RREFN  refns vrefn 10
VINP   vinps 0     0.905
VINN   vinns 0     0.895
RINP   vinps vinp  50
RINN   vinns vinn  50

XBIAS  en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vddl 0 kunar_bias
XLAD   vrefp vrefn en t07 t08 t09 t10 t11 vddl 0 kunar_refladder
XCREFP vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCREFN vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

CWP1   p1    0     60f
CWP1B  p1b   0     60f
CWP1E  p1e   0     60f
CWP1EB p1eb  0     60f
CWP2   p2    0     60f
CWP2B  p2b   0     60f
CWP2E  p2e   0     60f
CWP2EB p2eb  0     60f
CWCKO  cko   0     40f
CWCKE  cke   0     40f

XSUB1  vinp vinn t08 t10 cko d1h d1hb d1l d1lb vddl 0 kunar_subadc
XMDAC1 vinp vinn r1p r1n 0 vddl vddl 0 p1 p1b p1e p1eb p2 p2b pre preb
+      en ib1 vcmi t09 vrefp vrefn vddl 0 kunar_mdac1
XSUB2  r1p r1n t08 t10 cke d2h d2hb d2l d2lb vddl 0 kunar_subadc
XMDAC2 r1p r1n r2p r2n 0 vddl vddl 0 p2 p2b p2e p2eb p1 p1b pre preb
+      en ib2 vcmi t09 vrefp vrefn vddl 0 kunar_mdac2
XSUB3  r2p r2n t08 t10 cko d3h d3hb d3l d3lb vddl 0 kunar_subadc
XMDAC3 r2p r2n r3p r3n 0 vddl vddl 0 p1 p1b p1e p1eb p2 p2b pre preb
+      en ib3 vcmi t09 vrefp vrefn vddl 0 kunar_mdac3
XSUB4  r3p r3n t08 t10 cke d4h d4hb d4l d4lb vddl 0 kunar_subadc
XMDAC4 r3p r3n r4p r4n 0 vddl vddl 0 p2 p2b p2e p2eb p1 p1b pre preb
+      en ib4 vcmi t09 vrefp vrefn vddl 0 kunar_mdac3
XSUB5  r4p r4n t08 t10 cko d5h d5hb d5l d5lb vddl 0 kunar_subadc
XMDAC5 r4p r4n r5p r5n 0 vddl vddl 0 p1 p1b p1e p1eb p2 p2b pre preb
+      en ib5 vcmi t09 vrefp vrefn vddl 0 kunar_mdac3
XSUB6  r5p r5n t08 t10 cke d6h d6hb d6l d6lb vddl 0 kunar_subadc
XMDAC6 r5p r5n r6p r6n 0 vddl vddl 0 p2 p2b p2e p2eb p1 p1b pre preb
+      en ib6 vcmi t09 vrefp vrefn vddl 0 kunar_mdac3
XFLASH r6p r6n t07 t09 t11 cko f1 f2 f3 vddl 0 kunar_flash

.control
set num_threads=1
save v(half) v(en) v(p1) v(p2) v(p1e) v(p2e) v(p1b) v(p1eb) v(p2b) v(p2eb)
+ v(cko) v(cke) v(pre) v(preb) i(vddc)
tran 10p 1600n 0 0.5n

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

* phases around the measured period, for the plots
set wr_singlescale
set wr_vecnames
wrdata clockgen.txt v(p1) v(p1e) v(p2) v(p2e) v(cko) v(cke) v(pre)
.endc
.end
