bias_startup: kunar_bias enable and supply ramp
**********************************************************************
* bias_startup.sp   bias start-up from enable and from power-on
**********************************************************************

.include preset_load.inc

*---------------------------------------------------------------------
* Enable case, VDD present, EN rises at 1 us
*---------------------------------------------------------------------
VDDE   vdde  0     {vdd}
VDDEL  vddel 0     {vdd}
VEN    ens   0     pwl(0 0 1u 0 1.0005u {vdd})
REN    ens   ene   50
XE     ene ie1 ie2 ie3 ie4 ie5 ie6 vcmie vdde 0 kunar_bias

* Each IB pin drives its MDAC through an ammeter. While PRE is high the
* CMFB capacitors of each MDAC sit between its IB node and the ladder's
* middle tap. CLK runs six periods from 1.1 us, so PRE ends at 1.5 us, and
* then stops low so that the final currents carry no switching.
VAE1   le1   ie1   0
VAE2   le2   ie2   0
VAE3   le3   ie3   0
VAE4   le4   ie4   0
VAE5   le5   ie5   0
VAE6   le6   ie6   0
VCLKE  clkes 0     pulse(0 {vdd} 1.1u 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk} 6)
RCLKE  clkes clke  50
VREFPE refpes 0    1.3
VREFNE refnes 0    0.5
RREFPE refpes refpe 10
RREFNE refnes refne 10
VINE   vines 0     0.9
RINPE  vines vinpe 50
RINNE  vines vinne 50
XLADE  refpe refne ene te07 te08 te09 te10 te11 vddel 0 kunar_refladder
XLOADE clke ene vinpe vinne le1 le2 le3 le4 le5 le6 vcmie te09 refpe refne ckoe ckee vddel 0
+      preset_load

* Bench only: a copy of the OTA bias diode (pfet_01v8 3.5/0.5 um) on each IB
* node, its drain held at the node by a follower, reads the current that the
* OTA mirrors without loading the node; the probe works on drawn cells too
EREP1  drep1 0     le1 0 1
XREP1  drep1 le1 vddel vddel sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
EREP2  drep2 0     le2 0 1
XREP2  drep2 le2 vddel vddel sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
EREP3  drep3 0     le3 0 1
XREP3  drep3 le3 vddel vddel sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
EREP4  drep4 0     le4 0 1
XREP4  drep4 le4 vddel vddel sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
EREP5  drep5 0     le5 0 1
XREP5  drep5 le5 vddel vddel sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
EREP6  drep6 0     le6 0 1
XREP6  drep6 le6 vddel vddel sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

*---------------------------------------------------------------------
* Power-on case, 10 us supply ramp, EN tied high
*---------------------------------------------------------------------
VDDP   vddp  0     pwl(0 0 10u {vdd})
REP    vddp  enp   50
XP     enp ip1 ip2 ip3 ip4 ip5 ip6 vcmip vddp 0 kunar_bias

VAP1   lp1   ip1   0
VAP2   lp2   ip2   0
VAP3   lp3   ip3   0
VAP4   lp4   ip4   0
VAP5   lp5   ip5   0
VAP6   lp6   ip6   0
XLP1   lp1 lp1 vddp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XLP2   lp2 lp2 vddp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XLP3   lp3 lp3 vddp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XLP4   lp4 lp4 vddp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XLP5   lp5 lp5 vddp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XLP6   lp6 lp6 vddp vddp sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
CLP1   lp1   vddp  0.2p
CLP2   lp2   vddp  0.2p
CLP3   lp3   vddp  0.2p
CLP4   lp4   vddp  0.2p
CLP5   lp5   vddp  0.2p
CLP6   lp6   vddp  0.2p

CVP1   vcmip 0     0.1p
CVP2   vcmip 0     0.1p
CVP3   vcmip 0     0.1p
CVP4   vcmip 0     0.1p
CVP5   vcmip 0     0.1p
CVP6   vcmip 0     0.1p

*---------------------------------------------------------------------
* VCMI references, pfet_01v8 W = 4 um L = 0.5 um at 8 uA
*---------------------------------------------------------------------
* The OTA input pairs have their bulk on the tail, so the first reference
* does too. The second, with its bulk at VDD, is the stricter reading
* and is printed beside it.
VRS    rs    0     {vdd-0.3}
VRB    rb    0     {vdd}
XREF   rg  rg  rs rs sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
IREF   rg    0     8u
XREFB  rgb rgb rs rb sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
IREFB  rgb   0     8u

* Gear integration: the trapezoidal rule rings point to point in the
* ammeter currents of the switched MDAC load and hides the settled level
.option method=gear
.option klu

.control
set num_threads=1
save v(xloade.pre) v(clke) v(vdde) i(vdde) i(vae1) i(vae2) i(vae3) i(vae4) i(vae5) i(vae6)
+ i(erep1) i(erep2) i(erep3) i(erep4) i(erep5) i(erep6)
+ i(vap1) i(vap2) i(vap3) i(vap4) i(vap5) i(vap6) v(vcmie) v(vcmip) v(rg) v(rgb)
tran 1n 20u 0 20n

* The ammeters read what the bias block delivers. The diode copies carry the
* current that each OTA mirrors, less the charge into the IB node and its
* preset load, so they show a node that is still slewing.
let id1 = abs(i(erep1))
let id2 = abs(i(erep2))
let id3 = abs(i(erep3))
let id4 = abs(i(erep4))
let id5 = abs(i(erep5))
let id6 = abs(i(erep6))
wrdata bias_waves.dat i(vae1) i(vae2) i(vae3) i(vae6) v(xloade.pre) v(vcmie) id1 id2 id3 id6

