# ============================================================================
# cm_recovery.py   worst output common-mode error after a forced step
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import echoed  # noqa: E402

STAGES = 6
NAMES = [f"cm{stage}_{when}" for stage in range(1, STAGES + 1) for when in ("before", "after")]


def measure(values):
    errors = [1e3 * (values[f"cm{stage}_after"] - values[f"cm{stage}_before"])
              for stage in range(1, STAGES + 1)]
    worst = max(range(STAGES), key=lambda index: abs(errors[index]))
    return {"errors_mv": errors, "cm_error_mv": abs(errors[worst]), "cm_worst_stage": worst + 1}


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "common_modes.txt"
    try:
        result = measure(echoed.read_values(path, NAMES))
    except echoed.MeasureError as error:
        print(f"cm_recovery: {error}", file=sys.stderr)
        return 1
    print("cm_errors_mv: " + " ".join(f"{error:.2f}" for error in result["errors_mv"]))
    print(f"cm_error_mv = {result['cm_error_mv']:.3f}")
    print(f"cm_worst_stage = {result['cm_worst_stage']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
