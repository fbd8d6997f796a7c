**************************************************************************
* ota1_op.sp   OTA1 operating point, amplify configuration
**************************************************************************

**************************************************************************
* Supplies and references
**************************************************************************
VDD   VDD   0     {vdd}
VREFP REFP  0     1.3
VREFN REFN  0     0.5
VCM   VCMS  0     0.9
RCM   VCMS  VCM   10
VENS  ENS   0     PULSE(0 {vdd} 100n 0.5n 0.5n 10u 20u)
REN   ENS   EN    50
VPSB  PSB   0     {vdd}

* bias block, the other five outputs into OTA-like diodes
XBIAS EN    IB    IB2   IB3   IB4   IB5   IB6   VCMI  VDD   0     kunar_bias
XD2   IB2   IB2   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XD3   IB3   IB3   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XD4   IB4   IB4   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XD5   IB5   IB5   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XD6   IB6   IB6   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

**************************************************************************
* Amplify network, d = 0
**************************************************************************
XDUT  SN SP OUTP OUTN CMC VG VG IB 0 PSB EN VDD 0 kunar_ota1
* Cs halves to VREFP and VREFN, Cf to the output
CSPA  SP    REFP  125f
CSPB  SP    REFN  125f
CFP   SP    OUTP  250f
CSNA  SN    REFP  125f
CSNB  SN    REFN  125f
CFN   SN    OUTN  250f
* bench only: summing nodes returned to VCMI, 50 ns against the 1 us that
* VCMI takes to settle
RSP   SP    VCMI  100k
RSN   SN    VCMI  100k
* bench only: steady state of the SC CMFB, CMC = IB + (Vocm - VCM)
ECMC  CMC   0     VOL='V(IB) + (V(OUTP) + V(OUTN))/2 - V(VCM)'
* estimated next-stage load
CLP   OUTP  0     0.45p
CLN   OUTN  0     0.45p

* Bench only: copies of the tail XMT, the loads XM3P and XM3N and the
* first-stage load XMLP at the OTA's own terminal voltages, through followers,
* give their Vdsat and current on the drawn cell as on the schematic
ERT   DRT   0     xdut.tail 0 1
XRT   DRT   IB    VDD   VDD   sky130_fd_pr__pfet_01v8 w=21 l=0.5 nf=6 ad=3.05 as=3.05 pd=28.0 ps=28.0
ER3P  DR3P  0     OUTP  0 1
XR3P  DR3P  CMC   VDD   VDD   sky130_fd_pr__pfet_01v8 w=42 l=0.5 nf=12 ad=6.09 as=6.09 pd=49.0 ps=49.0
ER3N  DR3N  0     OUTN  0 1
XR3N  DR3N  CMC   VDD   VDD   sky130_fd_pr__pfet_01v8 w=42 l=0.5 nf=12 ad=6.09 as=6.09 pd=49.0 ps=49.0
ERLP  DRLP  0     xdut.s1p 0 1
XRLP  DRLP  VG    0     0     sky130_fd_pr__nfet_01v8 w=8 l=2 nf=8 ad=1.16 as=1.16 pd=18.3 ps=18.3

.control
set num_threads=1
save v(VDD) v(xdut.vref) v(OUTP) v(OUTN) v(SP) v(SN) v(IB) v(VCMI) v(xdut.tail) v(xdut.d1p) v(xdut.d1n) v(xdut.s1p)
+ @m.xrt.msky130_fd_pr__pfet_01v8[vdsat] i(ert) i(er3p) i(er3n) @m.xrlp.msky130_fd_pr__nfet_01v8[vdsat] vdd#branch
tran 2n 2u
let vsd = v(VDD) - v(xdut.tail)
let headroom = vsd - @m.xrt.msky130_fd_pr__pfet_01v8[vdsat]
let first = 1e6*abs(i(ert))
let second = 1e6*(abs(i(er3p)) + abs(i(er3n)))
let ocm = (v(OUTP) + v(OUTN))/2
* the copies draw from VDD too
let supply = -1e6*vdd#branch - first - second
meas tran tail_headroom_v find headroom at=1.9u
meas tran tail_vsd_v find vsd at=1.9u
meas tran first_stage_ua find first at=1.9u
meas tran second_stage_ua find second at=1.9u
meas tran output_cm_v find ocm at=1.9u
meas tran supply_ua find supply at=1.9u
meas tran vcmi_v find v(VCMI) at=1.9u
meas tran ib_v find v(IB) at=1.9u
meas tran d1p_v find v(xdut.d1p) at=1.9u
meas tran s1p_v find v(xdut.s1p) at=1.9u
meas tran vdsat_load find @m.xrlp.msky130_fd_pr__nfet_01v8[vdsat] at=1.9u
meas tran sp_v find v(SP) at=1.9u
meas tran vref_v find v(xdut.vref) at=1.9u
meas tran diff_v find v(OUTP) at=1.9u
.endc
.end
