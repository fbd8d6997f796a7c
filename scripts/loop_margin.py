#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_margin.py    phase margins from wrdata return ratios
# ----------------------------------------------------------------------------
"""Print the phase margin, crossover and DC return ratio of each loop.

Reads loop_diff.dat and loop_cm.dat (wrdata of a complex return ratio T, with
the convention closed loop = 1/(1 + T)) from $SIGNOFF_DIR or the directory
given as the argument.
"""

import math
import os
import sys

import numpy as np

# a return ratio of the positive-feedback sign has no margin
FAILING_MARGIN = -180.0

LOOPS = [("loop_diff.dat", "pm_deg", "ugf_mhz", "dc_return_db"),
         ("loop_cm.dat", "cm_pm_deg", "cm_ugf_mhz", "cm_dc_return_db")]


class LoopError(Exception):
    pass


def read(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"{path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] < 3:
        raise LoopError(f"{path}: expected frequency, real and imaginary columns")
    frequency = data[:, 0]
    ratio = data[:, 1] + 1j * data[:, 2]
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(ratio)):
        raise LoopError(f"{path}: values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequencies must rise from above zero")
    return frequency, ratio


def margin(frequency, ratio):
    """Phase margin (deg), unity crossing (Hz) and DC return ratio (dB)."""
    magnitude = np.abs(ratio)
    dc_db = 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or len(below) == 0:
        raise LoopError("no unity crossing of the return ratio")
    k = below[0]

    # log-log interpolation of the first crossing
    x0, x1 = math.log10(frequency[k - 1]), math.log10(frequency[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))

    if ratio[0].real <= 0:
        return FAILING_MARGIN, crossing, dc_db
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * round(phase[0] / 360)
    at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + at_crossing, crossing, dc_db


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("loop_margin: no directory given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    lines = []
    try:
        for name, pm_name, ugf_name, dc_name in LOOPS:
            pm, crossing, dc_db = margin(*read(os.path.join(directory, name)))
            lines += [f"{pm_name} = {pm:.2f}", f"{ugf_name} = {crossing / 1e6:.3f}",
                      f"{dc_name} = {dc_db:.2f}"]
    except LoopError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
