Comparator layout and unbalanced wiring
=======================================

The first drawing of kunar_comparator placed its wiring tracks in each
channel in the order in which the nets met them, so DA and DB, OA and OB,
and the gate nets of the two pairs each had different neighbours and
lengths. On the extracted cell DA carried 12.4 fF against 11.8 fF on DB, CK
coupled 0.42 fF into OA against 0.80 fF into OB, and INP carried 6.8 fF
against 5.9 fF on INN. The offset at threshold 0 without mismatch was
-0.82 mV behind the flash's input isolation and -1.13 mV when driven
through 50 ohm at tt, so the comparator bench, which steps the input by
1 mV either side of threshold 0, never saw the comparator toggle and its
decision time could not be measured. Behind the 40 kohm isolation every
0.1 fF of unequal coupling from TAIL or CK into one gate moves the
threshold by about 3 mV, because the gate node holds only 31 fF.

Every net is now drawn as the mirror image of its twin about the cell's
axis: a net whose terminals lie on its own side shares its track with its
twin, a pair that crosses the axis takes two tracks, each between two VSS
shields, drawn to one extent with drops and risers to the far track of the
pair, and twin trunks run over the same height. The input row
(A C B D C A D B) is its own mirror image with A and B, C and D swapped.
The extracted couplings of each net and its twin now agree within 0.02 fF,
and the offset without mismatch is 0.04 mV at all three corners behind the
isolation and 0.12 mV when driven through 50 ohm at tt (signoff sim of
comparator_offset with --samples 0).

The shields and the crossing tracks add wiring: OA and OB carried 20.5 fF
with the buffer inverters two rows away, and the decision at 1 mV took
3.26 ns at ss_cold against the specification's 3 ns. The first buffer
inverter now sits in the latch rows, beside the devices that drive OA and
OB, which brought OA to 16.7 fF and the decision to 2.87 ns there.
