# ============================================================================
# cm_recovery.py   output common-mode recovery and settled level
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measurement  # noqa: E402

STAGES = 6
WHEN = ("before", "after", "settled")
NAMES = [f"cm{stage}_{when}" for stage in range(1, STAGES + 1) for when in WHEN]

# CMFB reference of every stage
CM_TARGET = 0.9


def worst(errors):
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return abs(errors[index]), index + 1


def measure(values):
    stages = range(1, STAGES + 1)
    errors = [1e3 * (values[f"cm{stage}_after"] - values[f"cm{stage}_before"]) for stage in stages]
    settled = [1e3 * (values[f"cm{stage}_settled"] - CM_TARGET) for stage in stages]
    error, stage = worst(errors)
    settled_error, settled_stage = worst(settled)
    return {"errors_mv": errors, "cm_error_mv": error, "cm_worst_stage": stage,
            "settled_mv": settled, "cm_settled_error_mv": settled_error,
            "cm_settled_worst_stage": settled_stage}


def report(result):
    return ["cm_errors_mv: " + " ".join(f"{error:.2f}" for error in result["errors_mv"]),
            "cm_settled_mv: " + " ".join(f"{error:.2f}" for error in result["settled_mv"]),
            f"cm_error_mv = {result['cm_error_mv']:.3f}",
            f"cm_worst_stage = {result['cm_worst_stage']}",
            f"cm_settled_error_mv = {result['cm_settled_error_mv']:.3f}",
            f"cm_settled_worst_stage = {result['cm_settled_worst_stage']}"]


def main(argv):
    return measurement.run(argv, "common_modes.txt",
                           lambda path, vdd: measure(measurement.read_values(path, NAMES)), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
