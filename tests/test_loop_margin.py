# ----------------------------------------------------------------------------
# test_loop_margin.py    tests of the phase-margin post script
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "loop_margin.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_margin  # noqa: E402

DC_GAIN = 3000.0
POLE_1 = 10e3
POLE_2 = 40e6


def two_pole(frequency, sign=1.0):
    s = 2j * np.pi * frequency
    return sign * DC_GAIN / ((1 + s / (2 * np.pi * POLE_1)) * (1 + s / (2 * np.pi * POLE_2)))


def expected_margin():
    # |T| = 1 solved for the crossing, then the two pole phases
    a, b = 1 / POLE_1 ** 2, 1 / POLE_2 ** 2
    root = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - DC_GAIN ** 2))) / (2 * a * b)
    crossing = math.sqrt(root)
    margin = 180 - math.degrees(math.atan(crossing / POLE_1) + math.atan(crossing / POLE_2))
    return margin, crossing


def write(path, frequency, ratio):
    np.savetxt(path, np.column_stack([frequency, ratio.real, ratio.imag]))


def run(directory):
    return subprocess.run([sys.executable, SCRIPT, str(directory)], capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


@pytest.fixture
def frequency():
    return np.logspace(1, 10, 181)


def test_two_pole_margin(tmp_path, frequency):
    write(tmp_path / "loop_diff.dat", frequency, two_pole(frequency))
    write(tmp_path / "loop_cm.dat", frequency, two_pole(frequency) / 10)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    margin, crossing = expected_margin()
    assert abs(values["pm_deg"] - margin) < 1.0
    assert abs(values["ugf_mhz"] - crossing / 1e6) < 0.03 * crossing / 1e6
    assert abs(values["dc_return_db"] - 20 * math.log10(DC_GAIN)) < 0.1
    # a tenth of the gain crosses lower, with more margin
    assert values["cm_pm_deg"] > values["pm_deg"] + 10


def test_swapped_sign_fails(tmp_path, frequency):
    write(tmp_path / "loop_diff.dat", frequency, two_pole(frequency, -1.0))
    write(tmp_path / "loop_cm.dat", frequency, two_pole(frequency))
    values = figures(run(tmp_path).stdout)
    assert values["pm_deg"] == loop_margin.FAILING_MARGIN
    assert abs(values["cm_pm_deg"] - expected_margin()[0]) < 1.0


def test_no_crossing_fails(tmp_path, frequency):
    write(tmp_path / "loop_diff.dat", frequency, two_pole(frequency) / (10 * DC_GAIN))
    write(tmp_path / "loop_cm.dat", frequency, two_pole(frequency))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_missing_file_fails(tmp_path, frequency):
    write(tmp_path / "loop_diff.dat", frequency, two_pole(frequency))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cm_pm_deg" not in result.stdout


def test_garbled_file_fails(tmp_path, frequency):
    write(tmp_path / "loop_diff.dat", frequency, two_pole(frequency))
    (tmp_path / "loop_cm.dat").write_text("1e3 0.5\nnot a number\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
