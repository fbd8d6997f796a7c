**************************************************************************
* kunar_ota1.spice   stage-1 two-stage Miller OTA
**************************************************************************
.subckt kunar_ota1 INP INN OUTP OUTN CMC VGD VGL IB PS PSB EN VDD VSS

**************************************************************************
* Bias
**************************************************************************
* diode for the 5 uA sink, 1.4 uA/um
XMB0  IB    IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=3.5    l=0.5  nf=1  ad=1.02  as=1.02  pd=7.58  ps=7.58
* replica of one second-stage finger, 5 uA, sets the first-stage output level
XMB1  VREF  IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=3.5    l=0.5  nf=1  ad=1.02  as=1.02  pd=7.58  ps=7.58
XMB2  VREF  VREF  VSS   VSS   sky130_fd_pr__nfet_01v8     w=2      l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
* cascode gate, 2.5 uA into a long diode so the loads keep about 0.3 V
XMB3  VCAS  IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.75   l=0.5  nf=1  ad=0.51  as=0.51  pd=4.08  ps=4.08
XMB4  VCAS  VCAS  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=4    nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58

**************************************************************************
* First stage
**************************************************************************
* tail 30 uA, six fingers of the bias diode
XMT   TAIL  IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=21     l=0.5  nf=6  ad=3.05  as=3.05  pd=28.0  ps=28.0
* input pair 0.63 uA/um, area for 1.7 mV sigma; bulk on the tail
XMIP  D1P   INP   TAIL  TAIL  sky130_fd_pr__pfet_01v8     w=24     l=1    nf=4  ad=3.48  as=3.48  pd=29.2  ps=29.2
XMIN  D1N   INN   TAIL  TAIL  sky130_fd_pr__pfet_01v8     w=24     l=1    nf=4  ad=3.48  as=3.48  pd=29.2  ps=29.2
* cascodes
XMCP  D1P   VCAS  S1P   VSS   sky130_fd_pr__nfet_01v8     w=4      l=0.5  nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
XMCN  D1N   VCAS  S1N   VSS   sky130_fd_pr__nfet_01v8     w=4      l=0.5  nf=2  ad=0.58  as=0.58  pd=5.16  ps=5.16
* loads 15 uA, eight thirds of the control diode, long for matching
XMLP  S1P   VGL   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8      l=2    nf=8  ad=1.16  as=1.16  pd=18.3  ps=18.3
XMLN  S1N   VGL   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8      l=2    nf=8  ad=1.16  as=1.16  pd=18.3  ps=18.3

**************************************************************************
* First-stage common mode
**************************************************************************
* The outputs are averaged by a split-gate pair against the replica level,
* and the difference steers the load gates (one inversion). The drive VGD
* and the load gates VGL are joined by the MDAC, so a bench can break the loop.
* split tail equal to the load diode's need at tt, so the pair sits within
* 7 mV of balance from ss_cold to ff_hot
XMST  STAIL VREF  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.9    l=0.5  nf=1  ad=0.26  as=0.26  pd=2.38  ps=2.38
XMSA1 DA    D1P   STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSA2 DA    D1N   STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSB1 DB    VREF  STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSB2 DB    VREF  STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSPA DA    DA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSPB DB    DB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* The control diode is three fingers at 4.5 uA so that its pole on the load
* gates and their drawn wiring stays above the loop's crossover; two fingers
* left the drawn OTA1 42 deg at ff_hot, one finger 40 deg on the schematic.
XMSPC VGD   DA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=6      l=0.5  nf=6  ad=0.87  as=0.87  pd=7.74  ps=7.74
XMSN  VGD   VGD   VSS   VSS   sky130_fd_pr__nfet_01v8     w=3      l=2    nf=3  ad=0.44  as=0.44  pd=4.74  ps=4.74

**************************************************************************
* Second stage
**************************************************************************
* 60 uA a side, twelve replica fingers, gm/ID about 15
XM2P  OUTP  D1P   VSS   VSS   sky130_fd_pr__nfet_01v8     w=24     l=0.5  nf=12 ad=3.48  as=3.48  pd=34.4  ps=34.4
XM2N  OUTN  D1N   VSS   VSS   sky130_fd_pr__nfet_01v8     w=24     l=0.5  nf=12 ad=3.48  as=3.48  pd=34.4  ps=34.4
* loads on CMC, twelve fingers of the bias diode
XM3P  OUTP  CMC   VDD   VDD   sky130_fd_pr__pfet_01v8     w=42     l=0.5  nf=12 ad=6.09  as=6.09  pd=49.0  ps=49.0
XM3N  OUTN  CMC   VDD   VDD   sky130_fd_pr__pfet_01v8     w=42     l=0.5  nf=12 ad=6.09  as=6.09  pd=49.0  ps=49.0

**************************************************************************
* Compensation
**************************************************************************
* 0.3 pF MIM, W = L from 2 fF/um2 with 0.15 um of edge growth
XCCP  ZP    OUTP  sky130_fd_pr__cap_mim_m3_1 w=12.1   l=12.1
XCCN  ZN    OUTN  sky130_fd_pr__cap_mim_m3_1 w=12.1   l=12.1
* nulling resistors, 2.28 kohm at tt, on the kit's 1.41 um model width
XRZP  D1P   ZP    VSS   sky130_fd_pr__res_high_po   w=1.41   l=8.91
XRZN  D1N   ZN    VSS   sky130_fd_pr__res_high_po   w=1.41   l=8.91

**************************************************************************
* Sampling-phase short
**************************************************************************
XMHN  D1P   PS    D1N   VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58
XMHP  D1P   PSB   D1N   VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58

**************************************************************************
* Power-down
**************************************************************************
XMEP  ENB   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMEN  ENB   EN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58
* PMOS gates to VDD
XMK1  IB    EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMK2  CMC   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMK3  DA    EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.5    l=0.18 nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58
* NMOS gates to VSS
XMK4  D1P   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58
XMK5  D1N   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58
XMK6  VGL   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58
XMK7  VREF  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58
XMK8  VCAS  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58

.ends kunar_ota1
