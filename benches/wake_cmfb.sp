KUNAR wake-up with every CMFB capacitor forced to a rail

.include converter.inc
.include converter_clock.inc
.include kunar_logic.inc
.option klu

* Wake sample 1 us after EN and three more, then the latency
.tran 0.5n {1u + 7.75/fclk} 0 5n

* Input held near code 3, the largest negative stage-1 residue
Vinp vinp_src 0 0.5109375
Vinn vinn_src 0 1.2890625

* Sense and refresh plates and the control node of every stage start at
* cmfb_level times VDD, as after a long sleep
.param cmfb_level = 0
.ic v(xadc.xmdac1.cmc)={cmfb_level*vdd} v(xadc.xmdac1.csp)={cmfb_level*vdd} v(xadc.xmdac1.csn)={cmfb_level*vdd} v(xadc.xmdac1.rtp)={cmfb_level*vdd}
+   v(xadc.xmdac1.rbp)={cmfb_level*vdd} v(xadc.xmdac1.rtn)={cmfb_level*vdd} v(xadc.xmdac1.rbn)={cmfb_level*vdd}
.ic v(xadc.xmdac2.cmc)={cmfb_level*vdd} v(xadc.xmdac2.csp)={cmfb_level*vdd} v(xadc.xmdac2.csn)={cmfb_level*vdd} v(xadc.xmdac2.rtp)={cmfb_level*vdd}
+   v(xadc.xmdac2.rbp)={cmfb_level*vdd} v(xadc.xmdac2.rtn)={cmfb_level*vdd} v(xadc.xmdac2.rbn)={cmfb_level*vdd}
.ic v(xadc.xmdac3.cmc)={cmfb_level*vdd} v(xadc.xmdac3.csp)={cmfb_level*vdd} v(xadc.xmdac3.csn)={cmfb_level*vdd} v(xadc.xmdac3.rtp)={cmfb_level*vdd}
+   v(xadc.xmdac3.rbp)={cmfb_level*vdd} v(xadc.xmdac3.rtn)={cmfb_level*vdd} v(xadc.xmdac3.rbn)={cmfb_level*vdd}
.ic v(xadc.xmdac4.cmc)={cmfb_level*vdd} v(xadc.xmdac4.csp)={cmfb_level*vdd} v(xadc.xmdac4.csn)={cmfb_level*vdd} v(xadc.xmdac4.rtp)={cmfb_level*vdd}
+   v(xadc.xmdac4.rbp)={cmfb_level*vdd} v(xadc.xmdac4.rtn)={cmfb_level*vdd} v(xadc.xmdac4.rbn)={cmfb_level*vdd}
.ic v(xadc.xmdac5.cmc)={cmfb_level*vdd} v(xadc.xmdac5.csp)={cmfb_level*vdd} v(xadc.xmdac5.csn)={cmfb_level*vdd} v(xadc.xmdac5.rtp)={cmfb_level*vdd}
+   v(xadc.xmdac5.rbp)={cmfb_level*vdd} v(xadc.xmdac5.rtn)={cmfb_level*vdd} v(xadc.xmdac5.rbn)={cmfb_level*vdd}
.ic v(xadc.xmdac6.cmc)={cmfb_level*vdd} v(xadc.xmdac6.csp)={cmfb_level*vdd} v(xadc.xmdac6.csn)={cmfb_level*vdd} v(xadc.xmdac6.rtp)={cmfb_level*vdd}
+   v(xadc.xmdac6.rbp)={cmfb_level*vdd} v(xadc.xmdac6.rtn)={cmfb_level*vdd} v(xadc.xmdac6.rbn)={cmfb_level*vdd}

.control
set num_threads=1
save v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
run
linearize
set wr_singlescale
set wr_vecnames
wrdata wake_cmfb.txt v(vinp) v(vinn) v(valid) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xadc.r1p) v(xadc.r1n) v(xadc.r2p) v(xadc.r2n) v(xadc.r3p) v(xadc.r3n) v(xadc.r4p) v(xadc.r4n) v(xadc.r5p) v(xadc.r5n) v(xadc.r6p) v(xadc.r6n)
.endc
.end
