Contact cuts rounded towards each other
=======================================

The contact placement of `layout/devices.py` centred an array of cuts in its
box and then rounded each centre to the 5 nm grid on its own. Where the
array's first centre fell halfway between two grid points, neighbouring
centres could round in opposite directions. A 4.875 um finger of the
stage-1 input switches put two mcon cuts 0.185 um apart against the 0.19 um
rule, and the drawing had to keep its finger widths to whole hundredths of
a micrometre to stay clear of it.

`cut_positions` now works in whole grid steps. It snaps the first centre
once, inside the box, and places the others at one pitch, rounded up to the
grid, so that no spacing falls below the rule and no cut leaves its box.
`tests/test_layout_cuts.py` checks spacing, grid and bounds for every box
width on the grid up to 7 um for each cut size used, and the 4.875 um
finger, and fails with the former placement.
