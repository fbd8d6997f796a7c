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

The table gives the figures of the converter as built so far, from one
`.ci/run` in a fresh clone of commit 9d589e5 with the stock ngspice 45 build
(`signoff run` on both configurations). Stage 1 (`kunar_mdac1` with its
`kunar_ota1`) is the drawn layout, extracted by Magic with its capacitances,
in every bench that holds it; the other blocks are schematics. The figures
marked "model" are not built yet. `doc/design_review.rst` holds the review
findings and their status, `doc/records.rst` and `doc/crossings.rst` the runs
outside CI. `signoff/pending` lists what is not met or not built.

Verdicts: `signoff/kunar_mdac1.toml` SIGNOFF PASS (DRC by KLayout and Magic
with no errors, LVS matched, extraction, the gain row on the extracted
netlist, and the planted open unit caught by LVS); `signoff/kunar.toml`
SIGNOFF OPEN, with the model, logic and flow rows not built and two
measured misses listed in `signoff/pending`.

| Row | Limit | Worst figure | Where | Stage 1 |
|---|---|---|---|---|
| DC linearity, 16-level staircase, end-point line | at most 1 LSB | 0.002 LSB, codes exact | ff_hot, ss_cold | extracted |
| The same at typical | at most 1 LSB | 0.001 LSB | tt | extracted |
| First sample 1 us after EN (code 252) against its settled code | at most 1 LSB | 0 LSB | every corner | extracted |
| First sample at code 3, every CMFB node forced to 0 V or VDD | at most 1 LSB | 0 LSB | every corner | extracted |
| Power at 5 MS/s, supply and references | at most 2.5 mW | 1.007 mW | tt | extracted |
| Power-down current, clock stopped, after operation | at most 5 uA | 0.083 uA | ff_hot | extracted |
| Stage-1 residue gain error (static and settling), 9 points | at most 0.4 % | 0.091 % | ff_hot, 85 C | extracted |
| Input-referred offset, 3 sigma of 30 mismatch samples | within +/-12 mV | 10.60 mV | tt | extracted |
| OTA1 / OTA2 / OTA3 differential phase margin | at least 60 deg | 67.7 / 68.5 / 65.0 deg | ff_hot, -40 C | OTA1 extracted |
| OTA1 / OTA2 / OTA3 common-mode phase margin | at least 45 deg | 73.6 / 78.2 / 87.1 deg | ff_hot | OTA1 extracted |
| OTA1 / OTA2 / OTA3 first-stage common-mode loop | at least 45 deg | 46.7 / 54.1 / 66.6 deg | ff_hot, 85 C | OTA1 extracted |
| Bias current error 500 ns after EN | at most 1 % | 0.85 % | ss_cold, -40 C | extracted load |
| Bias current error 2 us after a 10 us supply ramp | at most 1 % | 0 % | every point | schematic |
| OTA1 bias current at the end of PRE | at most 1 % | **31.4 %** (miss) | ss_cold, -40 C | extracted load |
| Ladder tap T09 at the end of PRE | at most 10 mV | **52.5 mV** (miss) | ss_cold | extracted load |
| Output common mode of every stage, end of amplify, staircase | at most 30 mV | 28.3 mV (stage 6) | ff_hot | extracted |
| Output common mode one phase after a forced 0.3 V error | at most 10 mV | 4.9 mV | tt | extracted |
| Output common mode long after the force, against 0.9 V | at most 30 mV | 28.3 mV | ff_hot | extracted |
| Output common mode at the wake-up sample | at most 10 mV | 2.9 mV | ss_cold | extracted |
| Sub-ADC thresholds of four stages moved by up to 150 mV, both signs | at most 1 LSB | 0.002 LSB, codes exact | tt | extracted |
| Third harmonic held by the stage-1 array, 2.42 MHz | at most -60 dBc | -65.7 dBc | ss_cold | extracted |
| OTA1 tail Vsd - Vdsat, nominal / 3 sigma of 30 samples | at least 0.1 V | 0.221 / 0.133 V | ff_hot / ss_cold | OTA1 extracted |
| Peak on-resistance of every mid-rail transmission gate | at most 10 kohm | 6.96 kohm | ss_cold | extracted |
| Stage-1 input gates of one side, peak / peak less lowest | 300 / 200 ohm | 197.5 / 176.8 ohm | ss_cold | extracted |
| Clock non-overlap gap, shorter / longer | 1 to 4 ns | 1.85 / 2.98 ns | ff_hot / ss_cold | none |
| Early phase ahead of its late phase | at least 0.3 ns | 0.70 ns | ff_hot | none |
| Comparator decision at 1 mV overdrive | at most 3 ns | 0.86 ns | ss_cold | none |
| Stage-1 gain error in `signoff/kunar_mdac1.toml` | at most 0.4 % | 0.103 % | worst of three corners | extracted |
| Logic around the model, failed checks / outputs unknown after reset | 0 / 0 | 0 of 4,379 / 0 of 504 | 5 and 10 MHz, no corner | model |
| SNDR, model agreement, flow | see the specification | not built | | model |

The CMFB wiring of the drawn stage 1 was changed after that CI run
(`doc/failures/mdac1-layout-common-mode.rst`). The two DC linearity rows,
the output common-mode row of the staircase and the gain row of
`signoff/kunar_mdac1.toml` come from single runs of this layout
(`signoff sim signoff/kunar.toml adc_dc` at ff_hot, tt and ss_cold, and
`signoff run signoff/kunar_mdac1.toml`). The other rows that hold stage 1
were not rerun.

