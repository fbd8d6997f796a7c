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

The table gives the figures of the converter as built so far. They come from
one `signoff run signoff/kunar.toml` in a fresh clone with the stock ngspice 45
build. No block is drawn yet, so every figure is from the schematic.
`signoff/pending` lists what is not met or not built, among them the model rows
(SNDR, agreement), the logic bench and the flow.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Stage-1 residue gain error (static and settling) | at most 0.4 % | 0.164 % | ss_cold, -40 C (9 points) |
| DC linearity, 16-level staircase, end-point line | at most 1 LSB | 0.001 LSB | tt, ss_cold, ff_hot |
| First sample 1 us after EN against its settled code | at most 1 LSB | 0 LSB | tt, ss_cold, ff_hot |
| Input-referred offset, 3 sigma of 30 mismatch samples | within +/-12 mV | -6.98 mV | tt |
| Power at 5 MS/s, supply and references | at most 2.5 mW | 1.02 mW | tt |
| Power-down current, clock stopped, after operation | at most 5 uA | 0.083 uA | ff_hot |
| OTA1 / OTA2 / OTA3 differential phase margin | at least 60 deg | 71.9 / 69.8 / 64.1 deg | ff_hot, 85 C (worst of 9) |
| OTA1 / OTA2 / OTA3 common-mode phase margin | at least 45 deg | 64.7 / 78.9 / 86.8 deg | ff_hot, 27 C (worst of 9) |
| Bias current error 500 ns after EN | at most 1 % | 0.23 % | tt, -40 C (worst of 9) |
| Bias current error 2 us after a 10 us supply ramp | at most 1 % | 0.00 % | every point |
| Output common mode one phase after a forced 0.3 V error | at most 10 mV | 8.0 mV | tt (worst of 6) |
| Wake-up code with every CMFB capacitor at 0 V or VDD | at most 1 LSB | 0 LSB | every corner |
| Output common mode at the wake-up sample, CMFB forced | at most 10 mV | 6.9 mV | ss_cold |
| OTA1 tail Vsd - Vdsat | at least 0.1 V | 0.130 V | ff_hot |
| Peak on-resistance of every low-threshold gate | at most 10 kohm | 6.96 kohm | ss_cold |
| Stage-1 input gates of one side, peak / peak less lowest | 300 / 200 ohm | 213 / 190 ohm | ss_cold |
| Third harmonic held by the stage-1 array, 2.42 MHz | at most -60 dBc | -67.1 dBc | ss_cold |

At typical the staircase codes are 8, 24, 40, ... 248, exactly the code of
each input, and the converter draws 0.99 mW in ngspice plus 0.03 mW budgeted for
the logic, which d_cosim does not simulate. The staircase run takes about ten
CPU-minutes a corner with the stock ngspice build while eight runs share the
machine, and the whole CI run 17 to 19 minutes on eight cores.

## 2. Files

The design is hand-written SPICE, one block a file, and synthesisable
SystemVerilog.

| Folder | Contents |
|---|---|
| `spice/` | the cells (bias, clock generator, ladder, comparator, three OTAs, three MDACs) and the upper levels `kunar_subadc`, `kunar_flash`, `kunar_analog` |
| `rtl/` | `kunar_digital` (capture, alignment, correction, VALID) and its d_cosim wrapper |
| `benches/` | ngspice decks, one for each bench of `signoff/kunar.toml` |
| `scripts/` | gm/ID and comparator tables, the staircase, and the measurements |
| `tests/` | pytest tests of the measurements, the Icarus bench of the logic, cases and planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review findings and design-failure notes |

## 3. Building and testing

The project needs the machine's EDA tools on the PATH (ngspice 45 with
d_cosim, Icarus Verilog 13, Yosys) and the sky130A kit under `$PDK_ROOT`. It
also needs `signoff`, the project's sign-off command, which judges every
row of the specification; only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

| Command | Action |
|---|---|
| `make` | runs the whole converter at typical and prints its 16 staircase codes |
| `make test` | runs the pytest tests and the Icarus bench of the logic |
| `make tables` | builds the gm/ID tables and the comparator delay table |
| `make comparator-offset-table` | adds the comparator offset table (about 9 minutes, 1.4 GB of raw files) |
| `make check` | builds from source, runs the tests, then `signoff run` on every configuration |

`.ci/run` installs the Python packages it needs into a virtual environment,
calls `make check` and prints `signoff/pending`.
