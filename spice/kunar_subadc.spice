*******************************************************************************
* kunar_subadc.spice   1.5-bit sub-ADC, two comparators
*******************************************************************************

.subckt kunar_subadc INP INN T08 T10 CK DH DHB DL DLB VDD VSS

* DH at +0.2 V, DL at -0.2 V
x_high    INP INN T10 T08 CK DH DHB VDD VSS kunar_comparator
x_low     INP INN T08 T10 CK DL DLB VDD VSS kunar_comparator

.ends kunar_subadc
