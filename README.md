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
@CICOMMIT@, with an empty HOME and the stock ngspice 45 build (`signoff run` on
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

@VERDICTS@

The following table gives the worst figure of every row over its corners.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| SNDR, 2.4 MHz, 5 MS/s | at least 47 dB | 49.15 dB (49.22 dB at tt) | ff_hot | model |
| SNDR, 2.4 MHz, 10 MS/s (stretch) | at least 47 dB | 49.22 dB | tt | model |
| Model codes against transistor codes, 16 inputs | at most 1 LSB | 0 LSB | tt | model against schematic, stage 1 extracted |
| DC linearity, 16-level staircase, end-point line, 5 MS/s | at most 1 LSB | 0.002 LSB, codes exact | ff_hot | schematic, stage 1 extracted |
| DC linearity, 10 MS/s with RATE high | at most 1 LSB | 0.003 LSB, codes exact | tt | schematic, stage 1 extracted |
| First sample 1 us after EN against its settled code, 5 and 10 MS/s | at most 1 LSB | 0 LSB | every corner | schematic, stage 1 extracted |
| First sample at code 3, every CMFB node forced to 0 V or VDD | at most 1 LSB | 0 LSB | every corner | schematic, stage 1 extracted |
| Power at 5 MS/s, supply and references | at most 2.5 mW | 1.007 mW (0.03 mW of it the logic's allowance) | tt | schematic, stage 1 extracted |
| Power-down current, clock stopped, logic as kit cells | at most 5 uA | 0.097 uA | ff_hot | schematic, stage 1 extracted |
| Stage-1 residue gain error (static and settling), full-scale pair, 9 points | at most 0.4 % | 0.195 % | ff_hot, 27 C | schematic, stage 1 extracted |
| Stage-1 DAC step error across +/-Vref/4, 9 points | at most 0.4 % | 0.068 % | ff_hot, 85 C | schematic, stage 1 extracted |
| Stage-2 residue error, worse of full-scale pair and DAC step | at most 0.8 % | 0.129 % | ff_hot | schematic |
| Stage-3 residue error, worse of full-scale pair and DAC step | at most 1.6 % | 0.060 % | ff_hot | schematic |
| Input-referred offset, 3 sigma of 30 mismatch samples | within +/-12 mV | 10.61 mV | tt | schematic, stage 1 extracted |
| OTA1 / OTA2 / OTA3 differential phase margin | at least 60 deg | 67.7 / 68.5 / 65.3 deg | ff_hot, -40 C | OTA1 extracted, OTA2 and OTA3 schematic |
| OTA1 / OTA2 / OTA3 common-mode phase margin | at least 45 deg | 73.6 / 78.2 / 87.1 deg | ff_hot | OTA1 extracted, OTA2 and OTA3 schematic |
| OTA1 / OTA2 / OTA3 first-stage common-mode loop | at least 45 deg | 46.7 / 54.1 / 66.6 deg | ff_hot, 85 C | OTA1 extracted, OTA2 and OTA3 schematic |
| Bias current error 500 ns after EN | at most 1 % | 0.68 % | ss_cold, -40 C | schematic, stage 1 extracted |
| Bias current error 2 us after a 10 us supply ramp | at most 1 % | 0 % | every point | schematic, stage 1 extracted |
| OTA1 bias current at the end of PRE | at most 1 % | **20.2 %** (miss) | ss_cold, 85 C | schematic, stage 1 extracted |
| Ladder tap T09 at the end of PRE | at most 10 mV | **49.1 mV** (miss) | ss_cold | schematic, stage 1 extracted |
| Output common mode of every stage, end of amplify, staircase | at most 30 mV | 27.4 mV | ff_hot | schematic, stage 1 extracted |
| Output common mode one phase after a forced 0.3 V error | at most 10 mV | 5.1 mV | ff_hot | schematic, stage 1 extracted |
| Output common mode long after the force, against 0.9 V | at most 30 mV | 25.3 mV | ff_hot | schematic, stage 1 extracted |
| Output common mode at the wake-up sample | at most 10 mV | 3.0 mV | ss_cold | schematic, stage 1 extracted |
| Sub-ADC thresholds of six stages moved by up to 150 mV, both signs | at most 1 LSB | 0.003 LSB, codes exact | tt | schematic, stage 1 extracted |
| Flash misreads, stage-6 residue 60 mV and 150 mV from each threshold | at most 0 | 0 | every corner | schematic, stage 1 extracted |
| Flash settled ahead of stage 6's output short | at least 0.5 ns | 1.67 ns | ff_hot | schematic, stage 1 extracted |
| Third harmonic held by the stage-1 array, 2.42 MHz | at most -60 dBc | -66.1 dBc | ss_cold | schematic, stage 1 extracted |
| OTA1 tail Vsd - Vdsat, nominal / 3 sigma of 30 samples | at least 0.1 V | 0.221 / 0.133 V | ff_hot / ss_cold | schematic, OTA1 extracted |
| Peak on-resistance of every mid-rail transmission gate | at most 10 kohm | 6.96 kohm | ss_cold | schematic, stage 1 extracted |
| Stage-1 input gates of one side, peak / peak less lowest | 300 / 200 ohm | 197.5 / 176.8 ohm | ss_cold | schematic, stage 1 extracted |
| Clock non-overlap gap, shorter / longer | 1 to 4 ns | 1.54 / 2.60 ns | ff_hot / ss_cold | schematic, stage 1 extracted as load |
| Early phase ahead of its late phase | at least 0.3 ns | 0.66 ns | ff_hot | schematic, stage 1 extracted as load |
| Comparator clock against its early phase | at most 1 ns | 0.19 ns | ss_cold | schematic, stage 1 extracted as load |
| Amplify window | at least 92 ns | 97.4 ns | ss_cold | schematic, stage 1 extracted as load |
| Comparator decision at 1 mV overdrive | at most 3 ns | 1.46 ns (0.86 ns on the schematic) | ss_cold | comparator extracted |
| Comparator offset at threshold 0, sigma of 30 mismatch samples | at most 15 mV | 11.77 mV | ff_hot | comparator extracted |
| Logic around the model, failed checks / unknown outputs after reset | 0 / 0 | 0 / 0 | 5 and 10 MHz | RTL |
| Routed logic: violations, setup / hold slack, 5 % derate | 0, at least 0 ns | 0, 27.56 / 0.117 ns | slow / fast Liberty | routed logic |
| Routed logic power at 5 MHz | at most 0.03 mW | 0.027 mW | typical Liberty | routed logic |
| Stage-1 gain error in `signoff/kunar_mdac1.toml` | at most 0.4 % | 0.094 % | tt | schematic, stage 1 extracted |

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

The whole `.ci/run` of commit 440ce54 took 24.0 minutes on this machine's
eight cores and 161.9 CPU-minutes (`/usr/bin/time` around it). The table
gives each bench's runs in that CI run. The time of a run is the wall time
from its command line to its folder's last write, on one core (the flow on
two) while the machine is loaded; loaded, a run takes about 1.7 to 2 times
its time alone. The time-out is the bench's `minutes`, which is at least
twice its longest run there.

| Configuration | Bench | Runs | Minutes, all runs | Longest run | Time-out | Started | Ended |
|---|---|---|---|---|---|---|---|
| kunar | adc_dc (5 MS/s, then 10 MS/s with RATE high) | 6 | 42.0 | 7.7 | 40 | 0.2 | 20.7 |
| kunar | mdac1_gain | 9 | 16.9 | 2.9 | 12 | 0.2 | 4.7 |
| kunar | pd | 1 | 5.5 | 5.5 | 30 | 0.2 | 5.7 |
| kunar | mdac1_offset | 30 | 6.7 | 0.3 | 3 | 4.0 | 6.1 |
| kunar | ota1_loop, ota2_loop, ota3_loop | 27 | 1.2 | 0.1 | 1 | 5.9 | 6.3 |
| kunar | bias_startup | 9 | 6.9 | 0.9 | 5 | 6.2 | 7.8 |
| kunar | model | 4 | 7.0 | 1.8 | 10 | 7.0 | 9.4 |
| kunar | agreement | 1 | 6.1 | 6.1 | 35 | 7.8 | 13.9 |
| kunar | logic | 1 | 0.1 | 0.1 | 2 | 7.8 | 7.9 |
| kunar | flow | 1 | 1.7 | 1.7 | 10 | 7.8 | 9.5 |
| kunar | sampling_hd3 | 1 | 2.1 | 2.1 | 25 | 7.8 | 9.9 |
| kunar | redundancy | 2 | 8.6 | 4.4 | 20 | 7.9 | 13.0 |
| kunar | wake_cmfb | 6 | 16.8 | 3.1 | 15 | 8.9 | 14.5 |
| kunar | cm_recovery | 6 | 9.5 | 1.8 | 12 | 11.9 | 14.7 |
| kunar | clockgen | 3 | 4.9 | 1.7 | 8 | 14.0 | 15.8 |
| kunar | comparator | 3 | 0.3 | 0.1 | 1 | 14.5 | 14.8 |
| kunar | refladder | 3 | 2.2 | 0.8 | 6 | 14.7 | 16.1 |
| kunar | ota1_op | 63 | 1.9 | under 0.1 | 1 | 15.5 | 16.2 |
| kunar | switch_ron1, switch_ron2, switch_ron3 | 9 | under 0.1 | under 0.1 | 2 | 16.2 | 16.2 |
| kunar | mdac2_gain, mdac3_gain | 6 | 5.4 | 1.2 | 5 | 16.2 | 17.8 |
| kunar | flash_race | 3 | 7.1 | 2.4 | 10 | 17.0 | 19.5 |
| kunar | faults (mdac2_feedback_cap, mdac2_feedback_cap_gain, ota1_miller_cap, correction_carry) | 16 | 8.1 | 1.9 | | 20.7 | 23.9 |
| kunar_mdac1 | mdac1_gain | 3 | 6.9 | 2.5 | 12 | 0.2 | 2.6 |
| | total | 213 | 168 | | | | |

Started and ended are minutes after `.ci/run` began. The run times add to
more than the CPU time, because a run's wall time under load includes the
time it waits for a core. The tables (gm/ID and comparator delay) and the
tests run beside the two sign-off runs, and so do the DRC, LVS and extraction
of the drawn stage 1. The planted faults run after the rows. The comparator
bench has since moved to `signoff/kunar_comparator.toml`, where it runs on
the extracted cell in 10.8 to 12.9 CPU-seconds a corner, beside the offset
bench's 30 samples at ff_hot (562 CPU-seconds, 19 CPU-seconds a sample);
neither has been timed in a CI run yet. Longer sweeps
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
| `make datasheet RUN=name` | the datasheet's table and curves from `build/signoff/kunar/spec` of a whole sign-off run (needs matplotlib) |

`.ci/run` installs make, Python and the Python packages it needs (numpy,
pytest, gdstk) into a virtual environment, checks that every tool is on the
PATH, calls `make check` and prints `signoff/pending`.
