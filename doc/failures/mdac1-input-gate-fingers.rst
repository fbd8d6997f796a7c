Stage-1 input gates flatter on the schematic than drawn
=======================================================

The schematic gave each stage-1 input gate as one wide device, and the
switch sweep read the three gates of a side at 213 ohm peak and 190 ohm
spread at ss_cold. The drawn gates are rows of 3.25 um and 3.9 um fingers,
which the kit models bin differently from a single 39 um device, and the
sweep of the extracted fingers read 242 ohm and 217 ohm, over the 200 ohm
bound on the spread. Every input gate is now 20 % wider, in 3.9 um fingers
(NMOS 23.4 um and 11.7 um, PMOS 46.8 um and 23.4 um), and the schematic
states the same finger count, so that both views bin alike. The extracted
sweep reads 197.5 ohm and 176.8 ohm at ss_cold (the schematic 192.4 ohm and
171.8 ohm). The switch sweep now takes every finger across the same two
nodes as one gate.
