KUNAR stage-2 residue gain error and DAC step

.include stage_fixture.inc
.include ../spice/kunar_ota2.spice
.include ../spice/kunar_mdac2.spice
.include ../spice/kunar_ota3.spice
.include ../spice/kunar_mdac3.spice

* Unused bias outputs into OTA-like diode loads
XMd1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 2, sampling on P2
Xsub2  vinp vinn t08 t10 cke d2h d2hb d2l d2lb vdd 0  kunar_subadc
Xmdac2 vinp vinn r2p r2n d2h d2hb d2l d2lb p2 p2b p2e p2eb p1 p1b pre preb
+      en ib2 vcmi t09 vrefp vrefn vdd 0  kunar_mdac2

* Stage 3 as the load, its own output on an estimate of stage 4
Xsub3  r2p r2n t08 t10 cko d3h d3hb d3l d3lb vdd 0  kunar_subadc
Xmdac3 r2p r2n r3p r3n d3h d3hb d3l d3lb p1 p1b p1e p1eb p2 p2b pre preb
+      en ib3 vcmi t09 vrefp vrefn vdd 0  kunar_mdac3
Cl3p   r3p 0  0.15p
Cl3n   r3n 0  0.15p

* Stage 2 samples at the P2 fall, half a period after stage 1, so its input
* changes 20 ns after that edge.
.param tin = {0.5/fclk+20n}
.csparam period = {1/fclk}
.csparam shift = {0.5/fclk}
.include stage_gain_input.inc

.control
set num_threads=1
save v(vinp) v(vinn) v(r2p) v(r2n) v(p1e) v(d2h) v(d2l) v(vrefp) v(vrefn)
tran 0.5n 3.45u
let vind = v(vinp) - v(vinn)
let residue = v(r2p) - v(r2n)
let vrefd = v(vrefp) - v(vrefn)
let amplify = v(p1e)
let dh = v(d2h)
let dl = v(d2l)
.endc
.include stage_gain_control.inc
.end
