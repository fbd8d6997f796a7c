**************************************************************************
* kunar_ota3.spice   stage 3 to 6 two-stage Miller OTA
**************************************************************************
.subckt kunar_ota3 INP INN OUTP OUTN CMC VGD VGL IB PS PSB EN VDD VSS

**************************************************************************
* Bias
**************************************************************************
* diode for the 5 uA sink, 1.4 uA/um
XMB0  IB    IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=3.5    l=0.5  nf=1  ad=1.02  as=1.02  pd=7.58  ps=7.58
* replica of half a second-stage finger, 2.5 uA, sets the first-stage output level
XMB1  VREF  IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.75   l=0.5  nf=1  ad=0.51  as=0.51  pd=4.08  ps=4.08
XMB2  VREF  VREF  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* cascode gate, 2.5 uA into a long diode so the loads keep about 0.3 V
XMB3  VCAS  IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.75   l=0.5  nf=1  ad=0.51  as=0.51  pd=4.08  ps=4.08
XMB4  VCAS  VCAS  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=4    nf=1  ad=0.15  as=0.15  pd=1.58  ps=1.58

**************************************************************************
* First stage
**************************************************************************
* tail 10 uA, two fingers of the bias diode
XMT   TAIL  IB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=7      l=0.5  nf=2  ad=1.02  as=1.02  pd=9.16  ps=9.16
* input pair 0.83 uA/um, bulk on the tail
XMIP  D1P   INP   TAIL  TAIL  sky130_fd_pr__pfet_01v8     w=6      l=1    nf=1  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMIN  D1N   INN   TAIL  TAIL  sky130_fd_pr__pfet_01v8     w=6      l=1    nf=1  ad=1.74  as=1.74  pd=12.6  ps=12.6
* cascodes
XMCP  D1P   VCAS  S1P   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMCN  D1N   VCAS  S1N   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
* loads 5 uA, two fingers of the control diode
XMLP  S1P   VGL   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2      l=2    nf=2  ad=0.29  as=0.29  pd=4.58  ps=4.58
XMLN  S1N   VGL   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2      l=2    nf=2  ad=0.29  as=0.29  pd=4.58  ps=4.58

**************************************************************************
* First-stage common mode
**************************************************************************
* The outputs are averaged by a split-gate pair against the replica level,
* and the difference steers the load gates (one inversion). The drive VGD
* and the load gates VGL are joined by the MDAC, so a bench can break the loop.
XMST  STAIL VREF  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.8    l=0.5  nf=1  ad=0.23  as=0.23  pd=2.18  ps=2.18
XMSA1 DA    D1P   STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSA2 DA    D1N   STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSB1 DB    VREF  STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSB2 DB    VREF  STAIL VSS   sky130_fd_pr__nfet_01v8_lvt w=1      l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSPA DA    DA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSPB DB    DB    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMSPC VGD   DA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=3      l=0.5  nf=3  ad=0.29  as=0.29  pd=3.74  ps=3.74
XMSN  VGD   VGD   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1      l=2    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

**************************************************************************
* Second stage
**************************************************************************
* 20 uA a side, eight replica fingers, gm/ID about 15
XM2P  OUTP  D1P   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8      l=0.5  nf=8  ad=1.16  as=1.16  pd=18.3  ps=18.3
XM2N  OUTN  D1N   VSS   VSS   sky130_fd_pr__nfet_01v8     w=8      l=0.5  nf=8  ad=1.16  as=1.16  pd=18.3  ps=18.3
* loads on CMC, four fingers of the bias diode, 7 % narrower, which sets the
* CMFB's CMC about 7 mV lower and centres stages 3 to 6 on 0.9 V over the
* corners (+19 to +22 mV at ff_hot and +5 to +8 mV at ss_cold drawn)
XM3P  OUTP  CMC   VDD   VDD   sky130_fd_pr__pfet_01v8     w=13     l=0.5  nf=4  ad=1.89  as=1.89  pd=15.6  ps=15.6
XM3N  OUTN  CMC   VDD   VDD   sky130_fd_pr__pfet_01v8     w=13     l=0.5  nf=4  ad=1.89  as=1.89  pd=15.6  ps=15.6

**************************************************************************
* Compensation
**************************************************************************
* 0.125 pF MIM, 62 deg at worst. 0.1 pF left 54 to 57 deg against the
* extracted next stage and the two refresh units a side.
XCCP  ZP    OUTP  sky130_fd_pr__cap_mim_m3_1 w=7.80   l=7.80
XCCN  ZN    OUTN  sky130_fd_pr__cap_mim_m3_1 w=7.80   l=7.80
* nulling resistors, 8.01 kohm at tt, on the kit's 1.41 um model width
XRZP  D1P   ZP    VSS   sky130_fd_pr__res_high_po   w=1.41   l=34.0
XRZN  D1N   ZN    VSS   sky130_fd_pr__res_high_po   w=1.41   l=34.0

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

.ends kunar_ota3
