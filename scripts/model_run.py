#!/usr/bin/env python3
# ============================================================================
# model_run.py   builds, runs and measures the real-number model
# ============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402
from measurement import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/kunar_model_pkg.sv",
           ROOT / "model/kunar_model_stage.sv",
           ROOT / "model/kunar_model_flash.sv",
           ROOT / "model/kunar_model_analog.sv",
           ROOT / "rtl/kunar_digital.sv",
           ROOT / "model/kunar_model.sv",
           ROOT / "model/kunar_model_bench.sv"]
TOP = "kunar_model_bench"

STAGES = range(1, 7)
STAGE_QUANTITIES = ("input_gain", "dac_gain", "cubic_per_v2", "offset_v", "noise_v", "swing_v")
FIGURES = ("vref_v", "seed", "comparator_offset_sigma_v", "threshold_shift_v",
           "stage1_sampling_hd3_dbc", "stage1_sampling_hd3_amplitude_v") \
    + tuple(f"stage{stage}_{quantity}" for stage in STAGES for quantity in STAGE_QUANTITIES)

BITS = 8
CODES = 2 ** BITS
AMPLITUDE_DBFS = -0.5
RECORD = 4096
CYCLES = {5000: 1967, 10000: 983}
# The sine starts 0.1 rad in so that no sample sits exactly on a transition
PHASE = 0.1
# Inputs ahead of the record cover the pipeline latency and the wake count
LEAD = 32
RAMP_OVERDRIVE_LSB = 2
RAMP_PER_CODE = 64

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class ModelError(MeasureError, ValueError):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def check_figures(figures):
    unknown = sorted(set(figures) - set(FIGURES))
    missing = [name for name in FIGURES if name not in figures]
    if unknown:
        raise ModelError(f"unknown figures: {', '.join(unknown)}")
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"figure {name} is not a finite number: {value!r}")


def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no figures file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = FIGURE_LINE.match(text)
        if not match:
            raise ModelError(f"{path}:{number}: unparsed line {line!r}")
        name, value = match.groups()
        if name not in FIGURES:
            raise ModelError(f"{path}:{number}: unknown figure {line!r}")
        if name in figures:
            raise ModelError(f"{path}:{number}: figure given twice {line!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number {line!r}") from None
        if not math.isfinite(figures[name]):
            raise ModelError(f"{path}:{number}: not a finite number {line!r}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"{path}: missing figures: {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def clock_khz(fclk):
    khz = round(fclk / 1e3)
    if khz <= 0 or abs(fclk - khz * 1e3) > 1e-6 * fclk:
        raise ModelError(f"clock {fclk} Hz is not a whole number of kHz")
    return khz


def build(work, fclk):
    """Verilate the model bench for one clock, reusing an executable newer than its sources."""
    khz = clock_khz(fclk)
    folder = Path(work).resolve() / f"model_{khz}khz"
    executable = folder / f"V{TOP}"
    command = ["verilator", "--binary", "-j", "1", "--top-module", TOP, f"-GFCLK_KHZ={khz}",
               "--Mdir", str(folder)] + [str(source) for source in SOURCES]
    stamp = folder / "command.txt"

    newest = max(source.stat().st_mtime for source in SOURCES)
    if (executable.is_file() and stamp.is_file() and stamp.read_text() == " ".join(command)
            and executable.stat().st_mtime > newest):
        return executable

    folder.mkdir(parents=True, exist_ok=True)
    stamp.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except OSError as error:
        raise ModelError(f"cannot run verilator: {error}") from None
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed ({result.returncode}):\n{result.stderr[-2000:]}")
    stamp.write_text(" ".join(command))
    return executable


def run(exe, figures, inputs, work):
    """Convert one input voltage a sampling edge; the (index, code) pairs marked valid."""
    check_figures(figures)
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be a non-empty list of finite voltages")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(prefix="stimulus_", suffix=".txt", dir=work)
    with os.fdopen(handle, "w") as stimulus:
        stimulus.write("".join(f"{value:.12e}\n" for value in inputs))
    arguments = [str(exe), f"+stimulus={name}"] + [f"+{key}={value!r}" for key, value in figures.items()]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, cwd=work)
    except OSError as error:
        raise ModelError(f"cannot run {exe}: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"{exe} exited with {result.returncode} on {name}:\n{result.stderr[-2000:]}"
                         f"{result.stdout[-2000:]}")
    codes = parse(result.stdout, len(inputs))
    os.unlink(name)
    return codes


def parse(text, count):
    codes = []
    done = None
    for line in text.splitlines():
        fields = line.split()
        if done is not None:
            # Verilator's own closing report follows the count
            if line.startswith("- "):
                continue
            raise ModelError(f"line after the count: {line!r}")
        if len(fields) == 3 and fields[0] == "code" and fields[1].isdigit() and fields[2].isdigit():
            index, code = int(fields[1]), int(fields[2])
            if index >= count or code >= CODES or (codes and index <= codes[-1][0]):
                raise ModelError(f"code out of range or order: {line!r}")
            codes.append((index, code))
        elif len(fields) == 2 and fields[0] == "done" and fields[1].isdigit():
            done = int(fields[1])
            if done != count:
                raise ModelError(f"model read {done} inputs, {count} given")
        else:
            raise ModelError(f"garbled model output: {line!r}")
    if done is None:
        raise ModelError("model output ends without its done line")
    return codes


def convert(exe, figures, inputs, work):
    """Codes of every input, after LEAD copies of the first one to wake the converter."""
    inputs = np.asarray(inputs, dtype=float)
    pairs = dict(run(exe, figures, np.concatenate([np.full(LEAD, inputs[0]), inputs]), work))
    missing = [index for index in range(LEAD, LEAD + len(inputs)) if index not in pairs]
    if missing:
        raise ModelError(f"{len(missing)} inputs have no valid code, the first at {missing[0] - LEAD}")
    return np.array([pairs[index] for index in range(LEAD, LEAD + len(inputs))])


def ideal_codes(inputs, vref):
    lsb = 2 * vref / CODES
    return np.clip(np.floor((np.asarray(inputs) + vref) / lsb), 0, CODES - 1).astype(int)


# ----------------------------------------------------------------------------
# Sine: SNDR, SFDR and ENOB
# ----------------------------------------------------------------------------

def sine_inputs(vref, fclk, samples=RECORD):
    cycles = CYCLES.get(clock_khz(fclk))
    if cycles is None:
        raise ModelError(f"no coherent sine for a clock of {fclk} Hz")
    cycles = cycles * samples / RECORD
    amplitude = vref * 10 ** (AMPLITUDE_DBFS / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + PHASE), cycles


def spectrum_figures(codes, cycles):
    sndr = spectrum.sndr_db(codes, cycles)
    return {"sndr_db": sndr,
            "sfdr_db": spectrum.sfdr_db(codes, cycles),
            "enob_bits": (sndr - 1.76) / 6.02,
            "hd3_dbc": spectrum.harmonic_dbc(codes, cycles, 3)}


def sine(figures, fclk, work, samples=RECORD):
    exe = build(work, fclk)
    inputs, cycles = sine_inputs(figures["vref_v"], fclk, samples)
    return spectrum_figures(convert(exe, figures, inputs, work), cycles)


# ----------------------------------------------------------------------------
# Slow ramp: DNL, INL and missing codes
# ----------------------------------------------------------------------------

def ramp_inputs(vref, per_code=RAMP_PER_CODE):
    """A ramp past both ends of full scale, its points half a step off every ideal transition."""
    lsb = 2 * vref / CODES
    step = lsb / per_code
    start = -vref - RAMP_OVERDRIVE_LSB * lsb
    count = (CODES + 2 * RAMP_OVERDRIVE_LSB) * per_code
    return start + (np.arange(count) + 0.5) * step


def code_density(codes):
    """DNL and end-point INL in LSB of codes 1 to 254 from the hits of a linear ramp."""
    hits = np.bincount(np.asarray(codes, dtype=int), minlength=CODES)
    if len(hits) > CODES:
        raise ModelError(f"code above {CODES - 1}")
    inner = hits[1:CODES - 1]
    if inner.sum() == 0:
        raise ModelError("no hits between the end codes")
    dnl = inner / inner.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)[:-1]])
    return {"dnl_lsb": dnl,
            "inl_lsb": inl,
            "dnl_worst_lsb": float(dnl[np.argmax(np.abs(dnl))]),
            "inl_worst_lsb": float(inl[np.argmax(np.abs(inl))]),
            "missing_codes": [int(code) for code in np.nonzero(hits == 0)[0]]}


