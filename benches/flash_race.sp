KUNAR stage 6 into the flash, residues across the flash thresholds
*******************************************************************************
* flash_race.sp   stage 6 residue against the flash decision
*******************************************************************************

.include ../spice/kunar_subadc.spice
.include ../spice/kunar_flash.spice
.option klu

.param period = {1/fclk}

*==============================================================================
* Supplies, references, enable and clock
*==============================================================================
vdd       vdd     0     {vdd}
vrefp     refps   0     1.3
vrefn     refns   0     0.5
rrefp     refps   vrefp 10
rrefn     refns   vrefn 10

* EN rises at 1 ns with CLK running, as in the converter benches
ven       ens     0     pwl(0 0 1n 0 1.5n {vdd})
ren       ens     en    50
vclk      clks    0     pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk      clks    clk   50

*==============================================================================
* Bias, clock generator, ladder, as in kunar_analog
*==============================================================================
xbias     en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdd 0 kunar_bias
xclock    clk en p1 p1b p1e p1eb p2 p2b p2e p2eb cko cke pre preb vdd 0 kunar_clockgen
xladder   vrefp vrefn en t07 t08 t09 t10 t11 vdd 0 kunar_refladder
xcrefp    vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xcrefn    vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

cw_p1     p1    0  60f
cw_p1b    p1b   0  60f
cw_p1e    p1e   0  60f
cw_p1eb   p1eb  0  60f
cw_p2     p2    0  60f
cw_p2b    p2b   0  60f
cw_p2e    p2e   0  60f
cw_p2eb   p2eb  0  60f
cw_cko    cko   0  40f
cw_cke    cke   0  40f

*==============================================================================
* Stages 1 to 5 as load
*==============================================================================
* Every MDAC and sub-ADC of the converter sits on the phases, the comparator
* clocks and the taps. The MDACs hold d = 0, so stage 3's residue is eight
* times the input, and the input steps it across stage 4's +0.2 V threshold
* (0.14 V to 0.26 V, one level a period) to locate that sub-ADC's threshold
* on a quarter-scale stage output, with its kickback, in the same run.
vinp      vinps   0     pwl(0 0.91250 {3.25*period} 0.91250 {3.25*period+0.5n} 0.90875
+ {4.25*period} 0.90875 {4.25*period+0.5n} 0.91625 {5.25*period} 0.91625 {5.25*period+0.5n} 0.91187
+ {6.25*period} 0.91187 {6.25*period+0.5n} 0.91313 {7.25*period} 0.91313 {7.25*period+0.5n} 0.91063
+ {8.25*period} 0.91063 {8.25*period+0.5n} 0.91438 {9.25*period} 0.91438 {9.25*period+0.5n} 0.91125
+ {10.25*period} 0.91125 {10.25*period+0.5n} 0.91375 {11.25*period} 0.91375 {11.25*period+0.5n} 0.91000
+ {12.25*period} 0.91000 {12.25*period+0.5n} 0.91500 {13.25*period} 0.91500 {13.25*period+0.5n} 0.90938)
vinn      vinns   0     pwl(0 0.88750 {3.25*period} 0.88750 {3.25*period+0.5n} 0.89125
+ {4.25*period} 0.89125 {4.25*period+0.5n} 0.88375 {5.25*period} 0.88375 {5.25*period+0.5n} 0.88813
+ {6.25*period} 0.88813 {6.25*period+0.5n} 0.88687 {7.25*period} 0.88687 {7.25*period+0.5n} 0.88938
+ {8.25*period} 0.88938 {8.25*period+0.5n} 0.88562 {9.25*period} 0.88562 {9.25*period+0.5n} 0.88875
+ {10.25*period} 0.88875 {10.25*period+0.5n} 0.88625 {11.25*period} 0.88625 {11.25*period+0.5n} 0.89000
+ {12.25*period} 0.89000 {12.25*period+0.5n} 0.88500 {13.25*period} 0.88500 {13.25*period+0.5n} 0.89062)
rinp      vinps   vinp  50
rinn      vinns   vinn  50

xsub1     vinp vinn t08 t10 cko d1h d1hb d1l d1lb vdd 0 kunar_subadc
xmdac1    vinp vinn r1p r1n 0 vdd vdd 0 p1 p1b p1e p1eb p2 p2b pre preb
+         en ib1 vcmi t09 vrefp vrefn vdd 0 kunar_mdac1
xsub2     r1p r1n t08 t10 cke d2h d2hb d2l d2lb vdd 0 kunar_subadc
xmdac2    r1p r1n r2p r2n 0 vdd vdd 0 p2 p2b p2e p2eb p1 p1b pre preb
+         en ib2 vcmi t09 vrefp vrefn vdd 0 kunar_mdac2
xsub3     r2p r2n t08 t10 cko d3h d3hb d3l d3lb vdd 0 kunar_subadc
xmdac3    r2p r2n r3p r3n 0 vdd vdd 0 p1 p1b p1e p1eb p2 p2b pre preb
+         en ib3 vcmi t09 vrefp vrefn vdd 0 kunar_mdac3
xsub4     r3p r3n t08 t10 cke d4h d4hb d4l d4lb vdd 0 kunar_subadc
xmdac4    r3p r3n r4p r4n 0 vdd vdd 0 p2 p2b p2e p2eb p1 p1b pre preb
+         en ib4 vcmi t09 vrefp vrefn vdd 0 kunar_mdac3
xsub5     r4p r4n t08 t10 cko d5h d5hb d5l d5lb vdd 0 kunar_subadc
xmdac5    r4p r4n r5p r5n 0 vdd vdd 0 p1 p1b p1e p1eb p2 p2b pre preb
+         en ib5 vcmi t09 vrefp vrefn vdd 0 kunar_mdac3

