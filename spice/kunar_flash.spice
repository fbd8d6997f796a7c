*******************************************************************************
* kunar_flash.spice   2-bit final flash, three comparators
*******************************************************************************

.subckt kunar_flash INP INN T07 T09 T11 CK F1 F2 F3 VDD VSS

* F1 at -0.4 V, F2 at 0, F3 at +0.4 V; complements unused
x_f1      INP INN T07 T11 CK F1 f1b VDD VSS kunar_comparator
x_f2      INP INN T09 T09 CK F2 f2b VDD VSS kunar_comparator
x_f3      INP INN T11 T07 CK F3 f3b VDD VSS kunar_comparator

* logic input load on the unused complements, estimate
c_f1b     f1b   VSS   5f
c_f2b     f2b   VSS   5f
c_f3b     f3b   VSS   5f

.ends kunar_flash
