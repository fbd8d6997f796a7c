# ============================================================================
# datasheet.py   datasheet table and curves from a sign-off run
# ============================================================================
"""Writes doc/datasheet_figures.rst and the datasheet's curves from the spec
folder of one `signoff run signoff/kunar.toml` (values.csv and run logs), with
the stage-1 gain row's Typ from the spec folder of the same run's
`signoff/kunar_mdac1.toml`."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
import staircase  # noqa: E402
from measurement import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# ----------------------------------------------------------------------------
# Rows of the electrical characteristics, in datasheet order
# ----------------------------------------------------------------------------

ROWS = [
    ("sndr",                 "SNDR, 2.4 MHz input, 5 MS/s"),
    ("sndr_10msps",          "SNDR, 2.4 MHz input, 10 MS/s"),
    ("dc_linearity",         "Code error from the end-point line, 16 inputs"),
    ("dc_linearity_10msps",  "Code error from the end-point line, 10 MS/s"),
    ("redundancy",           "Code error, six sub-ADC thresholds moved 150 mV"),
    ("flash_race",           "Flash misreads, residue 60 mV from a threshold"),
    ("model_agreement",      "Model against transistor codes, 16 inputs"),
    ("input_offset",         "Input-referred offset, 3 sigma of 30 samples"),
    ("stage1_gain_error",    "Stage-1 residue gain error, full-scale residue"),
    ("stage1_dac_step",      "Stage-1 DAC step error across a threshold"),
    ("stage2_gain_error",    "Stage-2 residue error, gain or DAC step"),
    ("stage3_gain_error",    "Stage-3 residue error, gain or DAC step"),
    ("wakeup",               "First sample 1 us after EN, from its settled code"),
    ("wakeup_10msps",        "First sample 1 us after EN, 10 MS/s"),
    ("power",                "Power at 5 MS/s, supply and references"),
    ("powerdown_current",    "Power-down current, clock stopped"),
    ("ota1_phase_margin",    "OTA1 differential phase margin"),
    ("ota2_phase_margin",    "OTA2 differential phase margin"),
    ("ota3_phase_margin",    "OTA3 differential phase margin"),
    ("ota1_cm_phase_margin", "OTA1 common-mode phase margin"),
    ("bias_enable",          "Bias current error 500 ns after EN"),
    ("bias_power_on",        "Bias current error 2 us after a supply ramp"),
    ("sampling_hd3",         "Third harmonic held by the stage-1 array"),
    ("output_common_mode",   "Output common mode of every stage from 0.9 V"),
    ("flow_setup_slack",     "Logic setup slack, slow and fast, 5 % derate"),
    ("flow_hold_slack",      "Logic hold slack, slow and fast, 5 % derate"),
    ("logic_power",          "Logic power at 5 MHz, routed"),
]

# Rows whose figure is not a transistor netlist's alone. Every other row
# names the netlist that its bench ran, read from the run's cells.spice,
# because signoff's table says "schematic" for every row of kind models.
ROW_SOURCES = {"flow_setup_slack": "routed logic", "flow_hold_slack": "routed logic",
               "logic_power": "routed logic"}
MODEL_ROWS = {"sndr": "model", "sndr_10msps": "model",
              "model_agreement": "model against transistors"}

# Rows whose Typ comes from a drawn cell's own configuration. mdac1_gain
# takes its input span at the nodes behind the 50 ohm sources 1 ns before
# the sampling edge, where they still settle from the sampling network's
# charge draw. With every drawn cell extracted, as in kunar.toml, that read
# hides most of the stage's gain error at tt; kunar_mdac1.toml runs the same
# deck with the comparator and stage 2 as schematics, where it does not.
# Min is withdrawn ("--"): kunar_mdac1.toml runs three of the row's nine
# points, and kunar.toml's read can be low. Max is the worse of the two.
OWN_CONFIGS = {"stage1_gain_error": "kunar_mdac1"}


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def read_values(path):
    """Row name to a list of (corner, condition, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no values.csv")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit",
                                             "netlist"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a signoff values.csv")
        for line in reader:
            where = line["where"].split()
            if not where:
                raise MeasureError(f"{path}: row {line['row']} has no corner")
            try:
                value = float(line["value"])
            except ValueError as error:
                raise MeasureError(f"{path}: row {line['row']}: {line['value']!r}") from error
            rows.setdefault(line["row"], []).append(
                (where[0], " ".join(where[1:]), value, line["unit"], line["netlist"]))
    if not rows:
        raise MeasureError(f"{path}: holds no rows")
    return rows


def read_limits(*paths):
    limits = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            limits[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


def read_benches(*paths):
    """Row name to the bench that makes its figure."""
    benches = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for row in data.get("spec", []):
            benches[row["name"]] = row["figure"].split(".")[0]
    return benches


CELL_HEADER = re.compile(r"^\* (kunar_\w+)(, extracted by Magic)?\s*$", re.MULTILINE)


def netlist_cells(spec, bench):
    """Extracted and schematic cells of every run of a bench, from cells.spice."""
    runs = sorted((Path(spec) / bench).glob("*/cells.spice"))
    if not runs:
        raise MeasureError(f"{Path(spec) / bench}: no run holds a cells.spice")
    extracted, schematic = set(), set()
    for path in runs:
        found = CELL_HEADER.findall(path.read_text())
        if not found:
            raise MeasureError(f"{path}: names no cell")
        extracted |= {name for name, tag in found if tag}
        schematic |= {name for name, tag in found if not tag}
    if extracted & schematic:
        raise MeasureError(f"{Path(spec) / bench}: {', '.join(sorted(extracted & schematic))} "
                           "extracted in some runs and schematic in others")
    return sorted(extracted), sorted(schematic)


# The OTAs sit inside the MDACs' extractions, so a run's cells.spice names
# them only where a bench holds an OTA alone.
SIGNAL_PATH = {"kunar_comparator", "kunar_mdac1", "kunar_mdac2", "kunar_mdac3"}
OTAS = {"kunar_ota1", "kunar_ota2", "kunar_ota3"}


def netlist_text(extracted):
    if not extracted:
        return "schematic"
    names = sorted(extracted)
    if SIGNAL_PATH <= set(names):
        names = ["signal path"] + [name for name in names if name not in SIGNAL_PATH | OTAS]
    return "schematic, " + " and ".join(names) + " extracted"


def source_text(name, spec, benches, own_specs=None):
    if name in ROW_SOURCES:
        return ROW_SOURCES[name]
    extracted, _ = netlist_cells(spec, benches[name])
    if name in OWN_CONFIGS:
        config = OWN_CONFIGS[name]
        if not own_specs or config not in own_specs:
            raise MeasureError(f"{name}: no spec folder of {config}.toml's run")
        own, _ = netlist_cells(own_specs[config], benches[name])
        return (f"Typ from {config}.toml, {netlist_text(own)}; Max the worse of it "
                f"and {netlist_text(extracted)}")
    if name in MODEL_ROWS:
        return f"{MODEL_ROWS[name]}, block figures from a {netlist_text(extracted)}"
    return netlist_text(extracted)


def limit_text(limit):
    low, high, unit = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    return f"at least {low:g}"


def typical(entries):
    """The tt value at 27 C where a row sweeps temperature, else the first tt one."""
    at_tt = [entry for entry in entries if entry[0] == "tt"]
    nominal = [entry for entry in at_tt if "temp=27" in entry[1] or not entry[1]]
    chosen = nominal or at_tt
    return chosen[0][2] if chosen else None


def number(value):
    if value is None:
        return "--"
    return f"{value:.4g}"


def own_row(entries, own_entries, name):
    """Min, Typ, Max and unit of a row of OWN_CONFIGS."""
    if not own_entries:
        raise MeasureError(f"{name}: no figure in {OWN_CONFIGS[name]}.toml's run")
    if own_entries[0][3] != entries[0][3]:
        raise MeasureError(f"{name}: unit {own_entries[0][3]!r} in "
                           f"{OWN_CONFIGS[name]}.toml's run, {entries[0][3]!r} here")
    typ = typical(own_entries)
    if typ is None:
        raise MeasureError(f"{name}: {OWN_CONFIGS[name]}.toml's run has no tt figure")
    worst = max(entry[2] for entry in entries + own_entries)
    return None, typ, worst, entries[0][3]


def table_lines(values, limits, sources, run_name, own_values=None):
    """Rows of the table; own_values holds each OWN_CONFIGS row's entries
    from its own configuration's run."""
    lines = [f".. Generated by scripts/datasheet.py from {run_name}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Limit", "     - Source"]
    for name, label in ROWS:
        entries = values.get(name)
        if not entries or name not in limits:
            continue
        if name in OWN_CONFIGS:
            low, typ, high, unit = own_row(entries, (own_values or {}).get(name), name)
        else:
            figures = [entry[2] for entry in entries]
            low, typ, high, unit = (min(figures), typical(entries), max(figures),
                                    entries[0][3])
        lines += [f"   * - {label}",
                  f"     - {number(low)}",
                  f"     - {number(typ)}",
                  f"     - {number(high)}",
                  f"     - {unit}",
                  f"     - {limit_text(limits[name])}",
                  f"     - {sources[name]}"]
    return lines


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

CODES = re.compile(r"^codes:((?:\s+\d+)+)\s*$", re.MULTILINE)


def staircase_codes(spec, corner):
    log = Path(spec) / "adc_dc" / corner / "post.log"
    if not log.is_file():
        raise MeasureError(f"{log}: missing")
    found = CODES.findall(log.read_text())
    if len(found) != 1:
        raise MeasureError(f"{log}: expected one line of codes, found {len(found)}")
    codes = [int(code) for code in found[0].split()]
    if len(codes) != len(staircase.STAIRCASE.level_codes):
        raise MeasureError(f"{log}: {len(codes)} codes")
    return codes


def plot_staircase(spec, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    volts = np.array(staircase.STAIRCASE.levels)
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for corner, marker in zip(CORNERS, ("o", "v", "^")):
        axes.plot(volts, staircase_codes(spec, corner), marker, fillstyle="none",
                  label=corner)
    line = (np.linspace(-0.8, 0.8, 2) + 0.8) / staircase.LSB - 0.5
    axes.plot(np.linspace(-0.8, 0.8, 2), line, "k-", linewidth=0.6, label="ideal")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("output code")
    axes.set_title("Staircase transfer, transistors", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def model_spectrum(figures_path, work, fclk=5e6):
    """Spectrum of the model's codes on the datasheet sine, in dB of full scale."""
    figures = model_run.read_figures(figures_path)
    inputs, cycles = model_run.sine_inputs(figures["vref_v"], fclk)
    codes = model_run.convert(model_run.build(work, fclk), figures, inputs, work)
    count = len(codes)
    magnitude = np.abs(np.fft.rfft(codes - np.mean(codes))) * 2 / count
    full_scale = model_run.CODES / 2
    level = 20 * np.log10(np.maximum(magnitude, 1e-9) / full_scale)
    frequency = np.arange(len(level)) * fclk / count
    return frequency, level, model_run.spectrum_figures(codes, cycles)


def plot_spectrum(spec, png, work):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, level, result = model_spectrum(Path(spec) / "model" / "tt" / "figures.txt", work)
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axes.plot(frequency[1:] / 1e6, level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-120, 5)
    axes.set_title(f"Model at tt, 2.40 MHz, 5 MS/s: SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a signoff run of kunar.toml")
    parser.add_argument("--mdac1", required=True,
                        help="spec folder of the same run of kunar_mdac1.toml")
    parser.add_argument("--run", required=True, help="name of the run, for the table's note")
    parser.add_argument("--table", default="doc/datasheet_figures.rst")
    parser.add_argument("--plots", default="doc")
    parser.add_argument("--work", default="build/datasheet", help="folder for the model's build")
    args = parser.parse_args(argv)

    try:
        values = read_values(Path(args.spec) / "values.csv")
        configurations = ("signoff/kunar.limits.toml", "signoff/kunar.toml")
        limits = read_limits(*configurations)
        benches = read_benches(*configurations)
        own_specs = {"kunar_mdac1": args.mdac1}
        own_values = {name: read_values(Path(own_specs[config]) / "values.csv").get(name)
                      for name, config in OWN_CONFIGS.items()}
        sources = {name: source_text(name, args.spec, benches, own_specs)
                   for name, _ in ROWS if name in values and name in limits}
        lines = table_lines(values, limits, sources, args.run, own_values)
        Path(args.table).write_text("\n".join(lines) + "\n")
        plot_staircase(args.spec, Path(args.plots) / "datasheet_staircase.png")
        plot_spectrum(args.spec, Path(args.plots) / "datasheet_spectrum.png", args.work)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
