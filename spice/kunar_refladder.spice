*******************************************************************************
* kunar_refladder.spice   threshold ladder with power-down switch
*******************************************************************************

.subckt kunar_refladder VREFP VREFN EN T07 T08 T09 T10 T11 VDD VSS

*==============================================================================
* Power-down switch
*==============================================================================
* With EN low the gate sits at VDD, 0.4 V to 0.6 V above the source at VREFP,
* so the low-threshold device is off hard and the ladder falls to VREFN.
* 4 x 10/0.35 um, about 150 ohm: 1.5 mV drop at the top of the ladder
xm_sw1    top   enb   VREFP VDD  sky130_fd_pr__pfet_01v8_lvt  w=10.0 l=0.35  ad=2.90  as=2.90  pd=20.58 ps=20.58
xm_sw2    top   enb   VREFP VDD  sky130_fd_pr__pfet_01v8_lvt  w=10.0 l=0.35  ad=2.90  as=2.90  pd=20.58 ps=20.58
xm_sw3    top   enb   VREFP VDD  sky130_fd_pr__pfet_01v8_lvt  w=10.0 l=0.35  ad=2.90  as=2.90  pd=20.58 ps=20.58
xm_sw4    top   enb   VREFP VDD  sky130_fd_pr__pfet_01v8_lvt  w=10.0 l=0.35  ad=2.90  as=2.90  pd=20.58 ps=20.58

* enable inverter, gate load only
xm_en_n   enb   EN    VSS   VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
xm_en_p   enb   EN    VDD   VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.18  ad=0.24  as=0.24  pd=2.26  ps=2.26

*==============================================================================
* Ladder
*==============================================================================
* 8 x 10 kohm, 80 kohm for 10 uA at typical
xr8       top   t12   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1
xr7       t12   T11   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1
xr6       T11   T10   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1
xr5       T10   T09   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1
xr4       T09   T08   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1
xr3       T08   T07   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1
xr2       T07   t06   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1
xr1       t06   VREFN VSS  sky130_fd_pr__res_high_po  w=0.69  l=20.1

*==============================================================================
* Tap decoupling
*==============================================================================
* 15.3 um square, 0.48 pF: the taps settle within 10 mV in 95 ns to 150 ns
* and fifteen comparators kick a threshold pair by 7 mV to 8 mV
xc07      T07   VSS   sky130_fd_pr__cap_mim_m3_1  w=15.3  l=15.3
xc08      T08   VSS   sky130_fd_pr__cap_mim_m3_1  w=15.3  l=15.3
xc09      T09   VSS   sky130_fd_pr__cap_mim_m3_1  w=15.3  l=15.3
xc10      T10   VSS   sky130_fd_pr__cap_mim_m3_1  w=15.3  l=15.3
xc11      T11   VSS   sky130_fd_pr__cap_mim_m3_1  w=15.3  l=15.3

.ends kunar_refladder
