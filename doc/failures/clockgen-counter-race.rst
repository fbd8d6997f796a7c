Preset counter shifted two places on one edge
=============================================

The preset counter's flip-flops were clocked by CK0 and CKB0, the two
inverters of the CLK input buffer. On a rising edge CKB0 falls one inverter
delay before CK0 rises, and in that window the slave of one flip-flop and the
master of the next both conduct through their PMOS. In the CI run of commit
212e832 the bias_startup bench at tt, 27 C, whose step is bounded at 20 ns,
took a 0.21 ns step across the second CLK rise after EN: the one passed
from the second slave through the third master and slave in that step, and
PRE fell at the second rise, 300 ns after EN instead of 500 ns. The bias
currents, still slewing, read 78 % low at that point. The clockgen bench,
with its 10 ps step, did not show it.

The counter now takes its clocks from the early phases of the generator:
each master is transparent during the early phase 2 and each slave during
the early phase 1. The two never overlap (at least 1.85 ns apart at
ff_hot), so no step, however long, and no skew of the input buffer can pass
a one through a master and a slave on one edge. PRE now falls about 4 ns after
the third CLK rise, when the slave takes the early phase 1, and the
bias_startup and refladder benches read their preset errors 1 ns ahead of
that CLK rise instead of 1 ns ahead of the PRE fall, which would now fall among
the phase edges.
