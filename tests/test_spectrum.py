# ============================================================================
# test_spectrum.py   coherent FFT figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spectrum  # noqa: E402


def tone(count, cycles, third=0.0, second=0.0):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    return np.sin(phase) + third * np.sin(3 * phase) + second * np.sin(2 * phase)


def test_third_harmonic_at_known_level():
    # 1e-3 of the fundamental is -60 dBc
    assert spectrum.harmonic_dbc(tone(64, 31, third=1e-3), 31, 3) == pytest.approx(-60.0, abs=0.01)
    assert spectrum.harmonic_dbc(tone(64, 31, third=2e-3), 31, 3) == pytest.approx(-53.98, abs=0.01)


def test_harmonics_are_told_apart():
    samples = tone(64, 31, third=1e-3, second=1e-2)
    assert spectrum.harmonic_dbc(samples, 31, 2) == pytest.approx(-40.0, abs=0.01)
    assert spectrum.harmonic_dbc(samples, 31, 3) == pytest.approx(-60.0, abs=0.01)


def test_ideal_eight_bit_quantizer():
    count, cycles = 4096, 1967
    samples = np.floor(128 * (1 + 0.999 * np.sin(2 * np.pi * cycles * np.arange(count) / count)))
    assert spectrum.sndr_db(samples, cycles) == pytest.approx(49.9, abs=0.3)


def test_non_coherent_records_are_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(tone(64, 31), 30.5, 3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(tone(64, 32), 32, 3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(60, 29), 29)


def test_garbled_record_fails():
    samples = tone(64, 31)
    samples[5] = math.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonic_dbc(samples, 31, 3)


def test_spurious_free_range_in_both_orders():
    assert spectrum.sfdr_db(tone(64, 31, third=1e-3, second=1e-2), 31) == pytest.approx(40.0, abs=0.01)
    assert spectrum.sfdr_db(tone(64, 31, third=1e-2, second=1e-3), 31) == pytest.approx(40.0, abs=0.01)
    assert spectrum.sfdr_db(tone(64, 31, third=2e-3), 31) == pytest.approx(53.98, abs=0.01)
