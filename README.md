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
characteristics (min, typ and max over the three corners, each row with its
source) and its curves (the staircase transfer, the model's spectrum at
2.4 MHz, SNDR against comparator offset and the stage-1 layout) are made by
`make datasheet` from a whole sign-off run.

The figures below come from one `.ci/run` in a fresh clone of commit dbd57a2,
with an empty HOME and the stock ngspice 45 build (`signoff run` on both
configurations). Stage 1 (`kunar_mdac1` with its `kunar_ota1`) is the drawn
layout, extracted by Magic with its capacitances, in every transistor bench
that holds it; the other blocks are schematics. The SNDR rows come from the
real-number model with block figures fitted to a transistor run of stages 1
to 3 at the same corner. `doc/design_review.rst` holds the review findings,
`doc/records.rst` and `doc/crossings.rst` the runs outside CI, and
`signoff/pending` what is not met.

Verdicts: `signoff/kunar_mdac1.toml` SIGNOFF PASS (DRC by KLayout and Magic
with no errors, LVS matched, extraction, the gain row on the extracted
netlist, and the planted open unit caught by LVS); `signoff/kunar.toml`
SIGNOFF OPEN, with two measured misses (the preset rows below), each with
three recorded attempts, and the planted faults ota1_miller_cap,
mdac2_feedback_cap and correction_carry each caught.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| SNDR, 2.4 MHz, 5 MS/s | at least 47 dB | 48.67 dB (49.12 dB at tt) | ff_hot | model |
| SNDR, 2.4 MHz, 10 MS/s (stretch) | at least 47 dB | 49.11 dB | tt | model |
| Model codes against transistor codes, 16 inputs | at most 1 LSB | 0 LSB | tt | model and transistors |
| DC linearity, 16-level staircase, end-point line | at most 1 LSB | 0.002 LSB, codes exact | ss_cold | transistors |
| First sample 1 us after EN against its settled code | at most 1 LSB | 0 LSB | every corner | transistors |
| First sample at code 3, every CMFB node forced to 0 V or VDD | at most 1 LSB | 0 LSB | every corner | transistors |
| Power at 5 MS/s, supply and references | at most 2.5 mW | 1.007 mW (0.03 mW of it the logic's allowance) | tt | transistors |
| Power-down current, clock stopped, logic as kit cells | at most 5 uA | 0.097 uA | ff_hot | transistors |
| Stage-1 residue gain error (static and settling), 9 points | at most 0.4 % | 0.106 % | ff_hot, 27 C | transistors |
| Input-referred offset, 3 sigma of 30 mismatch samples | within +/-12 mV | 10.59 mV | tt | transistors |
| OTA1 / OTA2 / OTA3 differential phase margin | at least 60 deg | 67.7 / 68.5 / 65.0 deg | ff_hot, -40 C | transistors |
| OTA1 / OTA2 / OTA3 common-mode phase margin | at least 45 deg | 73.6 / 78.2 / 87.1 deg | ff_hot | transistors |
| OTA1 / OTA2 / OTA3 first-stage common-mode loop | at least 45 deg | 46.7 / 54.1 / 66.6 deg | ff_hot, 85 C | transistors |
| Bias current error 500 ns after EN | at most 1 % | 0.67 % | ss_cold, -40 C | transistors |
| Bias current error 2 us after a 10 us supply ramp | at most 1 % | 0 % | every point | transistors |
| OTA1 bias current at the end of PRE | at most 1 % | **20.1 %** (miss) | ss_cold, 85 C | transistors |
| Ladder tap T09 at the end of PRE | at most 10 mV | **48.0 mV** (miss) | ss_cold | transistors |
| Output common mode of every stage, end of amplify, staircase | at most 30 mV | 28.3 mV (stage 6) | ff_hot | transistors |
| Output common mode one phase after a forced 0.3 V error | at most 10 mV | 4.8 mV | tt | transistors |
| Output common mode long after the force, against 0.9 V | at most 30 mV | 24.3 mV | ff_hot | transistors |
| Output common mode at the wake-up sample | at most 10 mV | 3.3 mV | ff_hot | transistors |
| Sub-ADC thresholds of four stages moved by up to 150 mV, both signs | at most 1 LSB | 0.002 LSB, codes exact | tt | transistors |
| Third harmonic held by the stage-1 array, 2.42 MHz | at most -60 dBc | -65.4 dBc | ss_cold | transistors |
| OTA1 tail Vsd - Vdsat, nominal / 3 sigma of 30 samples | at least 0.1 V | 0.221 / 0.133 V | ff_hot / ss_cold | transistors |
| Peak on-resistance of every mid-rail transmission gate | at most 10 kohm | 6.96 kohm | ss_cold | transistors |
| Stage-1 input gates of one side, peak / peak less lowest | 300 / 200 ohm | 197.5 / 176.8 ohm | ss_cold | transistors |
| Clock non-overlap gap, shorter / longer | 1 to 4 ns | 1.85 / 2.98 ns | ff_hot / ss_cold | transistors |
| Early phase ahead of its late phase | at least 0.3 ns | 0.70 ns | ff_hot | transistors |
| Comparator decision at 1 mV overdrive | at most 3 ns | 0.86 ns | ss_cold | transistors |
| Logic around the model, failed checks / unknown outputs after reset | 0 / 0 | 0 / 0 | 5 and 10 MHz | RTL |
| Routed logic: violations, setup / hold slack, 5 % derate | 0, at least 0 ns | 0, 27.56 / 0.117 ns | slow / fast Liberty | routed logic |
| Routed logic power at 5 MHz | at most 0.03 mW | 0.027 mW | typical Liberty | routed logic |
| Stage-1 gain error in `signoff/kunar_mdac1.toml` | at most 0.4 % | 0.103 % | ff_hot | transistors |

The drawn stage 1 covers 38,014 um2, of which OTA1 4,778 um2
(`doc/kunar_mdac1_layout.png`, made by `make plot`). At typical the staircase
codes are 8, 24, 40, ... 248, exactly the code of each input, and the model
at the same 16 inputs gives the same codes. The model with the tt block
figures reads no missing code, a worst DNL of 0.22 LSB and a worst INL of
0.24 LSB, and holds its SNDR within 0.1 dB for comparator offsets up to
200 mV (`doc/records.rst`). The power-down figure holds the synthesised
logic as 112 kit cells, which leak about 16 nA at ff_hot.

### Run time

The whole `.ci/run` of commit dbd57a2 took 22.5 minutes on this machine's
eight cores and 149.6 CPU-minutes (`/usr/bin/time` around it). The table
gives each bench's runs in that CI run. The time of a run is the wall time
from its command line to its log's last write, on one core (the flow on two)
while the machine is loaded; loaded, a run takes about 1.7 to 2 times its
time alone. The time-out is the bench's `minutes`, which is at least twice
its longest run there. The model bench's time-out is 10 minutes because its
run under the planted stage-2 fault took 4.6 minutes.

| Configuration | Bench | Runs | Minutes, all runs | Longest run | Time-out | Started | Ended |
|---|---|---|---|---|---|---|---|
| kunar | adc_dc | 3 | 25.8 | 8.8 | 30 | 0.2 | 9.0 |
| kunar | mdac1_gain | 9 | 19.1 | 2.7 | 12 | 0.2 | 5.7 |
| kunar | pd | 1 | 6.4 | 6.4 | 30 | 0.2 | 6.6 |
| kunar | mdac1_offset | 30 | 9.4 | 0.6 | 3 | 4.6 | 7.4 |
| kunar | ota1_loop, ota2_loop, ota3_loop | 27 | 1.2 | 0.1 | 1 | 7.1 | 7.5 |
| kunar | bias_startup | 9 | 9.7 | 1.2 | 5 | 7.4 | 9.7 |
| kunar | model | 4 | 10.3 | 2.7 | 10 | 8.6 | 11.5 |
| kunar | agreement | 1 | 7.0 | 7.0 | 35 | 9.4 | 16.4 |
| kunar | logic | 1 | 0.2 | 0.2 | 2 | 9.5 | 9.7 |
| kunar | flow | 1 | 2.1 | 2.1 | 10 | 9.7 | 11.7 |
| kunar | sampling_hd3 | 1 | 3.2 | 3.2 | 25 | 9.7 | 12.9 |
| kunar | redundancy | 2 | 10.0 | 5.2 | 20 | 9.7 | 16.0 |
| kunar | wake_cmfb | 6 | 19.6 | 3.7 | 15 | 11.3 | 17.4 |
| kunar | cm_recovery | 6 | 10.4 | 1.8 | 12 | 14.8 | 17.8 |
| kunar | clockgen | 3 | 1.6 | 0.6 | 3 | 16.3 | 17.3 |
| kunar | comparator | 3 | 0.3 | 0.1 | 1 | 16.8 | 17.0 |
| kunar | refladder | 3 | 2.4 | 0.8 | 4 | 16.9 | 17.8 |
| kunar | ota1_op | 63 | 1.8 | under 0.1 | 1 | 17.2 | 17.8 |
| kunar | switch_ron1, switch_ron2, switch_ron3 | 9 | under 0.1 | under 0.1 | 2 | 17.8 | 17.8 |
| kunar | faults (mdac2_feedback_cap, ota1_miller_cap, correction_carry) | 16 | 13.2 | 4.6 | | 17.9 | 22.5 |
| kunar_mdac1 | mdac1_gain | 3 | 7.4 | 2.6 | 12 | 0.2 | 2.8 |
| | total | 201 | 161 | | | | |

Started and ended are minutes after `.ci/run` began. The run times add to
more than the CPU time, because a run's wall time under load includes the
time it waits for a core. The tables (gm/ID and comparator
delay) and the tests run beside the two sign-off runs, and so do the DRC,
LVS and extraction of the drawn stage 1. The planted faults run after the
rows, and the stage-2 fault's three model runs end the CI run. Longer sweeps
are make targets outside CI: `make crossings` took 90.5 CPU-minutes and
`make offset-300` 33 minutes on five cores.

## 2. Files

The design is hand-written SPICE, one block a file, synthesisable
SystemVerilog, and a short gdstk script for the drawn stage 1.

| Folder | Contents |
|---|---|
| `spice/` | the cells (bias, clock generator, ladder, comparator, three OTAs, three MDACs) and the upper levels `kunar_subadc`, `kunar_flash`, `kunar_analog` |
| `rtl/` | `kunar_digital` (capture, alignment, correction, VALID) and its d_cosim wrapper |
| `model/` | the real-number SystemVerilog model (stages, flash, analog part, top with `kunar_digital`, stimulus bench), built by Verilator |
| `flow/` | the OpenROAD flow of `kunar_digital` on sky130hd (`config.mk`, `constraint.sdc`) and its script `run.py` |
| `layout/` | the drawing of `kunar_ota1` and `kunar_mdac1` (`kunar_mdac1.py`, with `kunar_ota1.py` and the device primitives in `devices.py`) and its plot script |
| `benches/` | ngspice decks, one for each bench of `signoff/kunar.toml` and `signoff/kunar_mdac1.toml`, their shared fixtures, and the generated input schedules and shifted-threshold top level (each says so and names its generator) |
| `scripts/` | gm/ID and comparator tables, the input schedules, the measurements that the benches' post scripts print, the model's runner and its block-figure bench (`model_run.py`, `model_bench.py`, `agreement.py`), the logic bench's runner, the gate-level netlist of the logic for the power-down bench, and the datasheet's generator |
| `tests/` | pytest tests of the measurements and the layout, the benches of the logic (Icarus, the reset test, and Verilator around the model), test cases and planted faults |
| `signoff/` | the configurations, the locked limits and the pending list |
| `records/` | the crossing corners (`crossings.toml`, run by `make crossings`, never by CI) and the figures that those runs wrote |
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
| `make layout` | draws `kunar_ota1` and `kunar_mdac1` into `build/gds/` |
| `make plot` | redraws `doc/kunar_mdac1_layout.png` from the layout |
| `make tables` | builds the gm/ID tables and the comparator delay table |
| `make comparator-offset-table` | adds the comparator offset table (about 9 minutes, 1.4 GB of raw files) |
| `make check` | builds from source, runs the tests, then `signoff run` on every configuration |
| `make redundancy-record` | the redundancy bench at ss_cold over the 16 staircase inputs and both extremes, both signs (record in `doc/records.rst`) |
| `make wake-10msps-record` | the CMFB wake-up bench at 10 MS/s with RATE high, at ss_cold and ff_hot, every CMFB capacitor forced to 0 V and to VDD (record in `doc/records.rst`) |
| `make offset-300` | 300 mismatch samples of `mdac1_offset` at tt, with their statistics (record in `doc/records.rst`) |
| `make -j5 crossings` | each block's shortest bench at the seven crossings of the ranges (record in `doc/crossings.rst`) |
| `make model-figures` | the model bench at tt, keeping its block figures in `build/records/model_tt_figures.txt` |
| `make model-linearity` | DNL and INL of every code on the model with those figures (record in `doc/records.rst`) |
| `make model-offset-sweep` | SNDR and code error of the model against the comparator offsets, 0 to 250 mV, and `doc/model_offset_sweep.png` |
| `make datasheet RUN=name` | the datasheet's table and curves from `build/signoff/kunar/spec` of a whole sign-off run (needs matplotlib) |

`.ci/run` installs make, Python and the Python packages it needs (numpy,
pytest, gdstk) into a virtual environment, checks that every tool is on the
PATH, calls `make check` and prints `signoff/pending`.
