==================================================
KUNAR 8-bit 5 MS/s pipelined ADC on SKY130, 1.8 V
==================================================

1. Description
==============

KUNAR is an 8-bit pipelined analog-to-digital converter hard macro for the
baseband of a burst-mode radio receiver. It converts a fully differential
input of 1.6 Vpp at a 0.9 V common mode at 5 MS/s, and at 10 MS/s as a
stretch rate, from one 1.8 V supply and a 0.8 V differential reference. Six
1.5-bit MDAC stages and a 2-bit flash resolve the input with one bit of
redundancy per stage, so a sub-ADC threshold may be off by a quarter of the
reference (200 mV) with no loss of linearity. Stage 1 samples the input
directly on its bottom-plate-switched capacitor array, so there is no
front-end sample-and-hold. The macro sleeps with EN low and the clock
stopped, and marks its codes valid from the first sample taken 1 us after EN
rises.

The signal path is shown in the following diagram.

::

   VINP/VINN -> [stage 1] -> [stage 2] -> [stage 3] -> [stage 4] -> [stage 5] -> [stage 6] -> [flash]
                  mdac1        mdac2        mdac3        mdac3        mdac3        mdac3      3 comparators
                  sub-ADC      sub-ADC      sub-ADC      sub-ADC      sub-ADC      sub-ADC
                     |            |            |            |            |            |           |
                     +------------+---------- 15 decisions -+------------+------------+-----------+
                                                            |
   CLK, EN -> [clockgen] -> phases, PRE     [kunar_digital: capture, align, correct] -> D[7:0], VALID
   EN -> [bias] -> six 5 uA currents        [refladder] <- VREFP/VREFN -> thresholds, 0.9 V tap

Stage 1 (Cs = Cf = 0.25 pF a side) uses OTA1, stage 2 is scaled to half and
stages 3 to 6 are one quarter-scale cell. Each MDAC computes
VOUT = 2 VIN - d Vref with d in {-1, 0, +1} from two comparators at
+/-Vref/4. The correction logic adds the fifteen decisions with one bit of
overlap per stage.

2. Pins
=======

The macro has the following pins.

============  =========  ===================================================================
Pin           Direction  Function
============  =========  ===================================================================
VDD, VSS      supply     1.8 V (1.7 V to 1.9 V), analog and digital
VINP, VINN    input      0.9 V common mode, 1.6 Vpp differential full scale
VREFP, VREFN  input      1.3 V and 0.5 V (0.8 V differential), 10 pF decoupling inside
CLK           input      sample clock, 5 MHz (10 MHz stretch), 50 % duty
EN            input      high to convert, low for power-down, asynchronous
RATE          input      wake-up count: low for 5 MS/s, high for 10 MS/s, static
RST_N         input      asynchronous reset of the logic, active low
D[7:0]        output     offset-binary code, 0 at -0.8 V and 255 at +0.8 V differential
VALID         output     high while D holds the code of a sample taken at least 1 us after EN rose
============  =========  ===================================================================

One LSB is 6.25 mV differential. Inputs beyond full scale clip to code 0 or
255.

3. Timing
=========

The input is sampled at each falling edge of CLK. Odd stages sample while CLK
is high and amplify while it is low; even stages do the opposite. The logic
captures the odd stages and the flash on the rising edge and the even stages
on the falling edge, and registers D and VALID on the falling edge of CLK.

The following table gives the timing at the pins.

====================================================  ==========================================
Quantity                                              Value
====================================================  ==========================================
Latency, sampling edge to the edge that registers D   4 CLK periods
D and VALID change                                    falling edge of CLK
Wake-up count, RATE low / RATE high                   5 / 10 sampling edges (1 us at 5 / 10 MHz)
First valid sample after EN rises                     the first taken 1 us or more after the rise
EN low                                                clears VALID at once and powers the core down
Non-overlap gap of the internal phases                1 ns to 4 ns over the corners
====================================================  ==========================================

EN low is asynchronous everywhere: the bias turns off, the ladder is
disconnected from VREFP, the clock generator holds both phases low, and the
logic clears its EN synchroniser, wake-up counter and valid pipeline. After
EN rises the clock generator presets every OTA's common-mode feedback for
520 ns (PRE), and the logic counts sampling edges before it raises VALID, so
no code of a sample taken less than 1 us after EN rose is ever marked valid.
RATE must match the clock, because it sets that count. The self-checking
logic bench checks VALID with EN falling at each phase of CLK, with CLK
stopping high and low, and at both rates (row logic_bench).

4. Electrical characteristics
=============================

