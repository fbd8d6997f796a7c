# ============================================================================
# spectrum.py   coherent FFT figures: SNDR and harmonic distortion
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measurement import MeasureError  # noqa: E402


class SpectrumError(MeasureError):
    pass


def signal_bin(samples, cycles):
    """Check that a record of N samples holds a whole, coprime number of cycles."""
    count = len(samples)
    if count < 8 or count & (count - 1):
        raise SpectrumError(f"record of {count} samples is not a power of two")
    if cycles != int(cycles) or not 0 < cycles < count / 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples is not coherent")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles shares a factor with {count} samples")
    return int(cycles)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds a value that is not a number")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    return spectrum


def folded_bin(harmonic_bin, count):
    folded = harmonic_bin % count
    return count - folded if folded > count // 2 else folded


def harmonic_dbc(samples, cycles, order):
    """Power of the order-th harmonic against the fundamental, rectangular window."""
    fundamental = signal_bin(samples, cycles)
    spectrum = power_spectrum(samples)
    harmonic = folded_bin(order * fundamental, len(samples))
    if harmonic in (0, fundamental):
        raise SpectrumError(f"harmonic {order} falls on bin {harmonic}")
    return 10 * math.log10(max(spectrum[harmonic], 1e-30) / spectrum[fundamental])


def sndr_db(samples, cycles):
    fundamental = signal_bin(samples, cycles)
    spectrum = power_spectrum(samples)
    signal = spectrum[fundamental]
    rest = spectrum.sum() - signal
    return 10 * math.log10(signal / max(rest, 1e-30))


def sfdr_db(samples, cycles):
    """Fundamental against the largest other bin, harmonic or not."""
    fundamental = signal_bin(samples, cycles)
    spectrum = power_spectrum(samples)
    spurs = np.delete(spectrum[1:], fundamental - 1)
    return 10 * math.log10(spectrum[fundamental] / max(spurs.max(), 1e-30))
