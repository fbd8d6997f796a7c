# ============================================================================
# cm_recovery.py   worst output common-mode error after a forced step
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measurement  # noqa: E402

STAGES = 6
NAMES = [f"cm{stage}_{when}" for stage in range(1, STAGES + 1) for when in ("before", "after")]


def measure(values):
    errors = [1e3 * (values[f"cm{stage}_after"] - values[f"cm{stage}_before"])
              for stage in range(1, STAGES + 1)]
    worst = max(range(STAGES), key=lambda index: abs(errors[index]))
    return {"errors_mv": errors, "cm_error_mv": abs(errors[worst]), "cm_worst_stage": worst + 1}


def report(result):
    return ["cm_errors_mv: " + " ".join(f"{error:.2f}" for error in result["errors_mv"]),
            f"cm_error_mv = {result['cm_error_mv']:.3f}",
            f"cm_worst_stage = {result['cm_worst_stage']}"]


def main(argv):
    return measurement.run(argv, "common_modes.txt",
                           lambda path, vdd: measure(measurement.read_values(path, NAMES)), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
