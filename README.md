# KUNAR

KUNAR is an 8-bit, 5 MS/s pipelined analog-to-digital converter hard macro on
SKY130 at 1.8 V, for the baseband of a burst-mode radio receiver. Six 1.5-bit
MDAC stages and a 2-bit flash resolve the input with one bit of redundancy per
stage, so a sub-ADC threshold may be off by a quarter of the reference without
any loss of linearity. The signal path is fully differential and has no
front-end sample-and-hold: stage 1 samples the input directly on its
bottom-plate-switched capacitors. The macro sleeps between packets with the
clock stopped and delivers valid codes 1 us after EN rises.

```
 VINP/VINN -> [stage 1] -> [stage 2] -> [stage 3] -> [stage 4] -> [stage 5] -> [stage 6] -> [flash]
               mdac1        mdac2        mdac3        mdac3        mdac3        mdac3        3 comparators
               sub-ADC      sub-ADC      sub-ADC      sub-ADC      sub-ADC      sub-ADC
                  |            |            |            |            |            |            |
                  +------------+-------- 15 decisions ---+------------+------------+------------+
                                                         |
 CLK, EN -> [clockgen] -> phases, PRE     [kunar_digital: capture, align, correct] -> D[7:0], VALID
 EN -> [bias] -> 6 x 5 uA, VCMI           [refladder] <- VREFP/VREFN -> thresholds, VCM
```

## 1. Results

The datasheet is `doc/datasheet.rst`. Its table of electrical
characteristics (min, typ and max over the three corners, each row with the
netlist that made it) and its curves (the staircase transfer, the model's
spectrum at 2.4 MHz, SNDR against comparator offset and the stage-1 layout)
are made by `make datasheet` from a whole sign-off run.

The figures below come from one `.ci/run` in a fresh clone of commit
ac669a1, with an empty HOME and the stock ngspice 45 build (`signoff run` on
the five configurations). The signal path is drawn: the three MDACs with
their OTAs and the comparator of the six sub-ADCs and the flash. In every
bench that holds a stage or a comparator, those cells run as their layouts
extracted by Magic with their capacitances, so the Source column says
"signal path extracted" there; the bias, the ladder and the clock generator
are schematics. signoff's own table says "on the schematic" for every row
of `signoff/kunar.toml`, because the configuration is of kind models; the
benches' `cells.spice` files show what ran. The SNDR rows come from the
real-number model with block figures fitted to a transistor run of stages 1
to 3 at the same corner, extracted. `doc/design_review.rst` holds the review
findings, `doc/records.rst` and `doc/crossings.rst` the runs outside CI, and
`signoff/pending` what is not met.

Verdicts: `signoff/kunar_mdac1.toml`, `signoff/kunar_mdac2.toml`,
`signoff/kunar_mdac3.toml` and `signoff/kunar_comparator.toml` SIGNOFF PASS
(DRC by KLayout and Magic with no errors, LVS matched, extraction, and each
block's own rows on its extracted netlist; the planted open unit caught by
LVS, and the planted stage-2 feedback fault by stage2_gain_error);
`signoff/kunar.toml` SIGNOFF OPEN, with three measured misses (the preset
rows, each with three recorded attempts, and the 10 MS/s staircase at
ss_cold, with two), and the planted faults ota1_miller_cap,
mdac2_feedback_cap (caught by sndr on the patched extraction) and
correction_carry each caught.

