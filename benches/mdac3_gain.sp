KUNAR stage-3 residue gain error and DAC step

.include stage_fixture.inc
.include ../spice/kunar_ota3.spice
.include ../spice/kunar_mdac3.spice

* Unused bias outputs into OTA-like diode loads
XMd1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 3, sampling on P1
Xsub3  vinp vinn t08 t10 cko d3h d3hb d3l d3lb vdd 0  kunar_subadc
Xmdac3 vinp vinn r3p r3n d3h d3hb d3l d3lb p1 p1b p1e p1eb p2 p2b pre preb
+      en ib3 vcmi t09 vrefp vrefn vdd 0  kunar_mdac3

* Stage 4 as the load, its own output on an estimate of stage 5
Xsub4  r3p r3n t08 t10 cke d4h d4hb d4l d4lb vdd 0  kunar_subadc
Xmdac4 r3p r3n r4p r4n d4h d4hb d4l d4lb p2 p2b p2e p2eb p1 p1b pre preb
+      en ib4 vcmi t09 vrefp vrefn vdd 0  kunar_mdac3
Cl4p   r4p 0  0.15p
Cl4n   r4n 0  0.15p

* input changes 20 ns after each sampling edge
.param tin = 20n
.csparam period = {1/fclk}
.csparam shift = 0
.include stage_gain_input.inc

.control
set num_threads=1
save v(vinp) v(vinn) v(r3p) v(r3n) v(p2e) v(d3h) v(d3l) v(vrefp) v(vrefn)
tran 0.5n 3.35u
let vind = v(vinp) - v(vinn)
let residue = v(r3p) - v(r3n)
let vrefd = v(vrefp) - v(vrefn)
let amplify = v(p2e)
let dh = v(d3h)
let dl = v(d3l)
.endc
.include stage_gain_control.inc
.end
