# ============================================================================
# staircase.py   input levels and schedule of the adc_dc bench
# ============================================================================
"""Writes benches/adc_dc_input.inc, the PWL sources of the adc_dc staircase."""

import sys
from pathlib import Path

LSB = 1.6 / 256
PERIOD = 200e-9
COMMON_MODE = 0.9
EDGE = 0.5e-9
STEP_DELAY = 20e-9

WAKE_SAMPLE = 5
FIRST_LEVEL_SAMPLE = 7
LEVELS = 16
LATENCY = 4


def code_centre(code):
    return -0.8 + (code + 0.5) * LSB


# Level codes 8, 24, ..., 248 put each input in the middle of a code
LEVEL_VOLTS = [code_centre(8 + 16 * index) for index in range(LEVELS)]
WAKE_VOLTS = code_centre(180)

SETTLED_SAMPLE = FIRST_LEVEL_SAMPLE + LEVELS + 1
LAST_SAMPLE = SETTLED_SAMPLE


def sample_inputs():
    """Differential input held for each sampling edge k (at k * PERIOD)."""
    inputs = {}
    for sample in range(1, LAST_SAMPLE + 1):
        if FIRST_LEVEL_SAMPLE <= sample < FIRST_LEVEL_SAMPLE + LEVELS:
            inputs[sample] = LEVEL_VOLTS[sample - FIRST_LEVEL_SAMPLE]
        else:
            inputs[sample] = WAKE_VOLTS
    return inputs


def stop_time():
    return (LAST_SAMPLE + LATENCY + 0.75) * PERIOD


def pwl(sign):
    points = [(0.0, COMMON_MODE + sign * WAKE_VOLTS / 2)]
    previous = WAKE_VOLTS
    for sample, volts in sorted(sample_inputs().items()):
        if volts == previous:
            continue
        start = (sample - 1) * PERIOD + STEP_DELAY
        points.append((start, COMMON_MODE + sign * previous / 2))
        points.append((start + EDGE, COMMON_MODE + sign * volts / 2))
        previous = volts
    return " ".join(f"{time * 1e9:.3f}n {volts:.6f}" for time, volts in points)


def write(path):
    lines = [
        "* adc_dc_input.inc   staircase sources, written by scripts/staircase.py",
        f"Vinp  vinp_src  0  pwl({pwl(+1)})",
        f"Vinn  vinn_src  0  pwl({pwl(-1)})",
        f".tran 0.5n {stop_time() * 1e9:.1f}n",
        "",
    ]
    Path(path).write_text("\n".join(lines))


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else "benches/adc_dc_input.inc")
