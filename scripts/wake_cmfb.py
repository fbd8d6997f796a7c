# ============================================================================
# wake_cmfb.py   wake-up code and output common modes after a forced CMFB
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_dc  # noqa: E402
import measurement  # noqa: E402
import staircase  # noqa: E402

RESIDUES = adc_dc.RESIDUES
COLUMNS = adc_dc.COLUMNS + RESIDUES

# samples after the wake sample that count as settled
SETTLED_AFTER = 3


def measure(waves, vdd, fclk=staircase.FCLK):
    wake_sample = staircase.wake_sample(fclk)
    settled_sample = wake_sample + SETTLED_AFTER
    wake = adc_dc.code_of_sample(waves, wake_sample, vdd, fclk)
    settled = adc_dc.code_of_sample(waves, settled_sample, vdd, fclk)
    errors = []
    for stage in range(1, adc_dc.STAGES + 1):
        first = adc_dc.common_mode(waves, stage, adc_dc.end_of_amplify(wake_sample, stage, fclk))
        final = adc_dc.common_mode(waves, stage, adc_dc.end_of_amplify(settled_sample, stage, fclk))
        errors.append(1e3 * (first - final))
    worst = int(np.argmax(np.abs(errors)))
    return {
        "wake_code": wake,
        "settled_code": settled,
        "wakeup_error_lsb": float(abs(wake - settled)),
        "cm_errors_mv": errors,
        "cm_error_mv": float(abs(errors[worst])),
        "cm_worst_stage": worst + 1,
    }


def report(result):
    return ["cm_errors_mv: " + " ".join(f"{error:.1f}" for error in result["cm_errors_mv"]),
            f"wake_code = {result['wake_code']}",
            f"settled_code = {result['settled_code']}",
            f"wakeup_error_lsb = {result['wakeup_error_lsb']:.3f}",
            f"cm_error_mv = {result['cm_error_mv']:.2f}",
            f"cm_worst_stage = {result['cm_worst_stage']}"]


def main(argv):
    return measurement.run(argv, "wake_cmfb.txt",
                           lambda path, vdd: measure(adc_dc.read_waveforms(path, COLUMNS), vdd,
                                                     adc_dc.bench_clock()), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