def linearity(figures, fclk, work, per_code=RAMP_PER_CODE):
    exe = build(work, fclk)
    inputs = ramp_inputs(figures["vref_v"], per_code)
    codes = convert(exe, figures, inputs, work)
    result = code_density(codes)
    result["ideal_error_lsb"] = int(np.max(np.abs(codes - ideal_codes(inputs, figures["vref_v"]))))
    return result


def levels(figures, fclk, work, volts):
    return [int(code) for code in convert(build(work, fclk), figures, volts, work)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="model_run.py")
    parser.add_argument("--figures", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--fclk", type=float, default=5e6)
    parser.add_argument("--csv", help="linearity: code, DNL and INL of every code")
    parser.add_argument("measurement", choices=["sine", "linearity", "levels"])
    parser.add_argument("volts", nargs="*", type=float)
    options = parser.parse_args(argv[1:])

    try:
        if options.volts and options.measurement != "levels":
            raise ModelError("input voltages are only read by levels")
        figures = read_figures(options.figures)
        if options.measurement == "sine":
            result = sine(figures, options.fclk, options.work)
            lines = [f"{name} = {value:.3f}" for name, value in result.items()]
        elif options.measurement == "linearity":
            result = linearity(figures, options.fclk, options.work)
            lines = [f"dnl_worst_lsb = {result['dnl_worst_lsb']:.4f}",
                     f"inl_worst_lsb = {result['inl_worst_lsb']:.4f}",
                     f"missing_codes = {len(result['missing_codes'])}",
                     f"ideal_error_lsb = {result['ideal_error_lsb']}"]
            if options.csv:
                rows = [f"{code},{dnl:.5f},{inl:.5f}" for code, dnl, inl
                        in zip(range(1, CODES - 1), result["dnl_lsb"], result["inl_lsb"])]
                Path(options.csv).write_text("code,dnl_lsb,inl_lsb\n" + "\n".join(rows) + "\n")
        else:
            if not options.volts:
                raise ModelError("levels needs at least one input voltage")
            codes = levels(figures, options.fclk, options.work, options.volts)
            lines = [f"code_{index} = {code}" for index, code in enumerate(codes)]
    except (MeasureError, OSError) as error:
        print(f"model_run.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
