# ============================================================================
# test_cm_recovery.py   common-mode recovery figure
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cm_recovery  # noqa: E402


def values(errors_mv):
    result = {}
    for stage, error in enumerate(errors_mv, start=1):
        result[f"cm{stage}_before"] = 0.9
        result[f"cm{stage}_after"] = 0.9 + error / 1e3
    return result


def test_worst_stage_in_both_orders_and_sign():
    result = cm_recovery.measure(values([1, -7, 2, 0, 3, 0]))
    assert result["cm_error_mv"] == pytest.approx(7.0)
    assert result["cm_worst_stage"] == 2
    result = cm_recovery.measure(values([7, -1, 2, 0, 3, -9]))
    assert result["cm_error_mv"] == pytest.approx(9.0)
    assert result["cm_worst_stage"] == 6
    assert result["errors_mv"][5] == pytest.approx(-9.0)


def test_command_and_bad_files(tmp_path):
    path = tmp_path / "common_modes.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in values([0, 0, 12, 0, 0, 0]).items()))
    run = subprocess.run([sys.executable, str(ROOT / "scripts/cm_recovery.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "cm_error_mv = 12.000" in run.stdout
    path.write_text("cm1_before = 0.9\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts/cm_recovery.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "cm_error_mv" not in run.stdout
    path.write_text("cm1_before = oops\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts/cm_recovery.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
