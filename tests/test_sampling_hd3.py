# ============================================================================
# test_sampling_hd3.py   held-sample extraction of the sampling_hd3 bench
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sampling_hd3  # noqa: E402

PERIOD = 200e-9
VDD = 1.8


def waveforms(third=0.0, count=80):
    time = np.arange(0, count * PERIOD, 0.1e-9)
    # 0.5 ns falling edge centred half a period into each cycle
    phase = VDD * np.clip(((PERIOD / 2 - time % PERIOD) / 0.5e-9) + 0.5, 0.0, 1.0)
    tone = 2 * np.pi * 31 / 64 / PERIOD * time
    held = 0.78 * (np.sin(tone) + third * np.sin(3 * tone))
    return time, held, phase


def write(path, time, held, phase):
    rows = "\n".join(f"{t:.6e} {h:.9e} {p:.3e}" for t, h, p in zip(time, held, phase))
    path.write_text(" ".join(sampling_hd3.COLUMNS) + "\n" + rows + "\n")


def test_known_third_harmonic(tmp_path):
    path = tmp_path / "sampling_hd3.txt"
    write(path, *waveforms(third=1e-3))
    run = subprocess.run([sys.executable, str(ROOT / "scripts/sampling_hd3.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    value = float(run.stdout.split("hd3_dbc = ")[1].split()[0])
    assert value == pytest.approx(-60.0, abs=0.05)


def test_samples_are_taken_on_the_falling_edge():
    time, held, phase = waveforms()
    samples = sampling_hd3.held_samples(time, held, phase, VDD)
    assert len(samples) == sampling_hd3.SAMPLES
    first = sampling_hd3.SKIPPED + 1
    expected = 0.78 * np.sin(2 * np.pi * 31 / 64 * (first - 0.5))
    assert samples[0] == pytest.approx(expected, abs=1e-3)


def test_short_record_and_bad_files_fail(tmp_path):
    with pytest.raises(sampling_hd3.MeasureError):
        sampling_hd3.held_samples(*waveforms(count=40), VDD)
    with pytest.raises(sampling_hd3.MeasureError):
        sampling_hd3.read(tmp_path / "none.txt")
    path = tmp_path / "sampling_hd3.txt"
    path.write_text("time v(held) v(p1e)\n1e-9 x 0\n")
    with pytest.raises(sampling_hd3.MeasureError):
        sampling_hd3.read(path)
