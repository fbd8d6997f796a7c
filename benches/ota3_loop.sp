**************************************************************************
* ota3_loop.sp   OTA3 differential and common-mode return ratios
**************************************************************************

**************************************************************************
* Supplies and references
**************************************************************************
VDD   VDD   0     {vdd}
VREFP REFPS 0     1.3
RREFP REFPS REFP  10
VREFN REFNS 0     0.5
RREFN REFNS REFN  10
VCM   VCMS  0     0.9
RCM   VCMS  VCM   10
VEN   EN    0     {vdd}
VLO   LO    0     0

* bias block, IB2 to the next stage and the other outputs into OTA-like
* diodes; the ammeter reads the OTA's own bias current
XBIAS EN    IBO   IB2   IB3   IB4   IB5   IB6   VCMI  VDD   0     kunar_bias
VAIB  IBO   IB    0
XD3   IB3   IB3   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XD4   IB4   IB4   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XD5   IB5   IB5   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
XD6   IB6   IB6   VDD   VDD   sky130_fd_pr__pfet_01v8 w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58

**************************************************************************
* OTA3 with its loop probes
**************************************************************************
XDUT  BP BN OUTP OUTN BC GD GL IB LO VDD EN VDD 0 kunar_ota3
* differential probe, B at the OTA pin, A at the summing node
VZP   BP    SN    DC 0 AC 1
VZN   BN    SP    DC 0 AC 1 180
IZP   0     BP    DC 0 AC 0
IZN   0     BN    DC 0 AC 0
* common-mode probe, B at CMC, A at the sense capacitors
VZC   BC    CA    DC 0 AC 0
IZC   0     BC    DC 0 AC 0
* first-stage common-mode probe, B at the load gates, A at the drive
VZG   GL    GD    DC 0 AC 0
IZG   0     GL    DC 0 AC 0

**************************************************************************
* Amplify network, d = 0
**************************************************************************
* Cs halves through the DAC switches, Cf through its transmission gate
XCSPA SP    DPA   sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCSPB SP    DPB   sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCFP1 SP    FP    sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCFP2 SP    FP    sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCSNA SN    DNA   sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCSNB SN    DNB   sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCFN1 SN    FN    sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCFN2 SN    FN    sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XDPA  DPA   LO    REFP  VDD   sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB  DPB   VDD   REFN  0     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XDNA  DNA   LO    REFP  VDD   sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNB  DNB   VDD   REFN  0     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XFPN  FP    VDD   OUTP  0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFPP  FP    LO    OUTP  VDD   sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFNN  FN    VDD   OUTN  0     sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFNP  FN    LO    OUTN  VDD   sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated summing-node and output wiring
CWSP  SP    0     10f
CWSN  SN    0     10f
CWOP  OUTP  0     20f
CWON  OUTN  0     20f
* bench only: summing nodes held at VCMI at DC, open above 1 Hz
LSP   SP    VCMI  1e12
LSN   SN    VCMI  1e12

**************************************************************************
* CMFB in the amplify phase
**************************************************************************
XCCP  CSP   CA    sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
XCCN  CSN   CA    sky130_fd_pr__cap_mim_m3_1 w=3.80 l=3.80
* sense plates through their preset transmission gates, on
XQ4N  CSP   VDD   OUTP  0     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ4P  CSP   LO    OUTP  VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ5N  CSN   VDD   OUTN  0     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ5P  CSN   LO    OUTN  VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCRP1 OUTP  CA    sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCRP2 OUTP  CA    sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCRN1 OUTN  CA    sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XCRN2 OUTN  CA    sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
* bench only: the refresh of both Cr averaged over a period, a resistor of
* 1/(fclk 2 Cr) from the level that the refresh restores
ESRV  SRV   0     VOL='V(IB) + (V(OUTP) + V(OUTN))/2 - V(VCM)'
RSRV  SRV   CA    {1/(fclk*250f)}

**************************************************************************
* Next stage in its sampling phase
**************************************************************************
* stage 4 with static sampling-phase levels and two comparator inputs
* estimated at 20 fF each, a heavier load than the flash after stage 6
XNEXT OUTP OUTN R2P R2N LO VDD LO VDD VDD LO VDD LO LO VDD LO VDD EN IB2 VCMI VCM
+ REFP REFN VDD 0 kunar_mdac3
CKP   OUTP  0     40f
CKN   OUTN  0     40f

.control
set num_threads=1
save v(SN) v(SP) v(BP) v(BN) v(CA) v(BC) vzp#branch vzn#branch vzc#branch v(GD) v(GL) vzg#branch v(OUTP) v(OUTN) vaib#branch v(VCMI)

* differential, voltage then current injection
ac dec 20 10 10g
let tv = -(v(SN) - v(SP))/(v(BP) - v(BN))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 20 10 10g
let ia = vzp#branch - vzn#branch
let ti = ia/(2 - ia)
let tdiff = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
wrdata loop_diff.dat tdiff

* common mode, voltage then current injection
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 20 10 10g
let tvc = -v(CA)/v(BC)
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 20 10 10g
let ic = vzc#branch
let tic = ic/(1 - ic)
let tcm = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
wrdata loop_cm.dat tcm

* first-stage common mode, voltage then current injection
alter @izc[acmag] = 0
alter @vzg[acmag] = 1
ac dec 20 10 10g
let tvg = -v(GD)/v(GL)
alter @vzg[acmag] = 0
alter @izg[acmag] = 1
ac dec 20 10 10g
let ig = vzg#branch
let tig = ig/(1 - ig)
let tvgl = (ac5.tvg*tig - 1)/(ac5.tvg + tig + 2)
wrdata loop_vg.dat tvgl

* bias current of the OTA from the bias block
op
let ib_ua = -vaib#branch*1e6
let vcmi_v = v(VCMI)
echo "ib_ua = $&ib_ua"
echo "vcmi_v = $&vcmi_v"
.endc
.end
