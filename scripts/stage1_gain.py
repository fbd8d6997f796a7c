# ============================================================================
# stage1_gain.py   stage-1 residue gain error from the mdac1_gain residues
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measurement  # noqa: E402
from measurement import MeasureError  # noqa: E402

VREF = 0.8
NAMES = ["vin9", "vin10", "vin11", "vin12", "r9", "r10", "r11", "r12",
         "r9_60", "r10_60", "r9_70", "r10_70", "r9_80", "r10_80",
         "d9h", "d9l", "d10h", "d10l"]


def read_values(path):
    return measurement.read_values(path, NAMES)


def pair_error_pct(vin_positive, vin_negative, residue_positive, residue_negative):
    """Gain error of a +1 and a -1 decision pair; the difference removes offset."""
    ideal = 2 * (vin_positive - vin_negative) - 2 * VREF
    return 100 * (1 - (residue_positive - residue_negative) / ideal)


def measure(values, vdd):
    high = vdd / 2
    if not (values["d9h"] > high and values["d9l"] > high
            and values["d10h"] < high and values["d10l"] < high):
        raise MeasureError("stage-1 decisions are not +1 then -1")
    first = pair_error_pct(values["vin9"], values["vin10"], values["r9"], values["r10"])
    second = pair_error_pct(values["vin11"], values["vin12"], values["r11"], values["r12"])
    result = {"gain_error_a_pct": first, "gain_error_b_pct": second,
              "gain_error_pct": max(abs(first), abs(second))}
    for delay in (60, 70, 80):
        result[f"error_{delay}ns_pct"] = pair_error_pct(
            values["vin9"], values["vin10"], values[f"r9_{delay}"], values[f"r10_{delay}"])
    return result


def main(argv):
    return measurement.run(argv, "residues.txt",
                           lambda path, vdd: measure(read_values(path), vdd),
                           lambda result: [f"{name} = {value:.4f}" for name, value in result.items()])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
