* KUNAR reference ladder testbench
*******************************************************************************
* refladder.sp   tap settling under the preset, kickback and ladder current
*******************************************************************************

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.include preset_load.inc

.param period = {1/fclk}

*==============================================================================
* Supplies and references
*==============================================================================
vdd       vdd     0     {vdd}
vdd_ref   vddr    0     {vdd}
vss       vss     0     0

vrefp     refps   0     1.3
vrefn     refns   0     0.5
rrefp     refps   vrefp 10
rrefn     refns   vrefn 10

* period as a node voltage, for the control block
vperiod   period  0     {period}
rperiod   period  0     1meg

*==============================================================================
* Enable and clock
*==============================================================================
* EN rises at 50 ns and CLK at 100 ns and every period after, so the preset
* ends at 500 ns.
ven       ens     0     pwl(0 0 50n 0 50.5n {vdd})
ren       ens     en    50
vclk      clks    0     pulse(0 {vdd} 100n 0.5n 0.5n {period/2-0.5n} {period})
rclk      clks    clk   50

*==============================================================================
* Ladder
*==============================================================================
x_ladder  vrefp vrefn en t07 t08 t09 t10 t11 vddr vss kunar_refladder

*==============================================================================
* Converter load
*==============================================================================
* While PRE is high every MDAC holds its CMFB capacitors between T09 and its
* IB node, about 1.9 pF on T09 in all, and the bias block drives the IB nodes.
xbias     en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd vss kunar_bias
vinp      vinps   0     0.9
vinn      vinns   0     0.9
rinp      vinps   vinp  50
rinn      vinns   vinn  50
xload     clk en vinp vinn ib1 ib2 ib3 ib4 ib5 ib6 vcmi t09 vrefp vrefn cko cke vdd vss
+         preset_load

* The six sub-ADCs and the flash of the converter, clocked by the clock
* generator. Odd stages see +0.3 V and even stages -0.3 V, so every tap
* takes its kickback in one direction.
vsp_odd   sp_odds  0    1.05
vsn_odd   sn_odds  0    0.75
vsp_even  sp_evens 0    0.75
vsn_even  sn_evens 0    1.05
vsp_fl    sp_fls   0    0.95
vsn_fl    sn_fls   0    0.85

rsp_1     sp_odds  sp_1  50
rsn_1     sn_odds  sn_1  50
rsp_2     sp_evens sp_2  50
rsn_2     sn_evens sn_2  50
rsp_3     sp_odds  sp_3  50
rsn_3     sn_odds  sn_3  50
rsp_4     sp_evens sp_4  50
rsn_4     sn_evens sn_4  50
rsp_5     sp_odds  sp_5  50
rsn_5     sn_odds  sn_5  50
rsp_6     sp_evens sp_6  50
rsn_6     sn_evens sn_6  50
rsp_fl    sp_fls   sp_fl 50
rsn_fl    sn_fls   sn_fl 50

x_sub1    sp_1 sn_1 t08 t10 cko dh1 dhb1 dl1 dlb1 vdd vss kunar_subadc
x_sub2    sp_2 sn_2 t08 t10 cke dh2 dhb2 dl2 dlb2 vdd vss kunar_subadc
x_sub3    sp_3 sn_3 t08 t10 cko dh3 dhb3 dl3 dlb3 vdd vss kunar_subadc
x_sub4    sp_4 sn_4 t08 t10 cke dh4 dhb4 dl4 dlb4 vdd vss kunar_subadc
x_sub5    sp_5 sn_5 t08 t10 cko dh5 dhb5 dl5 dlb5 vdd vss kunar_subadc
x_sub6    sp_6 sn_6 t08 t10 cke dh6 dhb6 dl6 dlb6 vdd vss kunar_subadc
x_flash   sp_fl sn_fl t07 t09 t11 cko f1 f2 f3 vdd vss kunar_flash

* logic input load, estimate
c_dh1     dh1   0  5f
c_dhb1    dhb1  0  5f
c_dl1     dl1   0  5f
c_dlb1    dlb1  0  5f
c_dh2     dh2   0  5f
c_dhb2    dhb2  0  5f
c_dl2     dl2   0  5f
c_dlb2    dlb2  0  5f
c_dh3     dh3   0  5f
c_dhb3    dhb3  0  5f
c_dl3     dl3   0  5f
c_dlb3    dlb3  0  5f
c_dh4     dh4   0  5f
c_dhb4    dhb4  0  5f
c_dl4     dl4   0  5f
c_dlb4    dlb4  0  5f
c_dh5     dh5   0  5f
c_dhb5    dhb5  0  5f
c_dl5     dl5   0  5f
c_dlb5    dlb5  0  5f
c_dh6     dh6   0  5f
c_dhb6    dhb6  0  5f
c_dl6     dl6   0  5f
c_dlb6    dlb6  0  5f
c_f1      f1    0  5f
c_f2      f2    0  5f
c_f3      f3    0  5f

