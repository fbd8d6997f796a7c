# ============================================================================
# sampling_hd3.py   distortion of the charge held at each sampling instant
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measurement  # noqa: E402
import spectrum  # noqa: E402
from measurement import MeasureError  # noqa: E402

SAMPLES = 64
CYCLES = 31
SKIPPED = 6
COLUMNS = ["time", "v(held)", "v(p1e)"]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    if lines[0].split() != COLUMNS:
        raise MeasureError(f"unexpected columns in {path}: {lines[0]!r}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"garbled line in {path}") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise MeasureError(f"too little data in {path}")
    return data[:, 0], data[:, 1], data[:, 2]


def held_samples(time, held, phase, vdd):
    """Held voltage at each falling crossing of the early sampling phase."""
    high = phase > vdd / 2
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(falls) < SKIPPED + SAMPLES:
        raise MeasureError(f"only {len(falls)} sampling edges, {SKIPPED + SAMPLES} needed")
    values = []
    for index in falls[SKIPPED:SKIPPED + SAMPLES]:
        fraction = (phase[index] - vdd / 2) / (phase[index] - phase[index + 1])
        values.append(held[index] + fraction * (held[index + 1] - held[index]))
    return np.array(values)


def measure(path, vdd):
    samples = held_samples(*read(path), vdd)
    return {"held_peak_v": float(np.max(np.abs(samples))),
            "hd2_dbc": spectrum.harmonic_dbc(samples, CYCLES, 2),
            "hd3_dbc": spectrum.harmonic_dbc(samples, CYCLES, 3),
            "sndr_db": spectrum.sndr_db(samples, CYCLES)}


def main(argv):
    return measurement.run(argv, "sampling_hd3.txt", measure,
                           lambda result: [f"{name} = {value:.4f}" for name, value in result.items()])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