The following table gives the worst figure of every row over its corners.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| SNDR, 2.4 MHz, 5 MS/s | at least 47 dB | 49.14 dB (49.26 dB at tt) | ss_cold | model, block figures from the extracted signal path |
| SNDR, 2.4 MHz, 10 MS/s (stretch) | at least 47 dB | 49.19 dB | tt | model, block figures from the extracted signal path |
| Model codes against transistor codes, 16 inputs | at most 1 LSB | 0 LSB | tt | model against the extracted signal path |
| DC linearity, 16-level staircase, end-point line, 5 MS/s | at most 1 LSB | 0.002 LSB | tt | signal path extracted |
| DC linearity, 10 MS/s with RATE high | at most 1 LSB | **1.933 LSB** (miss) | ss_cold | signal path extracted |
| First sample 1 us after EN against its settled code, 5 MS/s | at most 1 LSB | 0 LSB | tt | signal path extracted |
| First sample 1 us after EN against its settled code, 10 MS/s | at most 1 LSB | 1 LSB | ss_cold | signal path extracted |
| First sample at code 3, every CMFB node forced to 0 V or VDD | at most 1 LSB | 0 LSB | ss_cold level 0 | signal path extracted |
| Power at 5 MS/s, supply and references | at most 2.5 mW | 1.087 mW | tt | signal path extracted |
| Power-down current, clock stopped, logic as kit cells | at most 5 uA | 0.098 uA | ff_hot | signal path extracted |
| Stage-1 residue gain error (static and settling), full-scale pair, 9 points | at most 0.4 % | 0.162 % | ff_hot, 27 C | signal path extracted |
| Stage-1 DAC step error across +/-Vref/4, 9 points | at most 0.4 % | 0.071 % | ff_hot, 27 C | signal path extracted |
| Input-referred offset, 3 sigma of 30 mismatch samples | within +/-12 mV | 9.14 mV | tt | signal path extracted |
| OTA1 differential phase margin | at least 60 deg | 64.7 deg | ff_hot, -40 C | OTA1 extracted |
| OTA2 differential phase margin | at least 60 deg | 60.4 deg | ff_hot, -40 C | OTA2 extracted, next stage extracted |
| OTA3 differential phase margin | at least 60 deg | 62.0 deg | ff_hot, -40 C | OTA3 extracted, next stage extracted |
| OTA1 / OTA2 / OTA3 first-stage common-mode loop | at least 45 deg | 47.1 / 47.0 / 62.7 deg | ff_hot, 85 C | OTAs extracted |
| Bias current error 500 ns after EN | at most 1 % | 0.28 % | ss_cold, 27 C | signal path extracted |
| OTA1 bias current at the end of PRE | at most 1 % | **19.2 %** (miss) | ss_cold, 85 C | signal path extracted |
| Ladder tap T09 at the end of PRE | at most 10 mV | **78.3 mV** (miss) | ss_cold | signal path extracted |
| Output common mode of every stage, end of amplify, staircase | at most 30 mV | 25.0 mV | ss_cold | signal path extracted |
| Output common mode one phase after a forced 0.3 V error | at most 10 mV | 3.3 mV | ff_hot step 0.3 | signal path extracted |
| Output common mode long after the force, against 0.9 V | at most 30 mV | 22.8 mV | ff_hot step -0.3 | signal path extracted |
| Output common mode at the wake-up sample | at most 10 mV | 5.7 mV | ss_cold level 1 | signal path extracted |
| Sub-ADC thresholds of six stages moved by up to 150 mV, both signs | at most 1 LSB | 0.001 LSB | tt shift -1 | signal path extracted |
| Flash misreads, stage-6 residue 60 mV and 150 mV from each threshold | at most 0 | 0 | ss_cold | signal path extracted |
| Flash settled ahead of stage 6's output short | at least 0.5 ns | 1.45 ns | ff_hot | signal path extracted |
| Third harmonic held by the stage-1 array, 2.42 MHz | at most -60 dBc | -64.7 dBc | ss_cold | signal path extracted |
| Clock non-overlap gap, shorter | at least 1 ns | 1.73 ns | ff_hot | schematic, signal path extracted as load |
| Clock non-overlap gap, longer | at most 4 ns | 2.68 ns | ss_cold | schematic, signal path extracted as load |
| Comparator clock against its early phase | at most 1 ns | 0.33 ns | ss_cold | schematic, signal path extracted as load |
| Amplify window | at least 92 ns | 97.3 ns | ss_cold | schematic, signal path extracted as load |
| Peak on-resistance of every mid-rail transmission gate | at most 10 kohm | 6.96 kohm | ss_cold | stage 1 extracted |
| Stage-1 input gates of one side, peak | at most 300 ohm | 197.5 ohm | ss_cold | stage 1 extracted |
| Comparator decision at 1 mV overdrive | at most 3 ns | 1.46 ns | ss_cold | comparator extracted |
| Comparator offset at threshold 0, sigma of 30 mismatch samples | at most 15 mV | 11.77 mV | ff_hot | comparator extracted |
| Stage-1 gain error in `signoff/kunar_mdac1.toml` | at most 0.4 % | 0.096 % | tt | stage 1 extracted |
| Stage-2 residue error, worse of full-scale pair and DAC step | at most 0.8 % | 0.231 % | ff_hot | stage 2 extracted |
| Stage-3 residue error, worse of full-scale pair and DAC step | at most 1.6 % | 0.878 % | ss_cold | stage 3 extracted |
| Routed logic power at 5 MHz | at most 0.03 mW | 0.027 mW | tt | routed logic |

