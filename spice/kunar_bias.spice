**********************************************************************
* kunar_bias.spice   constant-gm bias and OTA input common mode
**********************************************************************
.subckt kunar_bias EN IB1 IB2 IB3 IB4 IB5 IB6 VCMI VDD VSS

*---------------------------------------------------------------------
* Enable inverter
*---------------------------------------------------------------------
XMENP  ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMENN  ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

*---------------------------------------------------------------------
* Constant-gm core, 1 uA a branch
*---------------------------------------------------------------------
* NMOS unit W/L = 2/2 at 1 uA, moderate inversion (IC about 2), so a
* copy stays saturated down to 0.2 V at ss and -40 C; K = 4
XM1    VN   VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2A   VP   VN   SR   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2B   VP   VN   SR   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2C   VP   VN   SR   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XM2D   VP   VN   SR   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
* 58 kohm sets 5.0 uA at the outputs at tt and 27 C
XRS    SR   VSS  VSS  sky130_fd_pr__res_high_po     w=1     l=177
* PMOS unit W/L = 2/2 at 1 uA
XM3    VP   VP   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XM4    VN   VP   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58

*---------------------------------------------------------------------
* Output reference, 1 uA
*---------------------------------------------------------------------
* The output sinks hang on their own diode so that their 1 pF of gate
* stays out of the core loop, whose gain near 1 would slow their settling.
XMCA   VN2  VP   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMDA   VN2  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58

*---------------------------------------------------------------------
* Start-up
*---------------------------------------------------------------------
* KICK is precharged while EN is low and follows a VDD ramp through the
* MIM cap. It pulls VP down through a weak long device until VN rises, then
* XSTD holds it low, so the path draws no current once the core runs.
XSTP   KICK EN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.18  ad=0.122 as=0.122 pd=1.42  ps=1.42
XSTC   VDD  KICK sky130_fd_pr__cap_mim_m3_1         w=5     l=5
XSTD   KICK VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=0.5   ad=0.58  as=0.58  pd=4.58  ps=4.58
XSTI   VP   KICK STE  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=2     ad=0.122 as=0.122 pd=1.42  ps=1.42
XSTE   STE  EN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
* follower gate held low during the kick, to avoid a VCMI overshoot
XSTG   G    KICK VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

*---------------------------------------------------------------------
* Power-down clamps
*---------------------------------------------------------------------
XPDP   VP   EN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.18  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPDN   VN   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPDM   VN2  ENB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPDG   G    ENB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
XPDC   VCMI ENB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58

*---------------------------------------------------------------------
* Output sinks, 5 uA each
*---------------------------------------------------------------------
XO1A   IB1  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1B   IB1  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1C   IB1  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1D   IB1  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO1E   IB1  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2A   IB2  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2B   IB2  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2C   IB2  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2D   IB2  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO2E   IB2  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO3A   IB3  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO3B   IB3  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO3C   IB3  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO3D   IB3  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO3E   IB3  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO4A   IB4  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO4B   IB4  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO4C   IB4  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO4D   IB4  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO4E   IB4  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO5A   IB5  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO5B   IB5  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO5C   IB5  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO5D   IB5  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO5E   IB5  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO6A   IB6  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO6B   IB6  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO6C   IB6  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO6D   IB6  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XO6E   IB6  VN2  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58

*---------------------------------------------------------------------
* Input common mode
*---------------------------------------------------------------------
* VCMI = S - VSG of the replica. The drop VDD - S is R1 times the replica
* current plus the current of RG, which carries the replica VSG, so the
* drop grows where VSG grows and tracks VDD one to one.
* switch W = 4 um keeps its drop below 3 mV at 2.8 uA
XPDR   DT   ENB  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4     l=0.18  ad=1.16  as=1.16  pd=8.58  ps=8.58
* R1 146 kohm, RG 526 kohm
XRT    DT   S    VSS  sky130_fd_pr__res_high_po     w=0.35  l=145.5
XRG    S    VCMI VSS  sky130_fd_pr__res_high_po     w=0.35  l=527
* replica of the OTA input pairs at their length and W/L = 2, bulk on
* source; at L = 0.5 um its VSG sat 75 mV below that of the pairs and took
* as much from the tail headroom
XMR    A    A    S    S    sky130_fd_pr__pfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
* replica and level-shift current, 2 uA
XSKA   A    VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XSKB   A    VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
* level shift at 1 uA, follower at four times its width
XMLS   G    VP   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMLD   G    G    A    VSS  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFA   VDD  G    VCMI VSS  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFB   VDD  G    VCMI VSS  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFC   VDD  G    VCMI VSS  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFD   VDD  G    VCMI VSS  sky130_fd_pr__nfet_01v8  w=2     l=1     ad=0.58  as=0.58  pd=4.58  ps=4.58
* The follower sink also takes the RG current (about 1.9 uA), so RLS bleeds
* the level-shift diode in the same ratio and the two VGS stay matched.
XRLS   G    A    VSS  sky130_fd_pr__res_high_po     w=0.35  l=1370
XSFA   VCMI VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XSFB   VCMI VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XSFC   VCMI VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
XSFD   VCMI VN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58  as=0.58  pd=4.58  ps=4.58
* decoupling, 2.07 pF
XCD    VCMI VSS  sky130_fd_pr__cap_mim_m3_1         w=32    l=32
.ends kunar_bias