The logic row comes from `signoff sim signoff/kunar.toml logic --corner tt`,
run apart from that CI run, with the model's comparator offsets drawn within
0.1 V (37 stage-1 decisions differ from the ideal ones and are corrected).

The drawn stage 1 covers 38,014 um2, of which OTA1 4,778 um2
(`doc/kunar_mdac1_layout.png`, made by `make plot`). At typical the staircase
codes are 8, 24, 40, ... 248, exactly the code of each input, and the
converter draws 0.98 mW in ngspice plus 0.03 mW budgeted for the logic, which
d_cosim does not simulate. The redundancy record at ss_cold (every staircase
input and both extremes, thresholds moved in both signs) read every code
exact, and the 300-sample offset run a 3-sigma range of -8.03 mV to +8.89 mV
(`doc/records.rst`).

### Run time

The whole `.ci/run` of commit 9d589e5 took 27.0 minutes on this machine's
eight cores, with an empty HOME and the stock ngspice 45, and 211 CPU-minutes
(`/usr/bin/time` around it). This is above the plan's 180 CPU-minutes. The
table gives each bench's runs in that CI run. The time of a run is the wall
time of its ngspice process, on one core while the machine is fully loaded;
loaded, a run takes about 1.7 to 2 times its time alone. The time-out is the
bench's `minutes`, which is at least twice its longest run there.

| Configuration | Bench | Runs | Minutes, all runs | Longest run | Time-out | Started | Ended |
|---|---|---|---|---|---|---|---|
| kunar | adc_dc | 3 | 42.1 | 14.9 | 30 | 0.4 | 15.3 |
| kunar | mdac1_gain | 9 | 33.7 | 4.8 | 12 | 0.4 | 8.9 |
| kunar | pd | 1 | 5.7 | 5.7 | 12 | 0.4 | 6.1 |
| kunar | mdac1_offset | 30 | 17.0 | 0.7 | 3 | 7.6 | 11.8 |
| kunar | ota1_loop, ota2_loop, ota3_loop | 27 | 2.1 | 0.1 | 1 | 11.6 | 12.1 |
| kunar | bias_startup | 9 | 16.5 | 2.0 | 5 | 12.1 | 15.8 |
| kunar | sampling_hd3 | 1 | 6.0 | 6.0 | 25 | 13.9 | 20.0 |
| kunar | redundancy | 2 | 17.7 | 9.1 | 20 | 14.1 | 23.1 |
| kunar | wake_cmfb | 6 | 36.3 | 6.5 | 15 | 15.3 | 25.5 |
| kunar | cm_recovery | 6 | 22.3 | 3.8 | 12 | 21.4 | 26.5 |
| kunar | clockgen | 3 | 3.2 | 1.1 | 3 | 23.1 | 26.3 |
| kunar | comparator | 3 | 0.5 | 0.2 | 1 | 25.2 | 25.5 |
| kunar | refladder | 3 | 4.1 | 1.4 | 4 | 25.4 | 26.9 |
| kunar | ota1_op | 63 | 2.8 | 0.1 | 1 | 25.5 | 26.6 |
| kunar | switch_ron1, switch_ron2, switch_ron3 | 9 | under 0.1 | under 0.1 | 2 | 26.6 | 26.6 |
| kunar_mdac1 | mdac1_gain | 3 | 13.0 | 4.5 | 12 | 0.4 | 4.9 |
| kunar | logic | 1 | 0.2 | 0.2 | 2 | | |
| | total | 188 | 223 | | | | |

The logic bench was added after that CI run and is left out of the total.
Its row is the wall time of `signoff sim signoff/kunar.toml logic` with the
machine at a load average of 3 (10.7 to 14.1 s, most of it the Verilator
build). Started and ended are minutes after `.ci/run` began. The tables
(gm/ID and comparator delay, about 9 CPU-minutes) and the tests run beside the two
sign-off runs, and so do the DRC, LVS and extraction of the drawn stage 1.
The staircase (adc_dc) is the longest run: 14.9 minutes under load. One
earlier tt run with the drawn stage 1 had the machine three-quarters loaded
and no counter change yet. It took 465 CPU-seconds, with 10,725 points
accepted, 3,879 rejected and 56,033 iterations. The step is bounded at 5 ns
between the clock edges, and the edges set the rest: design review finding
19 found 83 % of the accepted points within 5 ns of an edge, where the
clock generator, switches and comparators move. The wake-up, redundancy
and recovery decks are whole-converter runs as well, and carry most of the
rest. Longer sweeps are make targets outside CI: `make crossings` took 90.5
CPU-minutes and `make offset-300` 33 minutes on five cores.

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
| `make offset-300` | 300 mismatch samples of `mdac1_offset` at tt, with their statistics (record in `doc/records.rst`) |
| `make -j5 crossings` | each block's shortest bench at the seven crossings of the ranges (record in `doc/crossings.rst`) |
| `make model-figures` | the model bench at tt, keeping its block figures in `build/records/model_tt_figures.txt` |
| `make model-linearity` | DNL and INL of every code on the model with those figures (record in `doc/records.rst`) |
| `make model-offset-sweep` | SNDR and code error of the model against the comparator offsets, 0 to 250 mV, and `doc/model_offset_sweep.png` |
| `make datasheet RUN=name` | the datasheet's table and curves from `build/signoff/kunar/spec` of a whole sign-off run (needs matplotlib) |

`.ci/run` installs make, Python and the Python packages it needs (numpy,
pytest, gdstk) into a virtual environment, checks that every tool is on the
PATH, calls `make check` and prints `signoff/pending`.
