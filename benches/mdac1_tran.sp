**************************************************************************
* mdac1_tran.sp   stage-1 residue settling with bench clocks
**************************************************************************

**************************************************************************
* Supplies and references
**************************************************************************
VDD   VDD   0     {vdd}
VREFP REFPS 0     1.3
RREFP REFPS VREFP 10
VREFN REFNS 0     0.5
RREFN REFNS VREFN 10
VCM   VCMS  0     0.9
RCM   VCMS  VCM   10
VENS  ENS   0     PWL(0 0 10n 0 10.5n {vdd})
REN   ENS   EN    50

* kunar_bias stand-ins: 5 uA sink and the VCMI target on a bench replica
IB    IB    0     5u
XREP  RG    RG    VDD   VDD   sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
IREP  RG    0     10u
EVCMI VCMIS 0     VOL='V(RG) - 0.3'
RVCMI VCMIS VCMI  10
XDVCM VCMI  0     sky130_fd_pr__cap_mim_m3_1 w=32 l=32

**************************************************************************
* Phases through 50 ohm, 0.5 ns edges, 2 ns gap, 0.7 ns early lead
**************************************************************************
.param per = {1/fclk}
.param high = {0.5/fclk - 2.5n}
VP1   P1S   0     PULSE(0 {vdd} 2n 0.5n 0.5n {high} {per})
VP1B  P1BS  0     PULSE({vdd} 0 2n 0.5n 0.5n {high} {per})
VP1E  P1ES  0     PULSE(0 {vdd} 2n 0.5n 0.5n {high - 0.7n} {per})
VP1EB P1EBS 0     PULSE({vdd} 0 2n 0.5n 0.5n {high - 0.7n} {per})
VP2   P2S   0     PULSE(0 {vdd} {per/2 + 2n} 0.5n 0.5n {high} {per})
VP2B  P2BS  0     PULSE({vdd} 0 {per/2 + 2n} 0.5n 0.5n {high} {per})
VPRE  PRES  0     PWL(0 0 10n 0 10.5n {vdd} {3*per} {vdd} {3*per + 0.5n} 0)
VPREB PREBS 0     PWL(0 {vdd} 10n {vdd} 10.5n 0 {3*per} 0 {3*per + 0.5n} {vdd})
RP1   P1S   P1    50
RP1B  P1BS  P1B   50
RP1E  P1ES  P1E   50
RP1EB P1EBS P1EB  50
RP2   P2S   P2    50
RP2B  P2BS  P2B   50
RPRE  PRES  PRE   50
RPREB PREBS PREB  50

**************************************************************************
* Input and decisions
**************************************************************************
* +/-0.78 V reversed every sample, 20 ns after the sampling edge
VINP  INPS  0     PULSE(0.51 1.29 20n 0.5n 0.5n {per - 0.5n} {2*per})
VINN  INNS  0     PULSE(1.29 0.51 20n 0.5n 0.5n {per - 0.5n} {2*per})
RINP  INPS  INP   50
RINN  INNS  INN   50
* d = +1 then -1, changing as the comparators would at the start of amplify
VD    DS    0     PULSE(0 {vdd} {per/2} 0.5n 0.5n {per - 0.5n} {2*per})
VDB   DBS   0     PULSE({vdd} 0 {per/2} 0.5n 0.5n {per - 0.5n} {2*per})
RDH   DS    DH    50
RDL   DS    DL    50
RDHB  DBS   DHB   50
RDLB  DBS   DLB   50

**************************************************************************
* Stage 1 and its load
**************************************************************************
VMEAS VDD   VDDM  0
XDUT  INP INN OUTP OUTN DH DHB DL DLB P1 P1B P1E P1EB P2 P2B PRE PREB EN IB VCMI VCM
+ VREFP VREFN VDDM 0 kunar_mdac1
* stage 2 on the opposite phases, two comparator inputs estimated at 20 fF each
IB2   IB2   0     5u
XNEXT OUTP OUTN R2P R2N LO VDD LO VDD P2 P2B P2 P2B P1 P1B PRE PREB EN IB2 VCMI VCM
+ VREFP VREFN VDD 0 kunar_mdac2
VLO   LO    0     0
CKP   OUTP  0     40f
CKN   OUTN  0     40f
* estimated stage-3 load on stage 2
CL2P  R2P   0     0.2p
CL2N  R2N   0     0.2p

.control
set num_threads=1
save v(INP) v(INN) v(OUTP) v(OUTN) v(P2) v(P1E) v(xdut.cmc) v(xdut.sp) v(xdut.sn) vmeas#branch
tran 0.1n 2.05u
let vout = v(OUTP) - v(OUTN)
let vin = v(INP) - v(INN)
let ocm = (v(OUTP) + v(OUTN))/2
* samples at 1699.3 ns (+0.78) and 1899.3 ns (-0.78)
meas tran vinp_s find vin at=1699n
meas tran vinn_s find vin at=1899n
let ideal_p = 2*vinp_s - 0.8
let ideal_n = 2*vinn_s + 0.8
foreach at 60 70 80 92 97
  let tp = 1702e-9 + $at*1e-9
  let tn = 1902e-9 + $at*1e-9
  meas tran rp find vout at=$&tp
  meas tran rn find vout at=$&tn
  let err = 100*(1 - (rp - rn)/(ideal_p - ideal_n))
  echo "gain_error_{$at}ns_pct = $&err"
end
meas tran ocm_end find ocm at=1999n
meas tran supply_avg avg vmeas#branch from=1600n to=2000n
let supply = 1e6*supply_avg
echo "output_cm_v = $&ocm_end"
echo "supply_ua = $&supply"
wrdata mdac1_tran.dat vout ocm v(xdut.cmc) v(P2)
.endc
.end
