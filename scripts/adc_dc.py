# ============================================================================
# adc_dc.py   codes, linearity, wake-up and common modes of adc_dc
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measurement  # noqa: E402
import staircase  # noqa: E402
from measurement import MeasureError  # noqa: E402

BITS = ["v(q7)", "v(q6)", "v(q5)", "v(q4)", "v(q3)", "v(q2)", "v(q1)", "v(q0)"]
COLUMNS = ["time", "v(vinp)", "v(vinn)", "v(valid)"] + BITS

STAGES = 6
RESIDUES = [f"v(xadc.r{stage}{side})" for stage in range(1, STAGES + 1) for side in "pn"]

# CMFB reference, the 0.9 V ladder tap
COMMON_MODE = 0.9


def read_waveforms(path, columns=COLUMNS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != columns:
        raise MeasureError(f"unexpected columns in {path}: {header}")
    try:
        data = np.array([[float(value) for value in line.split()]
                         for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"garbled line in {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(columns) or len(data) < 10:
        raise MeasureError(f"too little data in {path}")
    return {name: data[:, index] for index, name in enumerate(columns)}


def value_at(waves, name, time):
    times = waves["time"]
    if time < times[0] or time > times[-1]:
        raise MeasureError(f"{name} is not simulated at {time * 1e9:.1f} ns")
    return float(np.interp(time, times, waves[name]))


def bench_clock():
    """The run's clock from signoff's corner parameter, 5 MHz when run by hand."""
    text = os.environ.get("SIGNOFF_FCLK", str(staircase.FCLK))
    try:
        fclk = float(text)
        staircase.wake_sample(fclk)
    except ValueError as error:
        raise MeasureError(f"unusable SIGNOFF_FCLK {text!r}: {error}") from None
    return fclk


def code_of_sample(waves, sample, vdd, fclk=staircase.FCLK):
    """Code of the sample taken at edge k, read half a period after D is registered."""
    time = (sample + staircase.LATENCY + 0.5) * staircase.period(fclk)
    levels = [value_at(waves, bit, time) for bit in BITS]
    for level in levels:
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"output bit at {level:.3f} V at {time * 1e9:.1f} ns")
    return sum((1 << (7 - index)) for index, level in enumerate(levels) if level > vdd / 2)


def input_of_sample(waves, sample, fclk=staircase.FCLK):
    time = sample * staircase.period(fclk) - 2e-9
    return value_at(waves, "v(vinp)", time) - value_at(waves, "v(vinn)", time)


def end_of_amplify(sample, stage, fclk=staircase.FCLK):
    """Stage k amplifies sample s over the half period that starts (k - 1) halves after it."""
    return (sample + stage / 2) * staircase.period(fclk) - 5e-9


def common_mode(waves, stage, time):
    return (value_at(waves, f"v(xadc.r{stage}p)", time)
            + value_at(waves, f"v(xadc.r{stage}n)", time)) / 2


def common_mode_levels(waves, samples, fclk=staircase.FCLK):
    """Worst output common mode of each stage from 0.9 V at the end of amplify, in mV."""
    errors = []
    for stage in range(1, STAGES + 1):
        deviations = [common_mode(waves, stage, end_of_amplify(sample, stage, fclk)) - COMMON_MODE
                      for sample in samples]
        errors.append(1e3 * max(deviations, key=abs))
    worst = int(np.argmax(np.abs(errors)))
    return {"cm_levels_mv": errors, "cm_level_error_mv": float(abs(errors[worst])),
            "cm_level_stage": worst + 1}


def endpoint_error(volts, codes):
    """Worst code distance from the line through the first and last points, in LSB."""
    volts = np.asarray(volts, dtype=float)
    codes = np.asarray(codes, dtype=float)
    slope = (codes[-1] - codes[0]) / (volts[-1] - volts[0])
    ideal = 1.0 / staircase.LSB
    if not 0.5 * ideal < slope < 2.0 * ideal:
        # a converter with no gain or the wrong sign has no useful end-point line
        line = (volts + 0.8) / staircase.LSB - 0.5
    else:
        line = codes[0] + slope * (volts - volts[0])
    return float(np.max(np.abs(codes - line))), float(slope / ideal)


def measure(waves, vdd, schedule=staircase.STAIRCASE, fclk=staircase.FCLK):
    samples = schedule.level_samples(fclk)
    volts = [input_of_sample(waves, sample, fclk) for sample in samples]
    codes = [code_of_sample(waves, sample, vdd, fclk) for sample in samples]
    error, gain = endpoint_error(volts, codes)
    wake = code_of_sample(waves, staircase.wake_sample(fclk), vdd, fclk)
    settled = code_of_sample(waves, schedule.settled_sample(fclk), vdd, fclk)
    result = {
        "codes": codes,
        "code_error_lsb": error,
        "ideal_error_lsb": float(max(abs(code - level)
                                     for code, level in zip(codes, schedule.level_codes))),
        "endpoint_gain": gain,
        "wake_code": wake,
        "settled_code": settled,
        "wakeup_error_lsb": float(abs(wake - settled)),
    }
    if RESIDUES[0] in waves:
        result.update(common_mode_levels(waves, samples, fclk))
    return result


def report(result):
    lines = ["codes: " + " ".join(str(code) for code in result["codes"]),
             f"wake_code = {result['wake_code']}",
             f"settled_code = {result['settled_code']}",
             f"endpoint_gain = {result['endpoint_gain']:.4f}",
             f"code_error_lsb = {result['code_error_lsb']:.3f}",
             f"ideal_error_lsb = {result['ideal_error_lsb']:.0f}",
             f"wakeup_error_lsb = {result['wakeup_error_lsb']:.3f}"]
    if "cm_levels_mv" in result:
        lines += ["cm_levels_mv: " + " ".join(f"{error:.1f}" for error in result["cm_levels_mv"]),
                  f"cm_level_error_mv = {result['cm_level_error_mv']:.2f}",
                  f"cm_level_stage = {result['cm_level_stage']}"]
    return lines


def main(argv, schedule=staircase.STAIRCASE, file_name="adc_dc.txt"):
    return measurement.run(argv, file_name,
                           lambda path, vdd: measure(read_waveforms(path, COLUMNS + RESIDUES),
                                                     vdd, schedule, bench_clock()), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
