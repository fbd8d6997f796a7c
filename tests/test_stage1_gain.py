# ============================================================================
# test_stage1_gain.py   stage-1 gain error measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import stage1_gain  # noqa: E402


def residues(gain=2.0, offset=0.0, late=None):
    values = {}
    for sample, vin in ((9, 0.78), (10, -0.78), (11, 0.78), (12, -0.78)):
        decision = 1 if vin > 0 else -1
        values[f"vin{sample}"] = vin
        values[f"r{sample}"] = gain * vin - decision * 0.8 * gain / 2 + offset
    for delay in (60, 70, 80):
        scale = late.get(delay, 1.0) if late else 1.0
        values[f"r9_{delay}"] = values["r9"] * scale
        values[f"r10_{delay}"] = values["r10"] * scale
    values.update({"d9h": 1.8, "d9l": 1.8, "d10h": 0.0, "d10l": 0.0})
    return values


def test_ideal_stage_reads_zero():
    result = stage1_gain.measure(residues(), 1.8)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_known_gain_error_and_sign():
    # a stage gain of 1.99 instead of 2 is 0.5 % short
    result = stage1_gain.measure(residues(gain=1.99), 1.8)
    assert result["gain_error_a_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)
    result = stage1_gain.measure(residues(gain=2.01), 1.8)
    assert result["gain_error_a_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)


def test_offset_cancels():
    result = stage1_gain.measure(residues(offset=0.02), 1.8)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_worst_pair_in_both_orders():
    values = residues()
    values["r11"] *= 0.99
    assert stage1_gain.measure(values, 1.8)["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)
    values = residues()
    values["r9"] *= 0.99
    assert stage1_gain.measure(values, 1.8)["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)


def test_partway_errors():
    result = stage1_gain.measure(residues(late={60: 0.98}), 1.8)
    assert result["error_60ns_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result["error_80ns_pct"] == pytest.approx(0.0, abs=1e-9)


def test_wrong_decision_fails():
    values = residues()
    values["d10l"] = 1.8
    with pytest.raises(stage1_gain.MeasureError):
        stage1_gain.measure(values, 1.8)


def write(values, path):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


def test_command_reads_file(tmp_path):
    path = tmp_path / "residues.txt"
    write(residues(gain=1.99), path)
    run = subprocess.run([sys.executable, str(ROOT / "scripts/stage1_gain.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "gain_error_pct = 0.5000" in run.stdout


def test_missing_and_garbled_files_fail(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/stage1_gain.py"), str(tmp_path / "none")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "gain_error_pct" not in run.stdout
    path = tmp_path / "residues.txt"
    values = residues()
    del values["r12"]
    write(values, path)
    run = subprocess.run([sys.executable, str(ROOT / "scripts/stage1_gain.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    path.write_text("r9 = 0.76\nnonsense\n")
    with pytest.raises(stage1_gain.MeasureError):
        stage1_gain.read_values(path)