*---------------------------------------------------------------------
* Power-down current, EN low
*---------------------------------------------------------------------
meas tran pd_pin avg i(vdde) from=0.5u to=0.95u
let pd_out = 0
foreach k 1 2 3 4 5 6
  meas tran pd_o$k avg i(vae$k) from=0.5u to=0.95u
  let pd_out = pd_out + pd_o$k
end
let powerdown_current_ua = (pd_out - pd_pin) * 1e6

*---------------------------------------------------------------------
* Enable, 500 ns after EN against the mean of 16 to 20 us, at the
* outputs and in the OTAs
*---------------------------------------------------------------------
let enable_error_pct = 0
let enable_ota_error_pct = 0
let outputs = 0
foreach k 1 2 3 4 5 6
  meas tran ie_at$k find i(vae$k) at=1.5u
  meas tran ie_fin$k avg i(vae$k) from=16u to=20u
  meas tran id_at$k find id$k at=1.5u
  meas tran id_fin$k avg id$k from=16u to=20u
  let err = abs(ie_at$k - ie_fin$k) / abs(ie_fin$k) * 100
  if err > enable_error_pct
    let enable_error_pct = err
  end
  let err = abs(id_at$k - id_fin$k) / id_fin$k * 100
  if err > enable_ota_error_pct
    let enable_ota_error_pct = err
  end
  let outputs = outputs + ie_fin$k
end
meas tran pin_fin avg i(vdde) from=16u to=20u

*---------------------------------------------------------------------
* Preset, each OTA's current at the end of PRE against the same mean
*---------------------------------------------------------------------
meas tran vdd_e find v(vdde) at=1n
let half_e = vdd_e / 2
meas tran tpre when v(xloade.pre)=half_e fall=1
* PRE falls a few ns after the CLK rise that ends it, when the counter's
* slave takes the early phase 1, so the currents are read 1 ns ahead of that
* rise, before the phases switch. The search starts 100 ns (half a period at
* 5 MS/s, a whole one at 10 MS/s) ahead of the fall.
let tsearch = tpre - 100e-9
meas tran tedge when v(clke)=half_e rise=1 td=$&tsearch
let tpreset = tedge - 1e-9
let preset_error_pct = 0
let preset_sink_error_pct = 0
foreach k 1 2 3 4 5 6
  meas tran id_pre$k find id$k at=$&tpreset
  meas tran ie_pre$k find i(vae$k) at=$&tpreset
  let err = abs(id_pre$k - id_fin$k) / id_fin$k * 100
  if err > preset_error_pct
    let preset_error_pct = err
  end
  let err = abs(ie_pre$k - ie_fin$k) / abs(ie_fin$k) * 100
  if err > preset_sink_error_pct
    let preset_sink_error_pct = err
  end
end
let preset_ns = (tpre - 1e-6) * 1e9
let supply_current_ua = (outputs - pin_fin) * 1e6
let ib_ua = ie_fin1 * 1e6

meas tran ve_at find v(vcmie) at=1.5u
meas tran ve_fin avg v(vcmie) from=16u to=20u
meas tran ve_max max v(vcmie) from=1u to=20u
let vcmi_error_mv = abs(ve_at - ve_fin) * 1000
let vcmi_overshoot_mv = (ve_max - ve_fin) * 1000
let vcmi_v = ve_fin

*---------------------------------------------------------------------
* Power-on, 2 us after the ramp ends
*---------------------------------------------------------------------
let power_on_error_pct = 0
foreach k 1 2 3 4 5 6
  meas tran ip_at$k find i(vap$k) at=12u
  meas tran ip_fin$k avg i(vap$k) from=16u to=20u
  let err = abs(ip_at$k - ip_fin$k) / abs(ip_fin$k) * 100
  if err > power_on_error_pct
    let power_on_error_pct = err
  end
end
meas tran vp_at find v(vcmip) at=12u
meas tran vp_fin avg v(vcmip) from=16u to=20u
let vcmi_power_on_error_mv = abs(vp_at - vp_fin) * 1000

*---------------------------------------------------------------------
* VCMI against its references
*---------------------------------------------------------------------
meas tran vref_fin avg v(rg) from=16u to=20u
meas tran vrefb_fin avg v(rgb) from=16u to=20u
let vcmi_target_error_mv = (ve_fin - vref_fin) * 1000
let vcmi_bulk_vdd_error_mv = (ve_fin - vrefb_fin) * 1000

echo "enable_error_pct = $&enable_error_pct"
echo "enable_ota_error_pct = $&enable_ota_error_pct"
echo "preset_error_pct = $&preset_error_pct"
echo "preset_sink_error_pct = $&preset_sink_error_pct"
echo "preset_ns = $&preset_ns"
echo "power_on_error_pct = $&power_on_error_pct"
echo "ib_ua = $&ib_ua"
echo "vcmi_v = $&vcmi_v"
echo "vcmi_error_mv = $&vcmi_error_mv"
echo "vcmi_overshoot_mv = $&vcmi_overshoot_mv"
echo "vcmi_power_on_error_mv = $&vcmi_power_on_error_mv"
echo "vcmi_target_error_mv = $&vcmi_target_error_mv"
echo "vcmi_bulk_vdd_error_mv = $&vcmi_bulk_vdd_error_mv"
echo "supply_current_ua = $&supply_current_ua"
echo "powerdown_current_ua = $&powerdown_current_ua"
.endc
.end