The drawn signal path is described in section 7 of the datasheet, with the
area of every cell (`doc/layout_area.rst`) and its plots, made by `make
plot`. At typical the staircase
codes are 8, 24, 40, ... 248, exactly the code of each input, and the model
at the same 16 inputs gives the same codes. The model with the tt block
figures of the tree of commit fdfdbb1 reads no missing code, a worst DNL of
0.14 LSB and a worst INL of 0.18 LSB, and holds its SNDR within 0.02 dB for
comparator offsets up to 200 mV (`doc/records.rst`). The power-down figure
holds the synthesised logic as 112 kit cells, which leak about 16 nA at
ff_hot.

### Run time

The whole `.ci/run` of commit ac669a1 took 25.4 minutes on this machine's
eight cores and 170.6 CPU-minutes (`/usr/bin/time` around it), with two
10 MS/s staircases of `make staircase-10msps-record` running beside it at
nice 19. The table gives each bench's runs in that CI run. The time of a
run is the wall time from its command line to its folder's last write, on
one core (the flow on two) while the machine is loaded; loaded, a run takes
about 1.5 to 2 times its time alone, and the first runs of each
configuration, which start together, up to four times. The time-out is the
bench's `minutes`, which is at least twice its longest run there. The
extracted signal path makes a staircase about 1.5 times slower than the
schematics (1261 CPU-seconds against 826 s for the two points at tt), so
the own rows that one or two corners set run at those corners only, and the
drawn cells' configurations take two cores each.

