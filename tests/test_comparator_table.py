# -----------------------------------------------------------------------------
# test_comparator_table.py   tests of the comparator table measurements
# -----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import comparator_table as table  # noqa: E402


# -----------------------------------------------------------------------------
# Crossing time
# -----------------------------------------------------------------------------

def ramp(t0, slope, time):
    return np.clip((time - t0) * slope, 0.0, 1.8)


def test_crossing_time_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 1001)
    value = ramp(2e-9, 1.8 / 1e-9, time)
    assert table.crossing_time(time, value, 0.9, 0, 10e-9) == pytest.approx(2.5e-9, abs=1e-13)


def test_crossing_time_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.4, 1.4])
    assert table.crossing_time(time, value, 0.9, 0, 2) == pytest.approx(1.5)


def test_crossing_time_tells_the_edges_apart():
    time = np.linspace(0, 10e-9, 1001)
    pulse = ramp(2e-9, 1.8e9, time) - ramp(6e-9, 1.8e9, time)
    assert table.crossing_time(time, pulse, 0.9, 0, 10e-9, rising=True) == pytest.approx(2.5e-9, abs=1e-13)
    assert table.crossing_time(time, pulse, 0.9, 0, 10e-9, rising=False) == pytest.approx(6.5e-9, abs=1e-13)


def test_crossing_time_without_a_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(table.MeasurementError):
        table.crossing_time(time, np.zeros_like(time), 0.9, 0, 1e-9)


def test_crossing_time_outside_the_window_fails():
    time = np.linspace(0, 10e-9, 1001)
    value = ramp(8e-9, 1.8e9, time)
    with pytest.raises(table.MeasurementError):
        table.crossing_time(time, value, 0.9, 0, 5e-9)


# -----------------------------------------------------------------------------
# Decisions and staircase threshold
# -----------------------------------------------------------------------------

def test_decision_reads_both_signs():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, 1.8), np.zeros(2)
    assert table.decision(time, high, low, 0.5, 1.8) == 1
    assert table.decision(time, low, high, 0.5, 1.8) == 0


def test_decision_with_equal_outputs_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(table.MeasurementError):
        table.decision(time, np.full(2, 1.8), np.full(2, 1.8), 0.5, 1.8)


def test_staircase_threshold_of_a_known_comparator():
    levels = np.arange(-10.0, 10.01, 1.0) + 0.25
    decisions = (levels > 3.1).astype(int)
    assert table.staircase_threshold(levels, decisions) == pytest.approx(3.25 - 0.5)


def test_staircase_threshold_keeps_its_sign():
    levels = np.arange(-10.0, 10.01, 1.0) + 0.25
    assert table.staircase_threshold(levels, (levels > -4.1).astype(int)) < 0
    assert table.staircase_threshold(levels, (levels > 4.1).astype(int)) > 0


def test_staircase_threshold_out_of_range_fails():
    levels = np.arange(-5.0, 5.01, 1.0)
    with pytest.raises(table.MeasurementError):
        table.staircase_threshold(levels, np.ones(levels.size, dtype=int))
    with pytest.raises(table.MeasurementError):
        table.staircase_threshold(levels, np.zeros(levels.size, dtype=int))


def test_staircase_threshold_refuses_garbled_input():
    with pytest.raises(table.MeasurementError):
        table.staircase_threshold([0.0, 1.0, 2.0], [0, 1])
    with pytest.raises(table.MeasurementError):
        table.staircase_threshold([2.0, 1.0, 0.0], [0, 1, 1])
    with pytest.raises(table.MeasurementError):
        table.staircase_threshold([0.0, 1.0, 2.0], [0, 2, 1])


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def offset_rows(values, corner="tt", threshold=0.0):
    return [{"corner": corner, "threshold_v": threshold, "mismatch": 1, "instance": k, "offset_mv": v}
            for k, v in enumerate(values)]


def test_summary_sigma_and_worst_of_known_values():
    (row,) = table.summarize(offset_rows([-2.0, 0.0, 2.0, 4.0]))
    assert row["mean_mv"] == pytest.approx(1.0)
    assert row["sigma_mv"] == pytest.approx(np.std([-2.0, 0.0, 2.0, 4.0], ddof=1), abs=1e-3)
    assert row["worst_mv"] == pytest.approx(4.0)


def test_summary_worst_in_both_orders():
    (first,) = table.summarize(offset_rows([-9.0, 1.0, 3.0]))
    (second,) = table.summarize(offset_rows([3.0, 1.0, -9.0]))
    assert first["worst_mv"] == second["worst_mv"] == pytest.approx(-9.0)


# -----------------------------------------------------------------------------
# Raw files
# -----------------------------------------------------------------------------

RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(q)\tvoltage
Values:
 0\t0.000000e+00
\t0.000000e+00
 1\t1.000000e-09
\t9.000000e-01
 2\t2.000000e-09
\t1.800000e+00
"""


def test_raw_file_is_read(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    wave = table.read_ascii_raw(path)
    assert list(wave["v(q)"]) == [0.0, 0.9, 1.8]
    assert wave["time"][-1] == pytest.approx(2e-9)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(table.MeasurementError):
        table.read_ascii_raw(tmp_path / "absent.raw")


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(table.MeasurementError):
        table.read_ascii_raw(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW.replace("9.000000e-01", "nine"))
    with pytest.raises(table.MeasurementError):
        table.read_ascii_raw(path)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch):
    def broken(corner, workdir):
        raise table.MeasurementError("ngspice failed")

    monkeypatch.setattr(table, "delay_table", broken)
    assert table.main(["--corners", "tt", "--skip-offset", "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "delay.csv").exists()
