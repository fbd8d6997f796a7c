**************************************************************************
* kunar_mdac3.spice   stage 3 to 6 1.5-bit MDAC, Cs = Cf = 62.5 fF
**************************************************************************
.subckt kunar_mdac3 INP INN OUTP OUTN DH DHB DL DLB PS PSB PSE PSEB PA PAB
+ PRE PREB EN IB VCMI VCM VREFP VREFN VDD VSS

XOTA  SN    SP    OUTP  OUTN  CMC   VG    VG    IB    PS    PSB   EN    VDD   VSS   kunar_ota3

**************************************************************************
* Capacitor array
**************************************************************************
* half unit 31.25 fF: W = L = 3.80 um, 2 fF/um2 over (W + 0.15 um)^2
* Cf is two half units, like Cs, because a 5.44 um unit differs from two
* half units by the MIM edge capacitance, which moves with the corner.
* P side: Cf on FP, Cs halves on AP (DL) and BP (DH)
XCFP1 SP    FP    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
XCFP2 SP    FP    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
XCAP  SP    AP    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
XCBP  SP    BP    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
* N side
XCFN1 SN    FN    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
XCFN2 SN    FN    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
XCAN  SN    AN    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
XCBN  SN    BN    sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80

**************************************************************************
* Input transmission gates
**************************************************************************
* width in proportion to the plate, about 2 kohm for Cf at ss_cold
XIFPN INP   PS    FP    VSS   sky130_fd_pr__nfet_01v8_lvt w=3.25   l=0.15 ad=0.94  as=0.94  pd=7.08  ps=7.08
XIFPP INP   PSB   FP    VDD   sky130_fd_pr__pfet_01v8_lvt w=6.5    l=0.35 ad=1.89  as=1.89  pd=13.6  ps=13.6
XIAPN INP   PS    AP    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.6    l=0.15 ad=0.46  as=0.46  pd=3.78  ps=3.78
XIAPP INP   PSB   AP    VDD   sky130_fd_pr__pfet_01v8_lvt w=3.25   l=0.35 ad=0.94  as=0.94  pd=7.08  ps=7.08
XIBPN INP   PS    BP    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.6    l=0.15 ad=0.46  as=0.46  pd=3.78  ps=3.78
XIBPP INP   PSB   BP    VDD   sky130_fd_pr__pfet_01v8_lvt w=3.25   l=0.35 ad=0.94  as=0.94  pd=7.08  ps=7.08
XIFNN INN   PS    FN    VSS   sky130_fd_pr__nfet_01v8_lvt w=3.25   l=0.15 ad=0.94  as=0.94  pd=7.08  ps=7.08
XIFNP INN   PSB   FN    VDD   sky130_fd_pr__pfet_01v8_lvt w=6.5    l=0.35 ad=1.89  as=1.89  pd=13.6  ps=13.6
XIANN INN   PS    AN    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.6    l=0.15 ad=0.46  as=0.46  pd=3.78  ps=3.78
XIANP INN   PSB   AN    VDD   sky130_fd_pr__pfet_01v8_lvt w=3.25   l=0.35 ad=0.94  as=0.94  pd=7.08  ps=7.08
XIBNN INN   PS    BN    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.6    l=0.15 ad=0.46  as=0.46  pd=3.78  ps=3.78
XIBNP INN   PSB   BN    VDD   sky130_fd_pr__pfet_01v8_lvt w=3.25   l=0.35 ad=0.94  as=0.94  pd=7.08  ps=7.08

**************************************************************************
* Top-plate switches, open on PSE falling
**************************************************************************
XTSP  SP    PSE   VCMI  VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XTSN  SN    PSE   VCMI  VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

**************************************************************************
* Feedback and output short
**************************************************************************
XFPN  FP    PA    OUTP  VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XFPP  FP    PAB   OUTP  VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XFNN  FN    PA    OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XFNP  FN    PAB   OUTN  VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XOSN  OUTP  PS    OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XOSP  OUTP  PSB   OUTN  VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58

**************************************************************************
* DAC switches
**************************************************************************
* P side: half A to VREFP when DL, half B to VREFP when DH
XDAPP AP    GAPP  VREFP VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDAPN AP    GAPN  VREFN VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XDBPP BP    GBPP  VREFP VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDBPN BP    GBPN  VREFN VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
* N side: half A to VREFN when DL, half B to VREFN when DH
XDANP AN    GANP  VREFP VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDANN AN    GANN  VREFN VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XDBNP BN    GBNP  VREFP VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XDBNN BN    GBNN  VREFN VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58

