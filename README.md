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

The table gives the figures of the converter as built so far. Every figure is
from the schematic (no block is drawn yet), simulated in ngspice through
`signoff`, and names the run that made it; `signoff/pending` lists what is not
met or not built.

RESULTS_TABLE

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
