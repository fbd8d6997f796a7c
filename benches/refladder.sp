* KUNAR reference ladder testbench
*******************************************************************************
* refladder.sp   tap settling, kickback and current of kunar_refladder
*******************************************************************************

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice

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
* Enable and comparator clocks
*==============================================================================
* EN high from 50 ns to 2.1 us, then power-down to the end of the run. The
* comparator clocks run eight periods from 400 ns and stop low before EN falls.
ven       ens     0     pwl(0 0 50n 0 50.5n {vdd} 2100n {vdd} 2100.5n 0)
ren       ens     en    50
vcko      ckos    0     pulse(0 {vdd} 400n 0.5n 0.5n {period/2-0.5n} {period} 8)
vcke      ckes    0     pulse(0 {vdd} {400n+period/2} 0.5n 0.5n {period/2-0.5n} {period} 8)
rcko      ckos    cko   50
rcke      ckes    cke   50

*==============================================================================
* Ladder
*==============================================================================
x_ladder  vrefp vrefn en t07 t08 t09 t10 t11 vddr vss kunar_refladder

*==============================================================================
* Comparator load
*==============================================================================
* The six sub-ADCs and the flash of the converter. Odd stages see +0.3 V and
* even stages -0.3 V, so every tap takes its kickback in one direction.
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
.tran 0.1n 3000n

.control
set num_threads=1
save v(vdd) v(x_ladder.top) v(vrefn) v(en) v(cko) v(cke) v(t07) v(t08) v(t09) v(t10) v(t11) v(period) i(vrefp) i(vrefn) i(vdd_ref)
run

meas tran supply find v(vdd) at=1n
meas tran tper find v(period) at=1n

* settled taps, at the end of the last reset with EN high
let tfinal = 400e-9 + 8 * tper - 1e-9
meas tran f07 find v(t07) at=$&tfinal
meas tran f08 find v(t08) at=$&tfinal
meas tran f09 find v(t09) at=$&tfinal
meas tran f10 find v(t10) at=$&tfinal
meas tran f11 find v(t11) at=$&tfinal

* settling 250 ns after EN
meas tran ten when v(en)=0.9 rise=1
let tcheck = ten + 250e-9
meas tran s07 find v(t07) at=$&tcheck
meas tran s08 find v(t08) at=$&tcheck
meas tran s09 find v(t09) at=$&tcheck
meas tran s10 find v(t10) at=$&tcheck
meas tran s11 find v(t11) at=$&tcheck
let settle = 1e3 * max(max(max(abs(s07-f07), abs(s08-f08)), max(abs(s09-f09), abs(s10-f10))), abs(s11-f11))

* time for every tap to come within 10 mV
let err = max(max(max(abs(v(t07)-f07), abs(v(t08)-f08)), max(abs(v(t09)-f09), abs(v(t10)-f10))), abs(v(t11)-f11))
meas tran tin when err=10m fall=last from=$&ten to=400n

* tap levels against the ideal 0.7 V to 1.1 V
let level = 1e3 * max(max(max(abs(f07-0.7), abs(f08-0.8)), max(abs(f09-0.9), abs(f10-1.0))), abs(f11-1.1))

* kickback of the last CKO edge: worst tap, threshold pairs at the decision,
* and what is left at the next CKE edge
let tkick = 400e-9 + 7 * tper
let tpre = tkick - 1e-9
let tdecide = tkick + 1e-9
let tafter = tkick + 5e-9
let tnext = tkick + tper / 2 - 1e-9
meas tran p07 find v(t07) at=$&tpre
meas tran p08 find v(t08) at=$&tpre
meas tran p09 find v(t09) at=$&tpre
meas tran p10 find v(t10) at=$&tpre
meas tran p11 find v(t11) at=$&tpre
let kick = max(max(max(abs(v(t07)-p07), abs(v(t08)-p08)), max(abs(v(t09)-p09), abs(v(t10)-p10))), abs(v(t11)-p11))
let pair = max(abs(v(t10)-v(t08)-p10+p08), abs(v(t11)-v(t07)-p11+p07))
meas tran kpeak max kick from=$&tpre to=$&tnext
meas tran kafter find kick at=$&tafter
meas tran knext find kick at=$&tnext
meas tran kpair find pair at=$&tdecide

* currents: ladder over four settled periods, then power-down
let tstart = 400e-9 + 4 * tper
let tstop = 400e-9 + 8 * tper
meas tran iladder avg i(vrefp) from=$&tstart to=$&tstop
meas tran vladder avg v(x_ladder.top) from=$&tstart to=$&tstop
meas tran vbottom avg v(vrefn) from=$&tstart to=$&tstop
meas tran pdp avg i(vrefp) from=2500n to=3000n
meas tran pdn avg i(vrefn) from=2500n to=3000n
meas tran pdd avg i(vdd_ref) from=2500n to=3000n

let enable_ns = (tin - ten) * 1e9
let kick_mv = kpeak * 1e3
let kick_5ns_mv = kafter * 1e3
let kick_next_mv = knext * 1e3
let kick_pair_mv = kpair * 1e3
let ladder_ua = -iladder * 1e6
let ladder_kohm = (vladder - vbottom) / (-iladder) * 1e-3
let pd_na = (abs(pdp) + abs(pdn) + abs(pdd)) * 1e9
echo "settle_error_mv = $&settle"
echo "settle_ns = $&enable_ns"
echo "tap_error_mv = $&level"
echo "kick_mv = $&kick_mv"
echo "kick_5ns_mv = $&kick_5ns_mv"
echo "kick_next_edge_mv = $&kick_next_mv"
echo "threshold_kick_mv = $&kick_pair_mv"
echo "ladder_ua = $&ladder_ua"
echo "ladder_kohm = $&ladder_kohm"
echo "powerdown_na = $&pd_na"
.endc

.end
