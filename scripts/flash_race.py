# ============================================================================
# flash_race.py   flash count against the held stage-6 residue
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_dc  # noqa: E402
import measurement  # noqa: E402
from measurement import MeasureError  # noqa: E402

COLUMNS = ["time", "v(cko)", "v(r6p)", "v(r6n)", "v(f1)", "v(f2)", "v(f3)",
           "v(cke)", "v(r3p)", "v(r3n)", "v(d4h)", "v(t08)", "v(t10)", "v(p2)"]
FLASH = ["v(f1)", "v(f2)", "v(f3)"]

# flash thresholds on the stage-6 residue, differential volts
THRESHOLDS = (-0.4, 0.0, 0.4)

# levels of the bench's schedule, each decided on one CKO rise at the end
LEVELS = 12

# The residue is read this long before CKO crosses mid-supply, ahead of the
# comparators' own kickback, and the flash a quarter period after.
HOLD_LEAD = 0.25e-9


def read_waveforms(path):
    waves = adc_dc.read_waveforms(path, COLUMNS)
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"time does not increase in {path}")
    return waves


def decided(waves, name, time, vdd):
    level = float(np.interp(time, waves["time"], waves[name]))
    if 0.1 * vdd < level < 0.9 * vdd:
        raise MeasureError(f"{name} undecided at {time * 1e9:.1f} ns: {level:.3f} V")
    return level > 0.5 * vdd


def crossings(times, wave, level, rising_only=False):
    """Times where wave crosses level, in either direction or rising only."""
    above = wave >= level
    change = above[:-1] != above[1:]
    if rising_only:
        change &= above[1:]
    index = np.nonzero(change)[0]
    return times[index] + (level - wave[index]) * (times[index + 1] - times[index]) \
        / (wave[index + 1] - wave[index])


def rising_edges(times, wave, level):
    return crossings(times, wave, level, rising_only=True)


def decision_margin(waves, edges, period, vdd):
    """Shortest time from a flash output settling to stage 6's output short
    closing (P2 rising), over the levels at which some output changes."""
    times = waves["time"]
    shorts = rising_edges(times, waves["v(p2)"], 0.5 * vdd)
    margins = []
    for edge in edges:
        short = [time for time in shorts if edge < time < edge + period / 2]
        if not short:
            raise MeasureError(f"no P2 rise after the CKO rise at {edge * 1e9:.1f} ns")
        settled = [time for name in FLASH for time in crossings(times, waves[name], 0.5 * vdd)
                   if edge < time < edge + period / 2]
        if settled:
            margins.append(short[0] - max(settled))
    return min(margins) if margins else None


def count_of(residue):
    return sum(residue > threshold for threshold in THRESHOLDS)


def flash_count(waves, time, vdd):
    high = [decided(waves, name, time, vdd) for name in FLASH]
    return sum(high), high == sorted(high, reverse=True)


def decided_levels(waves, clock, positive, negative, decision, vdd):
    """(held input, decision) at each of the last LEVELS rises of clock."""
    times = waves["time"]
    edges = rising_edges(times, waves[clock], 0.5 * vdd)
    if len(edges) < LEVELS + 1:
        raise MeasureError(f"{len(edges)} rises of {clock}, at least {LEVELS + 1} needed")
    period = float(np.median(np.diff(edges)))
    edges = [edge for edge in edges if edge + period / 4 <= times[-1]][-LEVELS:]
    if len(edges) < LEVELS:
        raise MeasureError(f"only {len(edges)} levels of {clock} decided within the run")
    signal = waves[positive] - waves[negative]
    return [(edge, float(np.interp(edge - HOLD_LEAD, times, signal)),
             decision(edge + period / 4)) for edge in edges]


def subadc_threshold(waves, vdd):
    """Stage 4's +0.2 V comparator located between the held inputs it decided
    low and high; None where the levels do not bracket it in order."""
    levels = decided_levels(waves, "v(cke)", "v(r3p)", "v(r3n)",
                            lambda time: decided(waves, "v(d4h)", time, vdd), vdd)
    low = [held for _, held, high in levels if not high]
    high = [held for _, held, high in levels if high]
    taps = [float(np.interp(edge - HOLD_LEAD, waves["time"], waves["v(t10)"] - waves["v(t08)"]))
            for edge, _, _ in levels]
    if not low or not high or max(low) >= min(high):
        return None
    threshold = (max(low) + min(high)) / 2
    return {"threshold_mv": 1e3 * threshold, "shift_mv": 1e3 * (threshold - float(np.mean(taps))),
            "resolution_mv": 1e3 * (min(high) - max(low)) / 2}


def measure(waves, vdd):
    levels = []
    for edge, held, (count, thermometer) in decided_levels(
            waves, "v(cko)", "v(r6p)", "v(r6n)", lambda time: flash_count(waves, time, vdd), vdd):
        levels.append({"time": edge, "held": held, "expected": count_of(held),
                       "count": count, "thermometer": thermometer})
    errors = sum(1 for level in levels
                 if level["count"] != level["expected"] or not level["thermometer"])
    distances = [min(abs(level["held"] - threshold) for threshold in THRESHOLDS) for level in levels]
    closest = int(np.argmin(distances))
    period = float(np.median(np.diff([level["time"] for level in levels])))
    margin = decision_margin(waves, [level["time"] for level in levels], period, vdd)
    return {"levels": levels, "count_errors": errors,
            "closest_level_mv": 1e3 * distances[closest], "closest_level": closest + 1,
            "decision_margin_ns": None if margin is None else 1e9 * margin,
            "subadc": subadc_threshold(waves, vdd)}


def report(result):
    lines = []
    for number, level in enumerate(result["levels"], start=1):
        mark = "" if level["count"] == level["expected"] and level["thermometer"] else "  miss"
        lines.append(f"level {number:2d}: {level['time'] * 1e9:8.1f} ns  held {level['held'] * 1e3:8.1f} mV"
                     f"  count {level['count']} of {level['expected']}{mark}")
    lines += [f"count_errors = {result['count_errors']}",
              f"closest_level_mv = {result['closest_level_mv']:.1f}",
              f"closest_level = {result['closest_level']}"]
    if result["decision_margin_ns"] is None:
        lines.append("decision_margin: no flash output changed")
    else:
        lines.append(f"decision_margin_ns = {result['decision_margin_ns']:.2f}")
    subadc = result["subadc"]
    if subadc is None:
        lines.append("subadc_threshold: not bracketed by the stage-3 levels")
    else:
        lines += [f"subadc_threshold_mv = {subadc['threshold_mv']:.1f}",
                  f"subadc_shift_mv = {subadc['shift_mv']:.1f}",
                  f"subadc_resolution_mv = {subadc['resolution_mv']:.1f}"]
    return lines


def main(argv):
    return measurement.run(argv, "flash_race.txt",
                           lambda path, vdd: measure(read_waveforms(path), vdd), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
