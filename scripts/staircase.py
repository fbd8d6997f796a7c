# ============================================================================
# staircase.py   input schedules of the whole-converter benches
# ============================================================================
"""Writes the PWL input sources of the adc_dc and redundancy benches."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

LSB = 1.6 / 256
COMMON_MODE = 0.9
EDGE = 0.5e-9
STEP_DELAY = 20e-9
LATENCY = 4

# Corner clock; a row moves it with fclk in its at key
FCLK = 5e6

# the first sample taken 1 us after EN
WAKE_TIME = 1e-6


def period(fclk=FCLK):
    return 1.0 / fclk


def wake_sample(fclk=FCLK):
    """Index of the sampling edge (edge k at k / fclk) that falls 1 us after EN."""
    if not (math.isfinite(fclk) and fclk > 0):
        raise ValueError(f"clock of {fclk} Hz")
    sample = round(WAKE_TIME * fclk)
    if sample < 1 or abs(sample - WAKE_TIME * fclk) > 1e-6:
        raise ValueError(f"no sampling edge of a {fclk} Hz clock falls 1 us after EN")
    return sample


PERIOD = period()
WAKE_SAMPLE = wake_sample()


def code_centre(code):
    return -0.8 + (code + 0.5) * LSB


def clock_time(wake_periods, offset):
    """A deck time wake_periods clock periods plus offset seconds after the wake sample."""
    return f"{{{(WAKE_TIME + offset) * 1e9:.3f}n + {wake_periods:g}/fclk}}"


@dataclass(frozen=True)
class Schedule:
    """Wake level up to the wake sample, one level a sample, then the wake level again."""

    level_codes: tuple
    wake_code: int

    @property
    def levels(self):
        return [code_centre(code) for code in self.level_codes]

    @property
    def wake_volts(self):
        return code_centre(self.wake_code)

    def level_samples(self, fclk=FCLK):
        first = wake_sample(fclk) + 1
        return range(first, first + len(self.level_codes))

    def settled_sample(self, fclk=FCLK):
        return wake_sample(fclk) + 1 + len(self.level_codes)

    def sample_inputs(self, fclk=FCLK):
        """Differential input held for each sampling edge k (at k / fclk)."""
        inputs = {sample: self.wake_volts for sample in range(1, self.settled_sample(fclk) + 1)}
        inputs.update(zip(self.level_samples(fclk), self.levels))
        return inputs

    def stop_time(self, fclk=FCLK):
        return WAKE_TIME + self.stop_periods() * period(fclk)

    def stop_periods(self):
        return len(self.level_codes) + 1 + LATENCY + 0.75

    def pwl(self, sign):
        """Input source points; each step is STEP_DELAY after the sampling edge ahead of its sample."""
        points = [("0", COMMON_MODE + sign * self.wake_volts / 2)]
        steps = [self.wake_volts] + self.levels + [self.wake_volts]
        for index in range(1, len(steps)):
            if steps[index] == steps[index - 1]:
                continue
            points.append((clock_time(index - 1, STEP_DELAY), COMMON_MODE + sign * steps[index - 1] / 2))
            points.append((clock_time(index - 1, STEP_DELAY + EDGE), COMMON_MODE + sign * steps[index] / 2))
        return " ".join(f"{time} {volts:.6f}" for time, volts in points)

    def deck_lines(self, name):
        return [
            f"* {name}   input sources, written by scripts/staircase.py",
            f"Vinp  vinp_src  0  pwl({self.pwl(+1)})",
            f"Vinn  vinn_src  0  pwl({self.pwl(-1)})",
            f".tran 0.5n {clock_time(self.stop_periods(), 0.0)} 0 {MAX_STEP * 1e9:.1f}n",
            "",
        ]


# Step bound of the converter decks: the error control sets the step on
# every edge, and the bound only limits it where the circuit is settled.
MAX_STEP = 5e-9

# 16 levels in the middle of codes 8, 24, ... 248, after a wake-up sample
# near full scale, where the stage-1 residue is largest
STAIRCASE = Schedule(level_codes=tuple(8 + 16 * index for index in range(16)), wake_code=252)

# Inputs between the nominal and the moved thresholds of stage 1 for both
# signs of the move, and the two extremes
REDUNDANCY = Schedule(level_codes=(3, 80, 100, 115, 150, 170, 180, 252), wake_code=128)

# The whole staircase and the extremes, for the recorded run
REDUNDANCY_FULL = Schedule(level_codes=(3,) + STAIRCASE.level_codes + (252,), wake_code=128)

SCHEDULES = {
    "adc_dc_input.inc": STAIRCASE,
    "redundancy_input.inc": REDUNDANCY,
    "redundancy_full_input.inc": REDUNDANCY_FULL,
}


def write(folder):
    for name, schedule in SCHEDULES.items():
        Path(folder, name).write_text("\n".join(schedule.deck_lines(name)))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "benches")