| Configuration | Bench | Runs | Minutes, all runs | Longest run | Time-out | Started | Ended |
|---|---|---|---|---|---|---|---|
| kunar | mdac1_gain | 9 | 29.3 | 4.9 | 20 | 0.3 | 8.4 |
| kunar | adc_dc | 4 | 45.7 | 12.6 | 45 | 0.3 | 22.0 |
| kunar | pd | 1 | 8.9 | 8.9 | 30 | 0.3 | 9.2 |
| kunar | mdac1_offset | 30 | 8.4 | 0.4 | 10 | 7.0 | 9.8 |
| kunar | ota1_loop | 9 | 0.5 | 0.1 | 5 | 9.6 | 9.8 |
| kunar | ota2_loop | 9 | 0.5 | 0.1 | 5 | 9.8 | 9.9 |
| kunar | ota3_loop | 9 | 0.5 | 0.1 | 5 | 9.9 | 10.0 |
| kunar | bias_startup | 9 | 9.9 | 1.3 | 10 | 9.9 | 12.3 |
| kunar | model | 4 | 9.2 | 2.3 | 15 | 11.1 | 14.4 |
| kunar | agreement | 1 | 8.4 | 8.4 | 45 | 12.3 | 20.6 |
| kunar | logic | 1 | 0.1 | 0.1 | 2 | 12.3 | 12.4 |
| kunar | flow | 1 | 1.8 | 1.8 | 10 | 12.4 | 14.1 |
| kunar | flash_race | 2 | 6.5 | 3.3 | 20 | 12.9 | 16.6 |
| kunar | sampling_hd3 | 1 | 2.2 | 2.2 | 25 | 14.1 | 16.4 |
| kunar | redundancy | 2 | 11.4 | 5.9 | 25 | 14.1 | 20.1 |
| kunar | wake_cmfb | 2 | 8.5 | 4.2 | 20 | 14.4 | 20.5 |
| kunar | cm_recovery | 2 | 4.5 | 2.4 | 12 | 16.4 | 18.8 |
| kunar | clockgen | 2 | 4.5 | 2.3 | 10 | 18.6 | 21.0 |
| kunar | refladder | 1 | 1.1 | 1.1 | 6 | 18.8 | 19.9 |
| kunar | ota1_op | 63 | 1.9 | 0.1 | 3 | 19.8 | 20.6 |
| kunar | switch_ron1 | 3 | under 0.1 | under 0.1 | 2 | 20.5 | 20.6 |
| kunar | switch_ron2 | 3 | under 0.1 | under 0.1 | 2 | 20.5 | 20.6 |
| kunar | switch_ron3 | 3 | under 0.1 | under 0.1 | 2 | 20.6 | 20.6 |
| kunar_mdac1 | mdac1_gain | 3 | 9.8 | 3.8 | 20 | 0.3 | 6.3 |
| kunar_mdac2 | mdac2_gain | 3 | 8.5 | 3.2 | 15 | 0.3 | 5.6 |
| kunar_mdac3 | mdac3_gain | 3 | 9.7 | 3.6 | 15 | 0.3 | 6.3 |
| kunar_comparator | comparator | 3 | 1.3 | 0.5 | 5 | 0.2 | 1.0 |
| kunar_comparator | comparator_offset | 30 | 16.0 | 0.9 | 5 | 0.7 | 8.9 |
| kunar | fault correction_carry | 1 | 0.1 | 0.1 | | 22.0 | 22.1 |
| kunar | fault mdac2_feedback_cap | 3 | 5.0 | 1.8 | | 22.2 | 25.3 |
| kunar | fault ota1_miller_cap | 9 | 0.6 | 0.1 | | 22.1 | 22.4 |
| kunar_mdac2 | fault mdac2_feedback_cap_gain | 3 | 4.0 | 1.5 | | 5.7 | 8.2 |
| | total | 229 | 219 | | | | |

Started and ended are minutes after `.ci/run` began. The run times add to
more than the CPU time, because a run's wall time under load includes the
time it waits for a core. The tables (gm/ID and comparator delay), the
tests and the five sign-off runs start together. Each configuration's
planted faults run after its rows. Longer sweeps
are make targets outside CI: `make crossings` took 54.1 CPU-minutes on the
tree of commit e7e9b24, `make redundancy-record` 13.3 CPU-minutes on the same
tree, and `make offset-300` 33 minutes on five cores in an earlier build.

## 2. Files

The design is hand-written SPICE, one block a file, synthesisable
SystemVerilog, and short gdstk scripts for the drawn MDACs.

| Folder | Contents |
|---|---|
| `spice/` | the cells (bias, clock generator, ladder, comparator, three OTAs, three MDACs) and the upper levels `kunar_subadc`, `kunar_flash`, `kunar_analog` |
| `rtl/` | `kunar_digital` (capture, alignment, correction, VALID) and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model (stages, flash, analog part, top with `kunar_digital`, stimulus bench), built by Verilator |
| `flow/` | the OpenROAD flow of `kunar_digital` on sky130hd (`config.mk`, `constraint.sdc`) and its script `run.py` |
| `layout/` | the drawing of `kunar_mdac1`, `kunar_mdac2` and `kunar_mdac3` from one placement and a table per stage (`kunar_mdac1.py`), of `kunar_ota1`, `kunar_ota2` and `kunar_ota3` the same way (`kunar_ota1.py`), the drawing of `kunar_comparator` (`kunar_comparator.py`), the device primitives (`devices.py`), the plot script and the area table (`area.py`) |
| `benches/` | ngspice decks, one for each bench of the configurations in `signoff/`, their shared fixtures, and the generated input schedules and shifted-threshold top level (each says so and names its generator) |
| `scripts/` | gm/ID and comparator tables, the input schedules, the measurements that the benches' post scripts print, the model's runner and its block-figure bench (`model_run.py`, `model_bench.py`, `agreement.py`), the logic bench's runner, the gate-level netlist of the logic for the power-down bench, and the datasheet's generator |
| `tests/` | pytest tests of the measurements and the layout, the benches of the logic (Icarus, the reset test, and Verilator around the model), test cases and planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `records/` | the crossing corners (`crossings.toml`, run by `make crossings`, never by CI), the figures that those runs wrote, and the comparator offset that the model draws (`comparator_offset.txt`, written by `make comparator-offset-record`) |
| `doc/` | the datasheet (`datasheet.rst`) with its curves, design review findings, records of the runs outside CI, the crossing record, design-failure notes and the layout plot |