* stage 6's sampling network, in place of the stage that the source stands for
xload6p   r5p   0  sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xload6n   r5n   0  sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

*==============================================================================
* Stage 6 and the flash under test
*==============================================================================
xsub6     s5p s5n t08 t10 cke d6h d6hb d6l d6lb vdd 0 kunar_subadc
xmdac6    s5p s5n r6p r6n d6h d6hb d6l d6lb p2 p2b p2e p2eb p1 p1b pre preb
+         en ib6 vcmi t09 vrefp vrefn vdd 0 kunar_mdac3
xflash    r6p r6n t07 t09 t11 cko f1 f2 f3 vdd 0 kunar_flash

* logic input load, 5 fF a decision net
cl_d1h d1h 0 5f
cl_d1l d1l 0 5f
cl_d2h d2h 0 5f
cl_d2l d2l 0 5f
cl_d3h d3h 0 5f
cl_d3l d3l 0 5f
cl_d4h d4h 0 5f
cl_d4l d4l 0 5f
cl_d5h d5h 0 5f
cl_d5l d5l 0 5f
cl_d6h d6h 0 5f
cl_d6l d6l 0 5f
cl_f1  f1  0 5f
cl_f2  f2  0 5f
cl_f3  f3  0 5f

*==============================================================================
* Stage-5-like residues
*==============================================================================
* One level a period, changed in the middle of stage 6's amplify phase and
* sampled in the next CLK-low half. With the nominal sub-ADC decision in
* brackets, the residues are -0.46 (-1), -0.34 (+1), -0.55 (-1), -0.25 (0),
* -0.06, +0.06, -0.15, +0.15 (all 0), +0.34 (-1), +0.46 (+1), +0.25 (0) and
* +0.55 V (+1): each lies 60 mV or 150 mV from a flash threshold.
.param rs = 500
vs5p      s5ps    0     pwl(0 0.5850 {4.75*period} 0.5850 {4.75*period+0.5n} 1.0150
+ {5.75*period} 1.0150 {5.75*period+0.5n} 0.5625 {6.75*period} 0.5625 {6.75*period+0.5n} 0.8375
+ {7.75*period} 0.8375 {7.75*period+0.5n} 0.8850 {8.75*period} 0.8850 {8.75*period+0.5n} 0.9150
+ {9.75*period} 0.9150 {9.75*period+0.5n} 0.8625 {10.75*period} 0.8625 {10.75*period+0.5n} 0.9375
+ {11.75*period} 0.9375 {11.75*period+0.5n} 0.7850 {12.75*period} 0.7850 {12.75*period+0.5n} 1.2150
+ {13.75*period} 1.2150 {13.75*period+0.5n} 0.9625 {14.75*period} 0.9625 {14.75*period+0.5n} 1.2375)
vs5n      s5ns    0     pwl(0 1.2150 {4.75*period} 1.2150 {4.75*period+0.5n} 0.7850
+ {5.75*period} 0.7850 {5.75*period+0.5n} 1.2375 {6.75*period} 1.2375 {6.75*period+0.5n} 0.9625
+ {7.75*period} 0.9625 {7.75*period+0.5n} 0.9150 {8.75*period} 0.9150 {8.75*period+0.5n} 0.8850
+ {9.75*period} 0.8850 {9.75*period+0.5n} 0.9375 {10.75*period} 0.9375 {10.75*period+0.5n} 0.8625
+ {11.75*period} 0.8625 {11.75*period+0.5n} 1.0150 {12.75*period} 1.0150 {12.75*period+0.5n} 0.5850
+ {13.75*period} 0.5850 {13.75*period+0.5n} 0.8375 {14.75*period} 0.8375 {14.75*period+0.5n} 0.5625)
rs5p      s5ps  s5p   {rs}
rs5n      s5ns  s5n   {rs}

*==============================================================================
* Analysis
*==============================================================================
.tran 0.1n {16.5*period} 0 1n

.control
set num_threads=1
save v(cko) v(r6p) v(r6n) v(f1) v(f2) v(f3) v(cke) v(r3p) v(r3n) v(d4h) v(p1) v(p2) v(t08) v(t10) v(xflash.g1sp) v(xflash.g1sn) v(xflash.g1rp) v(xflash.g1rn)
run
rusage totiter
set wr_singlescale
set wr_vecnames
wrdata flash_race.txt v(cko) v(r6p) v(r6n) v(f1) v(f2) v(f3) v(cke) v(r3p) v(r3n) v(d4h) v(t08) v(t10) v(p2)
* comparator F1's gates, for the plots
wrdata flash_gates.txt v(xflash.g1sp) v(xflash.g1sn) v(xflash.g1rp) v(xflash.g1rn)
.endc

.end
