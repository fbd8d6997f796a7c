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


# first-stage loop: one pole in the right half-plane, negative mid-band ratio
VG_GAIN = 80.0
VG_UNSTABLE_POLE = 100e3
VG_POLE = 40e6


def two_pole(frequency, sign=1.0):
    s = 2j * np.pi * frequency
    return sign * DC_GAIN / ((1 + s / (2 * np.pi * POLE_1)) * (1 + s / (2 * np.pi * POLE_2)))


def unstable_pole(frequency, pole=VG_POLE):
    s = 2j * np.pi * frequency
    return VG_GAIN / ((s / (2 * np.pi * VG_UNSTABLE_POLE) - 1) * (1 + s / (2 * np.pi * pole)))


def unstable_pole_margin(pole=VG_POLE):
    # the crossing by bisection, then 180 + phase from -180 at DC
    low, high = VG_UNSTABLE_POLE, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(unstable_pole(np.array([middle]), pole)[0]) > 1:
            low = middle
        else:
            high = middle
    phase = -180 + math.degrees(math.atan(low / VG_UNSTABLE_POLE) - math.atan(low / pole))
    return 180 + phase, low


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


def write_loops(directory, frequency, diff, cm, vg):
    for name, ratio in (("loop_diff.dat", diff), ("loop_cm.dat", cm), ("loop_vg.dat", vg)):
        if ratio is not None:
            write(directory / name, frequency, ratio)


def test_two_pole_margin(tmp_path, frequency):
    write_loops(tmp_path, frequency, two_pole(frequency), two_pole(frequency) / 10,
                unstable_pole(frequency))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    margin, crossing = expected_margin()
    assert abs(values["pm_deg"] - margin) < 1.0
    assert abs(values["ugf_mhz"] - crossing / 1e6) < 0.03 * crossing / 1e6
    assert abs(values["dc_return_db"] - 20 * math.log10(DC_GAIN)) < 0.1
    # a tenth of the gain crosses lower, with more margin
    assert values["cm_pm_deg"] > values["pm_deg"] + 10
    margin, crossing = unstable_pole_margin()
    assert abs(values["vg_pm_deg"] - margin) < 1.0
    assert abs(values["vg_ugf_mhz"] - crossing / 1e6) < 0.03 * crossing / 1e6
    assert abs(values["vg_dc_return_db"] - 20 * math.log10(VG_GAIN)) < 0.1


def test_swapped_sign_fails(tmp_path, frequency):
    write_loops(tmp_path, frequency, two_pole(frequency, -1.0), two_pole(frequency),
                unstable_pole(frequency))
    values = figures(run(tmp_path).stdout)
    assert values["pm_deg"] == loop_margin.FAILING_MARGIN
    assert abs(values["cm_pm_deg"] - expected_margin()[0]) < 1.0


def test_unstable_pole_needs_its_turn(frequency):
    # the first-stage loop is stable only with one counter-clockwise turn of 1 + T
    ratio = unstable_pole(frequency)
    assert loop_margin.encirclements(ratio) == 1
    assert loop_margin.margin(frequency, ratio, 0)[0] == loop_margin.FAILING_MARGIN
    assert loop_margin.margin(frequency, ratio, 1)[0] > 45
    # a plain negative-feedback loop where one unstable pole is expected
    assert loop_margin.margin(frequency, two_pole(frequency), 1)[0] == loop_margin.FAILING_MARGIN
    # the same loop with its sign swapped turns the other way
    assert loop_margin.encirclements(two_pole(frequency, -1.0)) == -1


def test_unstable_pole_margin_falls_with_a_low_second_pole(tmp_path, frequency):
    write_loops(tmp_path, frequency, two_pole(frequency), two_pole(frequency),
                unstable_pole(frequency, 4e6))
    values = figures(run(tmp_path).stdout)
    margin, _ = unstable_pole_margin(4e6)
    assert abs(values["vg_pm_deg"] - margin) < 1.0
    assert margin < unstable_pole_margin()[0] - 30


def test_vg_loop_of_positive_sign_fails(tmp_path, frequency):
    write_loops(tmp_path, frequency, two_pole(frequency), two_pole(frequency),
                two_pole(frequency, -1.0))
    values = figures(run(tmp_path).stdout)
    assert values["vg_pm_deg"] == loop_margin.FAILING_MARGIN
    assert values["pm_deg"] > 45


def test_sweep_starting_off_the_axis_fails(tmp_path):
    frequency = np.logspace(4, 10, 121)
    write_loops(tmp_path, frequency, two_pole(frequency), two_pole(frequency),
                unstable_pole(frequency))
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_crossing_fails(tmp_path, frequency):
    write_loops(tmp_path, frequency, two_pole(frequency) / (10 * DC_GAIN), two_pole(frequency),
                unstable_pole(frequency))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in result.stdout


def test_missing_file_fails(tmp_path, frequency):
    write_loops(tmp_path, frequency, two_pole(frequency), two_pole(frequency), None)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "vg_pm_deg" not in result.stdout
    write_loops(tmp_path, frequency, None, None, unstable_pole(frequency))
    (tmp_path / "loop_cm.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cm_pm_deg" not in result.stdout


def test_garbled_file_fails(tmp_path, frequency):
    write_loops(tmp_path, frequency, two_pole(frequency), None, unstable_pole(frequency))
    (tmp_path / "loop_cm.dat").write_text("1e3 0.5\nnot a number\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
