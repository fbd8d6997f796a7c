KUNAR output common-mode recovery of every stage from a forced error

.include converter.inc
.include converter_clock.inc

* Input held at the wake-up level, code 180
Vinp vinp_src 0 1.0640625
Vinn vinn_src 0 0.7359375

* Bench only: every stage output is tied to 0.9 V + cm_step for 10 ns, 5 ns
* after the sampling edge of sample 6, then released
.param cm_step = 0.3
Vforce  force    0  pwl(0 0 1205n 0 1205.2n 1 1215n 1 1215.2n 0)
Vcm     cm_force 0  {0.9 + cm_step}
.model force_switch sw vt=0.5 vh=0 ron=10 roff=1e12
Sf1p xadc.r1p cm_force force 0 force_switch
Sf1n xadc.r1n cm_force force 0 force_switch
Sf2p xadc.r2p cm_force force 0 force_switch
Sf2n xadc.r2n cm_force force 0 force_switch
Sf3p xadc.r3p cm_force force 0 force_switch
Sf3n xadc.r3n cm_force force 0 force_switch
Sf4p xadc.r4p cm_force force 0 force_switch
Sf4n xadc.r4n cm_force force 0 force_switch
Sf5p xadc.r5p cm_force force 0 force_switch
Sf5n xadc.r5n cm_force force 0 force_switch
Sf6p xadc.r6p cm_force force 0 force_switch
Sf6n xadc.r6n cm_force force 0 force_switch

* Bench only: output common mode of each stage
Ecm1 cm1 0 vol='(v(xadc.r1p) + v(xadc.r1n))/2'
Ecm2 cm2 0 vol='(v(xadc.r2p) + v(xadc.r2n))/2'
Ecm3 cm3 0 vol='(v(xadc.r3p) + v(xadc.r3n))/2'
Ecm4 cm4 0 vol='(v(xadc.r4p) + v(xadc.r4n))/2'
Ecm5 cm5 0 vol='(v(xadc.r5p) + v(xadc.r5n))/2'
Ecm6 cm6 0 vol='(v(xadc.r6p) + v(xadc.r6n))/2'

.control
set num_threads=1
save v(cm1) v(cm2) v(cm3) v(cm4) v(cm5) v(cm6) v(xadc.p1) v(xadc.p2)
tran 0.5n 2.0u 0 5n
wrdata cm_waves.dat v(cm1) v(cm2) v(cm3) v(cm4) v(cm5) v(cm6) v(xadc.p1) v(xadc.p2)

* Odd stages end an amplify phase at 1094 ns plus a whole number of periods,
* even stages at 1194 ns. "before" is the last end ahead of the force,
* "after" the first behind it and "settled" the last of the run.
meas tran cm1_before find v(cm1) at=1094.5n
meas tran cm1_after find v(cm1) at=1294.5n
meas tran cm1_settled find v(cm1) at=1894.5n
meas tran cm2_before find v(cm2) at=1194.5n
meas tran cm2_after find v(cm2) at=1394.5n
meas tran cm2_settled find v(cm2) at=1994.5n
meas tran cm3_before find v(cm3) at=1094.5n
meas tran cm3_after find v(cm3) at=1294.5n
meas tran cm3_settled find v(cm3) at=1894.5n
meas tran cm4_before find v(cm4) at=1194.5n
meas tran cm4_after find v(cm4) at=1394.5n
meas tran cm4_settled find v(cm4) at=1994.5n
meas tran cm5_before find v(cm5) at=1094.5n
meas tran cm5_after find v(cm5) at=1294.5n
meas tran cm5_settled find v(cm5) at=1894.5n
meas tran cm6_before find v(cm6) at=1194.5n
meas tran cm6_after find v(cm6) at=1394.5n
meas tran cm6_settled find v(cm6) at=1994.5n
echo "cm1_before = $&cm1_before" > common_modes.txt
echo "cm1_after = $&cm1_after" >> common_modes.txt
echo "cm1_settled = $&cm1_settled" >> common_modes.txt
echo "cm2_before = $&cm2_before" >> common_modes.txt
echo "cm2_after = $&cm2_after" >> common_modes.txt
echo "cm2_settled = $&cm2_settled" >> common_modes.txt
echo "cm3_before = $&cm3_before" >> common_modes.txt
echo "cm3_after = $&cm3_after" >> common_modes.txt
echo "cm3_settled = $&cm3_settled" >> common_modes.txt
echo "cm4_before = $&cm4_before" >> common_modes.txt
echo "cm4_after = $&cm4_after" >> common_modes.txt
echo "cm4_settled = $&cm4_settled" >> common_modes.txt
echo "cm5_before = $&cm5_before" >> common_modes.txt
echo "cm5_after = $&cm5_after" >> common_modes.txt
echo "cm5_settled = $&cm5_settled" >> common_modes.txt
echo "cm6_before = $&cm6_before" >> common_modes.txt
echo "cm6_after = $&cm6_after" >> common_modes.txt
echo "cm6_settled = $&cm6_settled" >> common_modes.txt
.endc
.end
