# ============================================================================
# staircase.py   input schedules of the whole-converter benches
# ============================================================================
"""Writes the PWL input sources of the adc_dc and redundancy benches."""

import sys
from dataclasses import dataclass
from pathlib import Path

LSB = 1.6 / 256
PERIOD = 200e-9
COMMON_MODE = 0.9
EDGE = 0.5e-9
STEP_DELAY = 20e-9
LATENCY = 4

# the first sample taken 1 us after EN
WAKE_SAMPLE = 5


def code_centre(code):
    return -0.8 + (code + 0.5) * LSB


@dataclass(frozen=True)
class Schedule:
    """Wake level up to first_sample, one level a sample, then the wake level again."""

    level_codes: tuple
    wake_code: int
    first_sample: int

    @property
    def levels(self):
        return [code_centre(code) for code in self.level_codes]

    @property
    def wake_volts(self):
        return code_centre(self.wake_code)

    @property
    def level_samples(self):
        return range(self.first_sample, self.first_sample + len(self.level_codes))

    @property
    def settled_sample(self):
        return self.first_sample + len(self.level_codes)

    def sample_inputs(self):
        """Differential input held for each sampling edge k (at k * PERIOD)."""
        inputs = {sample: self.wake_volts for sample in range(1, self.settled_sample + 1)}
        inputs.update(zip(self.level_samples, self.levels))
        return inputs

    def stop_time(self):
        return (self.settled_sample + LATENCY + 0.75) * PERIOD

    def pwl(self, sign):
        points = [(0.0, COMMON_MODE + sign * self.wake_volts / 2)]
        previous = self.wake_volts
        for sample, volts in sorted(self.sample_inputs().items()):
            if volts == previous:
                continue
            start = (sample - 1) * PERIOD + STEP_DELAY
            points.append((start, COMMON_MODE + sign * previous / 2))
            points.append((start + EDGE, COMMON_MODE + sign * volts / 2))
            previous = volts
        return " ".join(f"{time * 1e9:.3f}n {volts:.6f}" for time, volts in points)

    def deck_lines(self, name):
        return [
            f"* {name}   input sources, written by scripts/staircase.py",
            f"Vinp  vinp_src  0  pwl({self.pwl(+1)})",
            f"Vinn  vinn_src  0  pwl({self.pwl(-1)})",
            f".tran 0.5n {self.stop_time() * 1e9:.1f}n 0 {MAX_STEP * 1e9:.1f}n",
            "",
        ]


# Step bound of the converter decks: the error control sets the step on
# every edge, and the bound only limits it where the circuit is settled.
MAX_STEP = 5e-9

# 16 levels in the middle of codes 8, 24, ... 248, after a wake-up sample
# near full scale, where the stage-1 residue is largest
STAIRCASE = Schedule(level_codes=tuple(8 + 16 * index for index in range(16)),
                     wake_code=252, first_sample=WAKE_SAMPLE + 1)

# Inputs between the nominal and the moved thresholds of stage 1 for both
# signs of the move, and the two extremes
REDUNDANCY = Schedule(level_codes=(3, 80, 100, 115, 150, 170, 180, 252),
                      wake_code=128, first_sample=WAKE_SAMPLE + 1)

# The whole staircase and the extremes, for the recorded run
REDUNDANCY_FULL = Schedule(level_codes=(3,) + STAIRCASE.level_codes + (252,),
                           wake_code=128, first_sample=WAKE_SAMPLE + 1)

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
