Comparator layout and narrow input fingers
==========================================

The first drawing of kunar_comparator split each 3.0/0.35 um input device
into four 0.75 um fingers over two rows, and each latch device into two
fingers of half width, so that the two pairs formed a common centroid in x
and y. LVS matched, but 30 mismatch samples of comparator_offset at tt read
an offset sigma of 17.0 mV on the extracted cell, against 9.2 mV for the
schematic with the same bench, and the specification's budget allows
15 mV.

The extraction was not the cause. The same devices without their wiring
capacitance read 18.5 mV (15 samples), and the schematic with only the input
devices split read 13.3 mV, with only the latch devices split 12.4 mV. The
kit's continuous models scale each device's threshold mismatch by
(0.035 * 7 / w + 0.965) * (0.056 / (w * l) + 0.999) on top of the area
law, so a 0.75/0.35 um finger mismatches about 1.4 times as much, per unit
area, as a 3.0/0.35 um device, and a 0.5/0.15 um latch finger about 1.5
times as much as a 1.0/0.15 um one.

The input devices are now drawn as two 1.5 um fingers each in one row, and
the latch, reset and buffer devices at the schematic's own widths. The
30-sample runs of the extracted cell read 10.6 mV to 11.1 mV over the three
corners with the wide fingers and the wiring not yet balanced, and 8.60 mV
to 8.85 mV on the finished drawing of commit e5f5371 (``records.rst``,
section 9).