**************************************************************************
* DAC gating with PA
**************************************************************************
* PMOS gates: NAND(PA, d), low selects VREFP
XG1P1 GAPP  PA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG1P2 GAPP  DL    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG1N1 GAPP  PA    G1M   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG1N2 G1M   DL    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG2P1 GBPP  PA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG2P2 GBPP  DH    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG2N1 GBPP  PA    G2M   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG2N2 G2M   DH    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG3P1 GANP  PA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG3P2 GANP  DLB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG3N1 GANP  PA    G3M   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG3N2 G3M   DLB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG4P1 GBNP  PA    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG4P2 GBNP  DHB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG4N1 GBNP  PA    G4M   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XG4N2 G4M   DHB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* NMOS gates: NOR(PAB, d), high selects VREFN
XG5P1 G5M   PAB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG5P2 GAPN  DL    G5M   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG5N1 GAPN  PAB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XG5N2 GAPN  DL    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XG6P1 G6M   PAB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG6P2 GBPN  DH    G6M   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG6N1 GBPN  PAB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XG6N2 GBPN  DH    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XG7P1 G7M   PAB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG7P2 GANN  DLB   G7M   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG7N1 GANN  PAB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XG7N2 GANN  DLB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XG8P1 G8M   PAB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG8P2 GBNN  DHB   G8M   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XG8N1 GBNN  PAB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XG8N2 GBNN  DHB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58

**************************************************************************
* CMFB phases
**************************************************************************
* refresh REF = PS or PRE, parallel PAR = PA and not PRE
XR1P1 REF   PSB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR1P2 REF   PREB  VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR1N1 REF   PSB   R1M   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR1N2 R1M   PREB  VSS   VSS   sky130_fd_pr__nfet_01v8     w=1      l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR2P  REFB  REF   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR2N  REFB  REF   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XR3P1 R3M   PAB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XR3P2 PAR   PRE   R3M   VDD   sky130_fd_pr__pfet_01v8     w=2      l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
XR3N1 PAR   PAB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XR3N2 PAR   PRE   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58
XR4P  PARB  PAR   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1      l=0.18 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR4N  PARB  PAR   VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.5    l=0.15 ad=0.15  as=0.15  pd=1.58  ps=1.58

**************************************************************************
* Switched-capacitor CMFB
**************************************************************************
* sense Cc, half a unit a side
XCCP  CSP   CMC   sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
XCCN  CSN   CMC   sky130_fd_pr__cap_mim_m3_1 w=3.80   l=3.80
* refresh Cr, two units a side. One unit (twice Cc) was enough on the
* schematic, but the drawn bottom plate carries about 40 fF of wiring and
* clock coupling, and the output common mode moves by that share of Cr
* times the offset of CMC from IB (doc/failures/mdac3-layout-cmfb-trunks.rst).
XCRP1 RTP   RBP   sky130_fd_pr__cap_mim_m3_1 w=5.44   l=5.44
XCRP2 RTP   RBP   sky130_fd_pr__cap_mim_m3_1 w=5.44   l=5.44
XCRN1 RTN   RBN   sky130_fd_pr__cap_mim_m3_1 w=5.44   l=5.44
XCRN2 RTN   RBN   sky130_fd_pr__cap_mim_m3_1 w=5.44   l=5.44
XK1N  RTP   PAR   OUTP  VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK1P  RTP   PARB  OUTP  VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XK2N  RBP   PAR   CMC   VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK2P  RBP   PARB  CMC   VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XK3N  RTP   REF   VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK3P  RTP   REFB  VCM   VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XK4N  RBP   REF   IB    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK4P  RBP   REFB  IB    VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XK5N  RTN   PAR   OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK5P  RTN   PARB  OUTN  VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XK6N  RBN   PAR   CMC   VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK6P  RBN   PARB  CMC   VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XK7N  RTN   REF   VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK7P  RTN   REFB  VCM   VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XK8N  RBN   REF   IB    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XK8P  RBN   REFB  IB    VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
* sense plates leave the outputs while PRE is high, so that the preset
* never ties an OTA output to the ladder tap
XQ4N  CSP   PREB  OUTP  VSS   sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XQ4P  CSP   PRE   OUTP  VDD   sky130_fd_pr__pfet_01v8_lvt w=4      l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
XQ5N  CSN   PREB  OUTN  VSS   sky130_fd_pr__nfet_01v8_lvt w=2      l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XQ5P  CSN   PRE   OUTN  VDD   sky130_fd_pr__pfet_01v8_lvt w=4      l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58
* preset: Cc across VCM and IB while PRE is high
XQ1N  CSP   PRE   VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XQ1P  CSP   PREB  VCM   VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XQ2N  CSN   PRE   VCM   VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XQ2P  CSN   PREB  VCM   VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58
XQ3N  CMC   PRE   IB    VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5    l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XQ3P  CMC   PREB  IB    VDD   sky130_fd_pr__pfet_01v8_lvt w=3      l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58

.ends kunar_mdac3
