# ============================================================================
# redundancy.py   codes of the converter with moved thresholds
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_dc  # noqa: E402
import measurement  # noqa: E402
import staircase  # noqa: E402

SCHEDULES = {"short": staircase.REDUNDANCY, "full": staircase.REDUNDANCY_FULL}


def measure(waves, vdd, schedule):
    result = adc_dc.measure(waves, vdd, schedule)
    return {name: result[name] for name in ("codes", "code_error_lsb", "ideal_error_lsb", "endpoint_gain")}


def report(result):
    return ["codes: " + " ".join(str(code) for code in result["codes"]),
            f"endpoint_gain = {result['endpoint_gain']:.4f}",
            f"code_error_lsb = {result['code_error_lsb']:.3f}",
            f"ideal_error_lsb = {result['ideal_error_lsb']:.0f}"]


def main(argv):
    if len(argv) < 2 or argv[1] not in SCHEDULES:
        print(f"redundancy: first argument must be one of {', '.join(SCHEDULES)}", file=sys.stderr)
        return 2
    schedule = SCHEDULES[argv[1]]
    columns = adc_dc.COLUMNS + adc_dc.RESIDUES
    return measurement.run([argv[0]] + argv[2:], "redundancy.txt",
                           lambda path, vdd: measure(adc_dc.read_waveforms(path, columns), vdd, schedule),
                           report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