*==============================================================================
* Analysis
*==============================================================================
.option klu

.control
set num_threads=1
save v(vdd) v(clk) v(x_ladder.top) v(vrefn) v(cko) v(cke) v(xload.pre) v(t07) v(t08) v(t09) v(t10) v(t11) v(period) i(vrefp)
tran 0.5n 950n 0 1n
wrdata refladder_waves.dat v(t07) v(t08) v(t09) v(t10) v(t11) v(xload.pre) v(cko) v(cke)

meas tran supply find v(vdd) at=1n
meas tran tper find v(period) at=1n
let half = supply / 2

* end of the preset, and the same clock phase two periods later
meas tran tpre when v(xload.pre)=half fall=1
* PRE falls a few ns after the CLK rise that ends it, when the counter's
* slave takes the early phase 1; the taps are read 1 ns ahead of that rise
let tsearch = tpre - tper / 2
meas tran tedge when v(clk)=half rise=1 td=$&tsearch
let tpreset = tedge - 1e-9
let tfinal = tedge + 2 * tper - 1e-9
meas tran f07 find v(t07) at=$&tfinal
meas tran f08 find v(t08) at=$&tfinal
meas tran f09 find v(t09) at=$&tfinal
meas tran f10 find v(t10) at=$&tfinal
meas tran f11 find v(t11) at=$&tfinal
meas tran e07 find v(t07) at=$&tpreset
meas tran e08 find v(t08) at=$&tpreset
meas tran e09 find v(t09) at=$&tpreset
meas tran e10 find v(t10) at=$&tpreset
meas tran e11 find v(t11) at=$&tpreset
let preset = 1e3 * max(max(max(abs(e07-f07), abs(e08-f08)), max(abs(e09-f09), abs(e10-f10))), abs(e11-f11))

* tap levels against the ideal 0.7 V to 1.1 V
let level = 1e3 * max(max(max(abs(f07-0.7), abs(f08-0.8)), max(abs(f09-0.9), abs(f10-1.0))), abs(f11-1.1))

* kickback of the first CKO edge a period after the preset: worst tap,
* threshold pairs at the decision, and what is left at the next CKE edge
let tsearch = tpre + tper
meas tran tkick when v(cko)=half rise=1 td=$&tsearch
meas tran tcke when v(cke)=half rise=1 td=$&tkick
let tbefore = tkick - 1e-9
let tdecide = tkick + 1e-9
let tafter = tkick + 5e-9
let tnext = tcke - 1e-9
meas tran p07 find v(t07) at=$&tbefore
meas tran p08 find v(t08) at=$&tbefore
meas tran p09 find v(t09) at=$&tbefore
meas tran p10 find v(t10) at=$&tbefore
meas tran p11 find v(t11) at=$&tbefore
let kick = max(max(max(abs(v(t07)-p07), abs(v(t08)-p08)), max(abs(v(t09)-p09), abs(v(t10)-p10))), abs(v(t11)-p11))
let pair = max(abs(v(t10)-v(t08)-p10+p08), abs(v(t11)-v(t07)-p11+p07))
meas tran kpeak max kick from=$&tbefore to=$&tnext
meas tran kafter find kick at=$&tafter
meas tran knext find kick at=$&tnext
meas tran kpair find pair at=$&tdecide

* ladder current over the two periods before the settled point
let tstart = tfinal - 2 * tper
meas tran iladder avg i(vrefp) from=$&tstart to=$&tfinal
meas tran vladder avg v(x_ladder.top) from=$&tstart to=$&tfinal
meas tran vbottom avg v(vrefn) from=$&tstart to=$&tfinal

let preset_ns = (tpre - 50e-9) * 1e9
let kick_mv = kpeak * 1e3
let kick_5ns_mv = kafter * 1e3
let kick_next_mv = knext * 1e3
let kick_pair_mv = kpair * 1e3
let ladder_ua = -iladder * 1e6
let ladder_kohm = (vladder - vbottom) / (-iladder) * 1e-3
echo "preset_tap_error_mv = $&preset"
echo "preset_ns = $&preset_ns"
echo "tap_error_mv = $&level"
echo "kick_mv = $&kick_mv"
echo "kick_5ns_mv = $&kick_5ns_mv"
echo "kick_next_edge_mv = $&kick_next_mv"
echo "threshold_kick_mv = $&kick_pair_mv"
echo "ladder_ua = $&ladder_ua"
echo "ladder_kohm = $&ladder_kohm"
.endc

.end
