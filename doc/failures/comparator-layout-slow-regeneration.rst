Comparator layout and slow regeneration
=======================================

The first drawing of kunar_comparator placed every device in rows across
the cell, like the input devices, and joined the rows by met1 tracks in the
channels between them, met3 trunks, and VSS shields on both sides of every
pair of tracks that crosses the axis. OA and OB reached tracks in three
channels and a trunk, and the extraction gave them 16.7 fF of wiring each,
SA 10.3 fF, SNA 5.4 fF and Q 15.2 fF. The decision at 1 mV took 1.84 ns,
2.87 ns and 1.39 ns at tt, ss_cold and ff_hot, against 0.59 ns, 0.86 ns and
0.45 ns on the schematic, which left 0.13 ns of the 3 ns limit at ss_cold.

The latch, its reset switches and the first buffer inverters are now drawn
as one block about the axis, NMOS below and PMOS above. The latch drains of
each side sit on one met1 line next to the axis, the cross-coupled gates of
each side are joined on li just outside it, and OA and OB cross the axis on
two li tracks of equal length. The second buffer inverters and the NAND SR
latch form a second block of the same kind, with each gate a poly line from
its NMOS to its PMOS finger and VSS and VDD on rails. With the core alone
redrawn, OA fell to 3.2 fF but the decision at ss_cold still took 1.79 ns.
Copies of that run's deck with the wiring of one group of nets removed read
1.49 ns without that of Q and QB, 1.53 ns without SA and SNA, 1.52 ns
without OA and OB, and 1.81 ns and 1.77 ns without DA, DB and TAIL or
without CK, so the output path was then the larger part of the delay.

The pairs after the latch (SA, SNA, Q and their twins) lost their shields,
because a load difference there moves no threshold, and a net that both
rises and drops into one channel now takes a single track there instead of
a trunk. The extraction gives OA 3.2 fF, SA 2.8 fF, SNA 1.7 fF and Q
2.8 fF, and the decision takes 1.02 ns, 1.46 ns and 0.78 ns at tt, ss_cold
and ff_hot (``records.rst``, section 9). A drawing with the tail switch
moved into the input row cut TAIL from 21.4 fF to 18.3 fF and DA from
10.6 fF to 8.8 fF, but left the decision at ss_cold at 1.80 ns and was not
kept.
