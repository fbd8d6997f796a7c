# ============================================================================
# sampling_hd3.py   distortion of the charge held at each sampling instant
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

SAMPLES = 64
CYCLES = 31
SKIPPED = 6
COLUMNS = ["time", "v(held)", "v(p1e)"]


class MeasureError(Exception):
    pass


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


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / "sampling_hd3.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        samples = held_samples(*read(path), vdd)
        hd2 = spectrum.harmonic_dbc(samples, CYCLES, 2)
        hd3 = spectrum.harmonic_dbc(samples, CYCLES, 3)
        sndr = spectrum.sndr_db(samples, CYCLES)
    except (MeasureError, spectrum.SpectrumError) as error:
        print(f"sampling_hd3: {error}", file=sys.stderr)
        return 1
    print(f"held_peak_v = {np.max(np.abs(samples)):.4f}")
    print(f"hd2_dbc = {hd2:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