The characteristics hold at VDD = 1.8 V, VREFP = 1.3 V, VREFN = 0.5 V and
fclk = 5 MHz unless stated, over the three sign-off corners: tt (1.8 V, 27 C),
ss_cold (ss devices, 1.7 V, -40 C, resistors and capacitors high) and ff_hot
(ff devices, 1.9 V, 85 C, resistors and capacitors low). Min and max are taken
over those corners and, where a row sweeps temperature, over its
temperatures. Typ is tt at 27 C, and "--" marks a row that is not run at
tt, or a figure withdrawn. The Source column names the netlist of each row's runs. The signal path
(the three MDACs with their OTAs, and the comparator) is drawn (section 7),
and a row that holds a stage or a comparator ran its layout extracted with
its capacitances. The bias, the ladder and the clock generator are
schematics, and so is every block not named as extracted. "Model" marks the real-number model fed with
block figures from transistor runs of the same corner, and "routed logic"
the OpenROAD flow of ``kunar_digital``.

The following table is generated from one sign-off run, named in its first
line.

.. include:: datasheet_figures.rst

The stage-1 residue gain error takes its Typ from ``signoff/kunar_mdac1.toml``
in the same run, which runs the gain bench with the comparator and stage 2
as schematics. The bench reads its input span 1 ns before the sampling edge
at nodes that still settle from the sampling network's charge draw, and
with every drawn cell extracted, as in ``signoff/kunar.toml``, that read
hides most of the stage's gain error at tt. The row's Min is therefore
withdrawn, and its Max is the worse of the two configurations.

The SNDR figures come from the model (``model/``), built by Verilator, with
the stage gains, DAC gains, cubic terms and offsets fitted to residues of a
transistor run of stages 1 to 3 on the 2.4 MHz sine (extracted), the
third harmonic held by the stage-1 array from the same run, and the noise of
each stage estimated from ``.noise`` of its OTA in the amplify network plus
the kT/C of its sampling capacitors. The noise is an estimate, because
devices make no noise in a transient run. Every comparator offset of the
model, sub-ADC and flash alike, is drawn with a fixed seed from a Gaussian of
11.77 mV sigma, that of 30 mismatch samples of the extracted comparator at
ff_hot (``records/comparator_offset.txt``, written by ``make
comparator-offset-record`` on the tree of commit 02d30e6). The rows that are still missed are
listed in ``signoff/pending`` with their figures and are printed in bold in
the README.

5. Redundancy
=============

A sub-ADC threshold may move by up to a quarter of the reference (200 mV)
before any code changes, because the next stage's residue range absorbs the
error and the overlap bit of the correction restores it. On transistors, the
thresholds of all six stages moved by up to 150 mV in both signs, with
stage 6's residue beyond both flash thresholds, left every code exact (row
redundancy at tt), and so did the thresholds of stages 1 to 4 over the whole
staircase at ss_cold (record in ``doc/records.rst``). The flash has no
redundancy, so each of its comparator inputs is isolated by its own RC
network, which keeps the comparators' kickback equal on the signal and
threshold gates (row flash_race). On the model the comparator offsets were swept from
0 to 250 mV (section 6, ``doc/records.rst``).

6. Typical curves
=================

The staircase transfer of the transistor converter at the three corners, from
the same sign-off run as the table, is shown below.

.. image:: datasheet_staircase.png

The spectrum of the model at tt, 4096 samples of a -0.5 dBFS sine at
1967/4096 of the clock (2.40 MHz), rectangular window, is shown below.

.. image:: datasheet_spectrum.png

SNDR and worst code error of the model against the bound of a uniform shift
of the sub-ADC thresholds, ten seeds a point, are shown below (``make
model-offset-sweep``, ``doc/records.rst``; drawn before the model took
Gaussian comparator offsets).

.. image:: model_offset_sweep.png

7. Layout
=========

The signal path is drawn by short gdstk scripts in ``layout/``: the three
MDACs with their OTAs, and the comparator that the six sub-ADCs and the
flash share. Each MDAC holds its capacitor array in a ring of dummy units,
Cf and the two Cs halves of each side on one centroid and the two sides
mirrored, with the switch rows below the array, the OTA below them and the
CMFB rows at the bottom. Each OTA has its input pair interleaved with
dummies in its own well, and the comparator is a mirror image about its
vertical axis with its two input pairs interleaved in one row. Stages 4 to
6 are further instances of ``kunar_mdac3``. The bias, ladder, clock
generator and the converter's top level are not drawn; their wiring is
estimated in the schematics.

The following table gives the size of each drawn cell (``make plot``).

.. include:: layout_area.rst

Every drawn cell has no DRC error and matches its schematic in LVS in the
sign-off run named in section 4, and every row that holds a stage or a
comparator ran on the extracted netlists with their capacitances.

The stage-1 MDAC is shown below.

.. image:: kunar_mdac1_layout.png

The stage-2 MDAC is shown below.

.. image:: kunar_mdac2_layout.png

The stage-3 MDAC, which also serves stages 4 to 6, is shown below.

.. image:: kunar_mdac3_layout.png

The comparator is shown below.

.. image:: kunar_comparator_layout.png
