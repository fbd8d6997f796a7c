* stage1_fixture.inc   stage 1 with its clocks, bias, ladder and stage-2 load

.include stage_fixture.inc
.include ../spice/kunar_ota2.spice
.include ../spice/kunar_mdac2.spice

* Unused bias outputs into OTA-like diode loads
XMd3 ib3 ib3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd4 ib4 ib4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd5 ib5 ib5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd6 ib6 ib6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Stage 1
Xsub1  vinp vinn t08 t10 cko d1h d1hb d1l d1lb vdd 0  kunar_subadc
Xmdac1 vinp vinn r1p r1n d1h d1hb d1l d1lb p1 p1b p1e p1eb p2 p2b pre preb
+      en ib1 vcmi t09 vrefp vrefn vdd 0  kunar_mdac1

* Stage 2 as the load, its own output on an estimate of stage 3
Xsub2  r1p r1n t08 t10 cke d2h d2hb d2l d2lb vdd 0  kunar_subadc
Xmdac2 r1p r1n r2p r2n d2h d2hb d2l d2lb p2 p2b p2e p2eb p1 p1b pre preb
+      en ib2 vcmi t09 vrefp vrefn vdd 0  kunar_mdac2
Cl2p   r2p 0  0.15p
Cl2n   r2n 0  0.15p
