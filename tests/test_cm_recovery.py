# ============================================================================
# test_cm_recovery.py   common-mode recovery and settled level figures
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cm_recovery.py"
sys.path.insert(0, str(ROOT / "scripts"))
import cm_recovery  # noqa: E402

SETTLED_LIMIT_MV = 30.0


def values(errors_mv, levels=None):
    levels = levels or [0.9] * len(errors_mv)
    result = {}
    for stage, (error, level) in enumerate(zip(errors_mv, levels), start=1):
        result[f"cm{stage}_before"] = level
        result[f"cm{stage}_after"] = level + error / 1e3
        result[f"cm{stage}_settled"] = level
    return result


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def write(path, table):
    path.write_text("".join(f"{name} = {value}\n" for name, value in table.items()))


def test_worst_stage_in_both_orders_and_sign():
    result = cm_recovery.measure(values([1, -7, 2, 0, 3, 0]))
    assert result["cm_error_mv"] == pytest.approx(7.0)
    assert result["cm_worst_stage"] == 2
    result = cm_recovery.measure(values([7, -1, 2, 0, 3, -9]))
    assert result["cm_error_mv"] == pytest.approx(9.0)
    assert result["cm_worst_stage"] == 6
    assert result["errors_mv"][5] == pytest.approx(-9.0)


def test_settled_level_against_the_reference():
    result = cm_recovery.measure(values([0] * 6, [0.887, 0.798, 0.9, 0.91, 0.9, 0.884]))
    assert result["cm_settled_error_mv"] == pytest.approx(102.0)
    assert result["cm_settled_worst_stage"] == 2
    assert result["settled_mv"][1] == pytest.approx(-102.0)
    result = cm_recovery.measure(values([0] * 6, [0.95, 0.9, 0.9, 0.9, 0.9, 0.87]))
    assert result["cm_settled_error_mv"] == pytest.approx(50.0)
    assert result["cm_settled_worst_stage"] == 1


def test_stage_held_high_fails_the_settled_row(tmp_path):
    # stage 4 stays at 1.2 V before, after and long after the force
    table = values([0] * 6)
    for when in cm_recovery.WHEN:
        table[f"cm4_{when}"] = 1.2
    path = tmp_path / "common_modes.txt"
    write(path, table)
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "cm_error_mv = 0.000" in result.stdout
    assert "cm_settled_error_mv = 300.000" in result.stdout
    assert "cm_settled_worst_stage = 4" in result.stdout
    settled = cm_recovery.measure(table)["cm_settled_error_mv"]
    assert settled > SETTLED_LIMIT_MV


def test_command_and_bad_files(tmp_path):
    path = tmp_path / "common_modes.txt"
    write(path, values([0, 0, 12, 0, 0, 0]))
    result = run(path)
    assert result.returncode == 0 and "cm_error_mv = 12.000" in result.stdout
    assert "cm_settled_error_mv = 0.000" in result.stdout
    table = values([0] * 6)
    del table["cm5_settled"]
    write(path, table)
    result = run(path)
    assert result.returncode != 0 and "cm_settled_error_mv" not in result.stdout
    path.write_text("cm1_before = 0.9\n")
    result = run(path)
    assert result.returncode != 0 and "cm_error_mv" not in result.stdout
    path.write_text("cm1_before = oops\n")
    assert run(path).returncode != 0
    assert run(tmp_path / "absent.txt").returncode != 0