## 3. Building and testing

The project needs the machine's EDA tools on the PATH (ngspice 45 with
d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD,
Magic, Netgen, KLayout), the sky130A kit under `$PDK_ROOT` and
OpenROAD-flow-scripts under `$FLOW_HOME`. It also needs `signoff`, the project's sign-off command,
which judges every row of the specification and the layout's DRC, LVS and
extraction; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

| Command | Action |
|---|---|
| `make` | runs the whole converter at typical and prints its 16 staircase codes |
| `make test` | runs the pytest tests, the Icarus bench of the logic, and the logic bench around the model with the reset test |
| `make layout` | draws `kunar_ota1`, `kunar_ota2`, `kunar_ota3`, `kunar_mdac1`, `kunar_mdac2`, `kunar_mdac3` and `kunar_comparator` into `build/gds/` |
| `make plot` | redraws the layout plots in `doc/` and the area table `doc/layout_area.rst` from the layouts |
| `make comparator-offset-record` | 30 mismatch samples of `comparator_offset` at ff_hot on the extracted comparator, and `records/comparator_offset.txt` from them (about 9.4 CPU-minutes) |
| `make tables` | builds the gm/ID tables and the comparator delay table |
| `make comparator-offset-table` | adds the comparator offset table (about 9 minutes, 1.4 GB of raw files) |
| `make check` | builds from source, runs the tests, then `signoff run` on every configuration |
| `make redundancy-record` | the redundancy bench at ss_cold over the 16 staircase inputs and both extremes, both signs (record in `doc/records.rst`, last run when only stages 1 to 4 were moved) |
| `make wake-10msps-record` | the CMFB wake-up bench at 10 MS/s with RATE high, at ss_cold and ff_hot, every CMFB capacitor forced to 0 V and to VDD (record in `doc/records.rst`) |
| `make wake-cmfb-record` | the CMFB wake-up bench at 5 MS/s at tt and ff_hot, every CMFB capacitor forced to 0 V and to VDD, the corners that CI leaves out (record in `doc/records.rst`) |
| `make staircase-10msps-record` | the 10 MS/s staircase with RATE high at tt and ff_hot, the corners that CI leaves out (record in `doc/records.rst`) |
| `make offset-300` | 300 mismatch samples of `mdac1_offset` at tt, with their statistics (record in `doc/records.rst`) |
| `make -j5 crossings` | each block's shortest bench at the seven crossings of the ranges (record in `doc/crossings.rst`) |
| `make model-figures` | the model bench at tt, keeping its block figures in `build/records/model_tt_figures.txt` |
| `make model-linearity` | DNL and INL of every code on the model with those figures (record in `doc/records.rst`) |
| `make model-offset-sweep` | SNDR and code error of the model against the comparator offsets, 0 to 250 mV, and `doc/model_offset_sweep.png` |
| `make datasheet RUN=name` | the datasheet's table and curves from `build/signoff/kunar/spec` and `build/signoff/kunar_mdac1/spec` of a whole sign-off run (needs matplotlib) |

`.ci/run` installs make, Python and the Python packages it needs (numpy,
pytest, gdstk) into a virtual environment, checks that every tool is on the
PATH, calls `make check` and prints `signoff/pending`.
