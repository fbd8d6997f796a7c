Time step collapse in the offset staircase
==========================================

The first offset runs of the table script stopped with "timestep too small" at a clock edge.
Two causes were found.
A mismatch-free comparator stepped to exactly zero input is balanced exactly, and the latch never leaves its metastable point.
The staircases now stay a quarter of a step or half a step away from zero.
The other cause was a 200 ps maximum step, at which the solver could not follow the regeneration, so every table run uses 50 ps.
