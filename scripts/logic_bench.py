# ============================================================================
# logic_bench.py   logic bench around the model and the reset test
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

MODEL_SOURCES = [
    "model/kunar_model_pkg.sv",
    "model/kunar_model_stage.sv",
    "model/kunar_model_flash.sv",
    "model/kunar_model_analog.sv",
    "rtl/kunar_digital.sv",
    "tests/rtl/tb_kunar_logic.sv",
]
RESET_SOURCES = [
    "tests/rtl/tb_kunar_digital_reset.sv",
    "rtl/kunar_digital.sv",
]

# Ideal residues, so that the bench's reference is the plain quantiser; the
# sub-ADC thresholds are shifted within the redundancy to exercise the correction.
FIGURES = {
    "vref_v":                          0.8,
    "seed":                            1,
    "comparator_offset_sigma_v":       0.0,
    "threshold_shift_v":               0.1,
    "stage1_sampling_hd3_dbc":         -300.0,
    "stage1_sampling_hd3_amplitude_v": 0.8,
}
STAGE_FIGURES = {
    "input_gain":   2.0,
    "dac_gain":     1.0,
    "cubic_per_v2": 0.0,
    "offset_v":     0.0,
    "noise_v":      0.0,
    "swing_v":      1.0,
}
STAGES = 6

TIMEOUT_SECONDS = 900


class BenchError(Exception):
    pass


def plusargs():
    figures = dict(FIGURES)
    for stage in range(1, STAGES + 1):
        for name, value in STAGE_FIGURES.items():
            figures[f"stage{stage}_{name}"] = value
    return [f"+{name}={value}" for name, value in figures.items()]


# ----------------------------------------------------------------------------
# Output of the benches
# ----------------------------------------------------------------------------

def count(text, name, source):
    """The one count printed as "name = N"."""
    found = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{source}: no {name} line")
    if len(found) > 1:
        raise BenchError(f"{source}: {len(found)} {name} lines")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{source}: garbled {name} line: {value!r}")
    return int(value)


def read_counts(text, source, names, nonzero):
    counts = {name: count(text, name, source) for name in names}
    for name in nonzero:
        if counts[name] == 0:
            raise BenchError(f"{source}: {name} is zero")
    return counts


def read_model_bench(text):
    return read_counts(text, "logic bench", ["samples", "corrected_decisions", "checks", "failures"],
                       ["samples", "corrected_decisions", "checks"])


def read_reset_test(text):
    return read_counts(text, "reset test", ["checks", "reset_unknown_outputs"], ["checks"])


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def step(argv, log, what):
    try:
        result = subprocess.run(argv, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} exited {result.returncode}, see {log}")
    return result.stdout


def run_model_bench(work):
    build = work / "logic_obj"
    step(["verilator", "--binary", "-j", "1", "--sched-zero-delay", "--top-module", "tb_kunar_logic",
          "--Mdir", str(build)] + MODEL_SOURCES, work / "logic_build.log", "Verilator build")
    return step([str(build / "Vtb_kunar_logic")] + plusargs(), work / "logic_bench.log",
                "logic bench")


def run_reset_test(work):
    image = work / "logic_reset.vvp"
    step(["iverilog", "-g2012", "-o", str(image)] + RESET_SOURCES,
         work / "logic_reset_build.log", "Icarus build")
    return step(["vvp", "-n", str(image)], work / "logic_reset.log", "reset test")


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the model and reset test")
    parser.add_argument("--work", help="build folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    work = args.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("logic_bench: no --work folder and no SIGNOFF_DIR", file=sys.stderr)
        return 1
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        model_text = run_model_bench(work)
        model = read_model_bench(model_text)
        reset_text = run_reset_test(work)
        reset = read_reset_test(reset_text)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in (model_text + reset_text).splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)

    print(f"samples = {model['samples']}")
    print(f"corrected_decisions = {model['corrected_decisions']}")
    print(f"checks = {model['checks']}")
    print(f"failures = {model['failures']}")
    print(f"reset_checks = {reset['checks']}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
