#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_margin.py    phase margins from wrdata return ratios
# ----------------------------------------------------------------------------
"""Print the phase margin, crossover and DC return ratio of each loop.

Reads loop_diff.dat, loop_cm.dat and loop_vg.dat (wrdata of a complex return
ratio T, with the convention closed loop = 1/(1 + T)) from $SIGNOFF_DIR or the
directory given as the argument.
"""

import math
import os
import sys

import numpy as np

# a loop that the Nyquist test finds unstable has no margin
FAILING_MARGIN = -180.0

# Each loop names its file, its figures and the number of poles in the right
# half-plane of the circuit with that loop broken. The first-stage loop has
# one: with VGL held, the floating summing nodes close a positive loop (output
# common mode, Cf, input pair, first-stage output, second stage), and the
# first stage runs to a rail in a few microseconds.
LOOPS = [("loop_diff.dat", "pm_deg", "ugf_mhz", "dc_return_db", 0),
         ("loop_cm.dat", "cm_pm_deg", "cm_ugf_mhz", "cm_dc_return_db", 0),
         ("loop_vg.dat", "vg_pm_deg", "vg_ugf_mhz", "vg_dc_return_db", 1)]

# 1 + T must start and end this close to the real axis (deg)
AXIS_TOLERANCE = 10.0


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


def wrap(angle):
    return (angle + 180.0) % 360.0 - 180.0


def encirclements(ratio):
    """Counter-clockwise turns of 1 + T about the origin over all frequencies."""
    distance = 1 + ratio
    angle = np.degrees(np.unwrap(np.angle(distance)))
    for end in (angle[0], angle[-1]):
        if abs(wrap(2 * end)) > 2 * AXIS_TOLERANCE:
            raise LoopError("the sweep does not reach the real axis at both ends")
    # positive and mirrored negative frequencies, closed across the axis
    total = 2 * (angle[-1] - angle[0]) + wrap(2 * angle[0]) - wrap(2 * angle[-1])
    return round(total / 360)


def margin(frequency, ratio, unstable_poles=0):
    """Phase margin (deg), unity crossing (Hz) and DC return ratio (dB).

    The closed loop is stable when 1 + T turns about the origin once
    counter-clockwise for each pole of T in the right half-plane.
    """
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

    if encirclements(ratio) != unstable_poles:
        return FAILING_MARGIN, crossing, dc_db

    # phase from 0 deg for a positive DC ratio, from -180 deg for a negative one
    start = 0.0 if ratio[0].real > 0 else -180.0
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    phase -= 360 * round((phase[0] - start) / 360)
    at_crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180 + at_crossing, crossing, dc_db


def main(argv):
    directory = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("loop_margin: no directory given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    lines = []
    try:
        for name, pm_name, ugf_name, dc_name, unstable_poles in LOOPS:
            frequency, ratio = read(os.path.join(directory, name))
            pm, crossing, dc_db = margin(frequency, ratio, unstable_poles)
            lines += [f"{pm_name} = {pm:.2f}", f"{ugf_name} = {crossing / 1e6:.3f}",
                      f"{dc_name} = {dc_db:.2f}"]
    except LoopError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
