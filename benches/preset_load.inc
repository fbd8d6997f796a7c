* preset_load.inc   clock generator and six MDACs as bias and ladder load

.subckt preset_load CLK EN INP INN IB1 IB2 IB3 IB4 IB5 IB6 VCMI VCM VREFP VREFN
+ CKO CKE VDD VSS

*---------------------------------------------------------------------------
* Clocks, reference decoupling and wires as in kunar_analog
*---------------------------------------------------------------------------
Xclock  CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB CKO CKE PRE PREB VDD VSS
+       kunar_clockgen
XCrefp  VREFP VSS  sky130_fd_pr__cap_mim_m3_1  w=70 l=70
XCrefn  VREFN VSS  sky130_fd_pr__cap_mim_m3_1  w=70 l=70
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
* Six stages, every decision at d = 0
*---------------------------------------------------------------------------
Xmdac1 INP INN R1P R1N VSS VDD VDD VSS P1 P1B P1E P1EB P2 P2B PRE PREB
+      EN IB1 VCMI VCM VREFP VREFN VDD VSS  kunar_mdac1
Xmdac2 R1P R1N R2P R2N VSS VDD VDD VSS P2 P2B P2E P2EB P1 P1B PRE PREB
+      EN IB2 VCMI VCM VREFP VREFN VDD VSS  kunar_mdac2
Xmdac3 R2P R2N R3P R3N VSS VDD VDD VSS P1 P1B P1E P1EB P2 P2B PRE PREB
+      EN IB3 VCMI VCM VREFP VREFN VDD VSS  kunar_mdac3
Xmdac4 R3P R3N R4P R4N VSS VDD VDD VSS P2 P2B P2E P2EB P1 P1B PRE PREB
+      EN IB4 VCMI VCM VREFP VREFN VDD VSS  kunar_mdac3
Xmdac5 R4P R4N R5P R5N VSS VDD VDD VSS P1 P1B P1E P1EB P2 P2B PRE PREB
+      EN IB5 VCMI VCM VREFP VREFN VDD VSS  kunar_mdac3
Xmdac6 R5P R5N R6P R6N VSS VDD VDD VSS P2 P2B P2E P2EB P1 P1B PRE PREB
+      EN IB6 VCMI VCM VREFP VREFN VDD VSS  kunar_mdac3

* flash inputs on the last residue, estimate
C6P     R6P   VSS  60f
C6N     R6N   VSS  60f
.ends preset_load
