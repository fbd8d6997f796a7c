*******************************************************************************
* kunar_flash.spice   2-bit final flash, three comparators
*******************************************************************************

.subckt kunar_flash INP INN T07 T09 T11 CK F1 F2 F3 VDD VSS

*==============================================================================
* Input isolation
*==============================================================================
* Every comparator input, residue and tap alike, sits on its own 31 fF
* capacitor behind its own 40 kohm, so that at its threshold a comparator's
* signal and threshold gates take equal kickback at the latch instant. Driven
* directly, the stage-6 output took 45 mV of common-mode and 45 mV of
* differential kick at ss_cold while the taps hardly moved, and the outer
* thresholds read about 100 mV further out
* (failures/flash-kickback-common-mode.rst). The time constant of about
* 1.6 ns is short against the amplify phase.
xr1sp     INP   g1sp  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr1sn     INN   g1sn  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr1rp     T07   g1rp  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr1rn     T11   g1rn  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr2sp     INP   g2sp  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr2sn     INN   g2sn  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr2rp     T09   g2rp  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr2rn     T09   g2rn  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr3sp     INP   g3sp  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr3sn     INN   g3sn  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr3rp     T11   g3rp  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4
xr3rn     T07   g3rn  VSS  sky130_fd_pr__res_high_po  w=0.69  l=80.4

xc1sp     g1sp  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc1sn     g1sn  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc1rp     g1rp  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc1rn     g1rn  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc2sp     g2sp  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc2sn     g2sn  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc2rp     g2rp  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc2rn     g2rn  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc3sp     g3sp  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc3sn     g3sn  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc3rp     g3rp  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80
xc3rn     g3rn  VSS   sky130_fd_pr__cap_mim_m3_1  w=3.80  l=3.80

*==============================================================================
* Comparators
*==============================================================================
* F1 at -0.4 V, F2 at 0, F3 at +0.4 V; complements unused
x_f1      g1sp g1sn g1rp g1rn CK F1 f1b VDD VSS kunar_comparator
x_f2      g2sp g2sn g2rp g2rn CK F2 f2b VDD VSS kunar_comparator
x_f3      g3sp g3sn g3rp g3rn CK F3 f3b VDD VSS kunar_comparator

* logic input load on the unused complements, estimate
c_f1b     f1b   VSS   5f
c_f2b     f2b   VSS   5f
c_f3b     f3b   VSS   5f

.ends kunar_flash
