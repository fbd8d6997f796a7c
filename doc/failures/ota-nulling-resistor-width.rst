Nulling resistors at a width the kit does not allow
===================================================

The nulling resistors XRZP and XRZN of the three OTAs were res_high_po
devices 1 um wide. The kit models this precision resistor only at the
widths 0.35, 0.69, 1.41, 2.85 and 5.73 um (one model file each), and the
drawn resistors of the other widths are not legal devices, although
ngspice simulates the generic model at any width and Magic extracted the
drawn OTA1 resistor without complaint.

The resistors are now 1.41 um wide. Scaling the length with the width
would not keep the value, because the model adds one head resistance of
about 346 ohm/sq over a width of w + 0.16 um and lengthens the body by
0.25 um. The lengths come from an operating point at tt and 27 C with
0.1 V across each resistor instead.

| Cell | Before | After | Resistance before | Resistance after |
|---|---|---|---|---|
| kunar_ota1 | w = 1, l = 6 | w = 1.41, l = 8.91 | 2281.6 ohm | 2280.8 ohm |
| kunar_ota2 | w = 1, l = 12 | w = 1.41, l = 17.37 | 4184.9 ohm | 4183.6 ohm |
| kunar_ota3 | w = 1, l = 18 | w = 1.41, l = 25.84 | 6088.2 ohm | 6088.6 ohm |

Lengths scaled by 1.41 alone (8.46, 16.92 and 25.38 um) read 2179.6,
4082.4 and 5985.2 ohm in the same run, 4.5 %, 2.4 % and 1.7 % low.

Magic extracts the drawn OTA1 resistors as sky130_fd_pr__res_high_po_1p41
with l = 8.91, and the extracted netlists simulate that model, which reads
2317.3 ohm in the same run, 1.6 % above the schematic's generic model.
