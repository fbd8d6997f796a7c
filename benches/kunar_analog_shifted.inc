* kunar_analog_shifted.inc   written by scripts/shifted_analog.py from
* spice/kunar_analog.spice; bench only
* Bench only: series sources move each comparator's threshold, dh for DH
* (nominal +0.2 V) and dl for DL (nominal -0.2 V), in differential volts.
.subckt kunar_subadc_shifted INP INN T08 T10 CK DH DHB DL DLB VDD VSS dh=0 dl=0
Vhp       hp    T10   {dh/2}
Vhn       hn    T08   {-dh/2}
Vlp       lp    T08   {dl/2}
Vln       ln    T10   {-dl/2}
x_high    INP INN hp hn CK DH DHB VDD VSS kunar_comparator
x_low     INP INN lp ln CK DL DLB VDD VSS kunar_comparator
.ends kunar_subadc_shifted

****************************************************************************
* kunar_analog.spice   KUNAR analog core, six stages and flash
****************************************************************************

.subckt kunar_analog_shifted VINP VINN VREFP VREFN CLK EN
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3 VDD VSS

*---------------------------------------------------------------------------
* Bias, clocks, thresholds
*---------------------------------------------------------------------------
Xbias   EN IB1 IB2 IB3 IB4 IB5 IB6 VCMI VDD VSS  kunar_bias
Xclock  CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB CKO CKE PRE PREB VDD VSS
+       kunar_clockgen
Xladder VREFP VREFN EN T07 T08 T09 T10 T11 VDD VSS  kunar_refladder

* Reference decoupling, 10 pF a pin
XCrefp  VREFP VSS  sky130_fd_pr__cap_mim_m3_1  w=70 l=70
XCrefn  VREFN VSS  sky130_fd_pr__cap_mim_m3_1  w=70 l=70

* Wire estimates of the phase and comparator clock nets across six stages
Cw_p1   P1    VSS  60f
Cw_p1b  P1B   VSS  60f
Cw_p1e  P1E   VSS  60f
Cw_p1eb P1EB  VSS  60f
Cw_p2   P2    VSS  60f
Cw_p2b  P2B   VSS  60f
Cw_p2e  P2E   VSS  60f
Cw_p2eb P2EB  VSS  60f
Cw_cko  CKO   VSS  40f
Cw_cke  CKE   VSS  40f

*---------------------------------------------------------------------------
* Stage 1, samples in phase 1
*---------------------------------------------------------------------------
Xsub1  VINP VINN T08 T10 CKO D1H D1HB D1L D1LB VDD VSS  kunar_subadc_shifted dh={shift_high_1} dl={shift_low_1}
Xmdac1 VINP VINN R1P R1N D1H D1HB D1L D1LB P1 P1B P1E P1EB P2 P2B PRE PREB
+      EN IB1 VCMI T09 VREFP VREFN VDD VSS  kunar_mdac1

*---------------------------------------------------------------------------
* Stage 2, samples in phase 2
*---------------------------------------------------------------------------
Xsub2  R1P R1N T08 T10 CKE D2H D2HB D2L D2LB VDD VSS  kunar_subadc_shifted dh={shift_high_2} dl={shift_low_2}
Xmdac2 R1P R1N R2P R2N D2H D2HB D2L D2LB P2 P2B P2E P2EB P1 P1B PRE PREB
+      EN IB2 VCMI T09 VREFP VREFN VDD VSS  kunar_mdac2

*---------------------------------------------------------------------------
* Stages 3 to 6, quarter scale
*---------------------------------------------------------------------------
Xsub3  R2P R2N T08 T10 CKO D3H D3HB D3L D3LB VDD VSS  kunar_subadc_shifted dh={shift_high_3} dl={shift_low_3}
Xmdac3 R2P R2N R3P R3N D3H D3HB D3L D3LB P1 P1B P1E P1EB P2 P2B PRE PREB
+      EN IB3 VCMI T09 VREFP VREFN VDD VSS  kunar_mdac3

Xsub4  R3P R3N T08 T10 CKE D4H D4HB D4L D4LB VDD VSS  kunar_subadc_shifted dh={shift_high_4} dl={shift_low_4}
Xmdac4 R3P R3N R4P R4N D4H D4HB D4L D4LB P2 P2B P2E P2EB P1 P1B PRE PREB
+      EN IB4 VCMI T09 VREFP VREFN VDD VSS  kunar_mdac3

Xsub5  R4P R4N T08 T10 CKO D5H D5HB D5L D5LB VDD VSS  kunar_subadc_shifted dh={shift_high_5} dl={shift_low_5}
Xmdac5 R4P R4N R5P R5N D5H D5HB D5L D5LB P1 P1B P1E P1EB P2 P2B PRE PREB
+      EN IB5 VCMI T09 VREFP VREFN VDD VSS  kunar_mdac3

Xsub6  R5P R5N T08 T10 CKE D6H D6HB D6L D6LB VDD VSS  kunar_subadc_shifted dh={shift_high_6} dl={shift_low_6}
Xmdac6 R5P R5N R6P R6N D6H D6HB D6L D6LB P2 P2B P2E P2EB P1 P1B PRE PREB
+      EN IB6 VCMI T09 VREFP VREFN VDD VSS  kunar_mdac3

*---------------------------------------------------------------------------
* Flash on the stage-6 residue, decided with the odd stages
*---------------------------------------------------------------------------
Xflash R6P R6N T07 T09 T11 CKO F1 F2 F3 VDD VSS  kunar_flash

.ends kunar_analog_shifted
