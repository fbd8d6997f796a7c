# ============================================================================
# stage_gain.py   residue gain error and DAC step of one MDAC stage
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measurement  # noqa: E402
from measurement import MeasureError  # noqa: E402

VREF = 0.8
SAMPLES = range(9, 17)
PARTWAY_NS = (60, 70, 80)

# Decision of each sample of benches/stage_gain_input.inc
DECISIONS = {9: 1, 10: -1, 11: 1, 12: -1, 13: 0, 14: 1, 15: 0, 16: -1}

NAMES = ["vref"] + [f"{prefix}{sample}" for sample in SAMPLES
                    for prefix in ("vin", "r", "dh", "dl", "r60_", "r70_", "r80_")]


def read_values(path):
    return measurement.read_values(path, NAMES)


def pair_error_pct(vin_positive, vin_negative, residue_positive, residue_negative):
    """Gain error of a +1 and a -1 decision pair; the difference removes offset."""
    ideal = 2 * (vin_positive - vin_negative) - 2 * VREF
    return 100 * (1 - (residue_positive - residue_negative) / ideal)


def check_decisions(values, vdd):
    high = vdd / 2
    for sample, decision in DECISIONS.items():
        read = int(values[f"dh{sample}"] > high) + int(values[f"dl{sample}"] > high) - 1
        if read != decision:
            raise MeasureError(f"sample {sample} decided {read:+d}, not {decision:+d}")


def dac_steps_pct(values):
    """Errors of the residue's jump across +Vref/4 and -Vref/4 against Vref.

    The input gain comes from the two d = 0 samples, so that the part of each
    jump that the input's own 0.1 V makes is taken out at the stage's real gain.
    """
    vin = {sample: values[f"vin{sample}"] for sample in SAMPLES}
    residue = {sample: values[f"r{sample}"] for sample in SAMPLES}
    if vin[13] - vin[15] <= 0:
        raise MeasureError("the d = 0 inputs are not apart")
    gain = (residue[13] - residue[15]) / (vin[13] - vin[15])
    step_high = residue[13] - residue[14] + gain * (vin[14] - vin[13])
    step_low = residue[16] - residue[15] + gain * (vin[15] - vin[16])
    vref = values["vref"]
    return gain, 100 * (1 - step_high / vref), 100 * (1 - step_low / vref)


def measure(values, vdd):
    check_decisions(values, vdd)
    first = pair_error_pct(values["vin9"], values["vin10"], values["r9"], values["r10"])
    second = pair_error_pct(values["vin11"], values["vin12"], values["r11"], values["r12"])
    gain, step_high, step_low = dac_steps_pct(values)
    result = {"gain_error_a_pct": first, "gain_error_b_pct": second,
              "gain_error_pct": max(abs(first), abs(second)),
              "input_gain_error_pct": 100 * (1 - gain / 2),
              "dac_step_high_pct": step_high, "dac_step_low_pct": step_low,
              "dac_step_error_pct": max(abs(step_high), abs(step_low))}
    result["stage_error_pct"] = max(result["gain_error_pct"], result["dac_step_error_pct"])
    for delay in PARTWAY_NS:
        result[f"error_{delay}ns_pct"] = pair_error_pct(
            values["vin9"], values["vin10"], values[f"r{delay}_9"], values[f"r{delay}_10"])
    return result


def main(argv):
    return measurement.run(argv, "residues.txt",
                           lambda path, vdd: measure(read_values(path), vdd),
                           lambda result: [f"{name} = {value:.4f}" for name, value in result.items()])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
