Power-down leakage of minimum-length PMOS devices
=================================================

The first power-down run (pd at ff_hot) read 4.87 uA, almost the whole 5 uA
limit without the logic. Splitting the supplies per block showed 3.6 uA in the
clock generator and 0.2 uA in each MDAC, against 0.1 uA in the bias and
nothing measurable in the ladder and comparators. A sweep of single devices
at ff_hot, 1.9 V and 85 C gave 37 nA per um of width for a pfet_01v8 of
L = 0.15 um with its gate off, against 0.14 nA/um at L = 0.18 um and 0.003 nA/um
for the nfet_01v8 at L = 0.15 um. Every standard-threshold PMOS at 0.15 um
(clock buffers, DAC and CMFB gating logic, power-down clamps, comparator
precharge) was moved to L = 0.18 um. The split run then read 31 nA for the
clock generator and 7 nA for each MDAC. The clock edges at the loads stay
under 1 ns at ss_cold (0.96 ns for P1 rising).
