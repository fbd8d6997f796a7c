# ============================================================================
# test_stage_gain.py   stage gain error and DAC step measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import stage_gain  # noqa: E402

SCRIPT = str(ROOT / "scripts/stage_gain.py")
INPUTS = {9: 0.78, 10: -0.78, 11: 0.78, 12: -0.78, 13: 0.15, 14: 0.25, 15: -0.15, 16: -0.25}


def residues(input_gain=2.0, step_high=0.8, step_low=0.8, offset=0.0, vref=0.8, late=None):
    """Residues of a linear stage: r = G*vin + offset, less step_high for d = +1,
    plus step_low for d = -1."""
    values = {"vref": vref}
    for sample, vin in INPUTS.items():
        decision = stage_gain.DECISIONS[sample]
        residue = input_gain * vin + offset
        if decision > 0:
            residue -= step_high
        elif decision < 0:
            residue += step_low
        values[f"vin{sample}"] = vin
        values[f"r{sample}"] = residue
        values[f"dh{sample}"] = 1.8 if decision > 0 else 0.0
        values[f"dl{sample}"] = 1.8 if decision >= 0 else 0.0
        for delay in stage_gain.PARTWAY_NS:
            scale = late.get(delay, 1.0) if late else 1.0
            values[f"r{delay}_{sample}"] = residue * scale
    return values


def whole_stage(gain):
    """Every capacitor ratio scaled alike: input gain and both DAC steps."""
    return residues(input_gain=gain, step_high=0.4 * gain, step_low=0.4 * gain)


def test_ideal_stage_reads_zero():
    result = stage_gain.measure(residues(), 1.8)
    for name in ("gain_error_pct", "input_gain_error_pct", "dac_step_error_pct", "stage_error_pct"):
        assert result[name] == pytest.approx(0.0, abs=1e-9)


def test_known_gain_error_and_sign():
    # a stage gain of 1.99 instead of 2 is 0.5 % short
    result = stage_gain.measure(whole_stage(1.99), 1.8)
    assert result["gain_error_a_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["input_gain_error_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["dac_step_high_pct"] == pytest.approx(0.5, abs=1e-6)
    result = stage_gain.measure(whole_stage(2.01), 1.8)
    assert result["gain_error_a_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert result["dac_step_low_pct"] == pytest.approx(-0.5, abs=1e-6)
    assert result["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)


def test_dac_step_known_answer_and_sign():
    # a step 1 % above Vref reads -1 %, one 0.5 % below reads +0.5 %
    result = stage_gain.measure(residues(step_high=0.808, step_low=0.796), 1.8)
    assert result["dac_step_high_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert result["dac_step_low_pct"] == pytest.approx(0.5, abs=1e-6)
    assert result["dac_step_error_pct"] == pytest.approx(1.0, abs=1e-6)


def test_dac_step_worst_in_both_orders():
    result = stage_gain.measure(residues(step_high=0.804, step_low=0.792), 1.8)
    assert result["dac_step_error_pct"] == pytest.approx(1.0, abs=1e-6)
    result = stage_gain.measure(residues(step_high=0.792, step_low=0.804), 1.8)
    assert result["dac_step_error_pct"] == pytest.approx(1.0, abs=1e-6)


def test_dac_step_takes_out_the_real_input_gain():
    # a low input gain alone moves no DAC step
    result = stage_gain.measure(residues(input_gain=1.98), 1.8)
    assert result["input_gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["dac_step_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dac_step_against_the_measured_reference():
    result = stage_gain.measure(residues(step_high=0.792, step_low=0.792, vref=0.792), 1.8)
    assert result["dac_step_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_capacitor_ratio_shows_in_the_step_not_the_pair():
    # Cs/Cf = 1.02: input gain 2.02, steps 1.02 Vref; the pair sees a fraction
    ratio = 1.02
    result = stage_gain.measure(residues(input_gain=1 + ratio, step_high=0.8 * ratio,
                                         step_low=0.8 * ratio), 1.8)
    assert result["dac_step_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result["gain_error_pct"] < 0.1
    assert result["stage_error_pct"] == pytest.approx(2.0, abs=1e-6)


def test_stage_error_is_the_worse_in_both_orders():
    # 8 mV more step at +Vref/4 is 1 %, r11 0.5 % low is a 0.25 % pair error
    values = residues()
    values["r14"] -= 0.008
    values["r11"] *= 0.995
    result = stage_gain.measure(values, 1.8)
    assert result["gain_error_pct"] == pytest.approx(0.25, abs=1e-6)
    assert result["dac_step_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["stage_error_pct"] == pytest.approx(1.0, abs=1e-6)
    values = residues()
    values["r14"] -= 0.002
    values["r11"] *= 0.98
    result = stage_gain.measure(values, 1.8)
    assert result["gain_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["dac_step_error_pct"] == pytest.approx(0.25, abs=1e-6)
    assert result["stage_error_pct"] == pytest.approx(1.0, abs=1e-6)


def test_offset_cancels():
    result = stage_gain.measure(residues(offset=0.02), 1.8)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["dac_step_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_worst_pair_in_both_orders():
    values = residues()
    values["r11"] *= 0.99
    assert stage_gain.measure(values, 1.8)["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)
    values = residues()
    values["r9"] *= 0.99
    assert stage_gain.measure(values, 1.8)["gain_error_pct"] == pytest.approx(0.5, abs=1e-6)


def test_partway_errors():
    result = stage_gain.measure(residues(late={60: 0.98}), 1.8)
    assert result["error_60ns_pct"] == pytest.approx(2.0, abs=1e-6)
    assert result["error_80ns_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("sample,name,level", [(10, "dl", 1.8), (14, "dh", 0.0), (13, "dh", 1.8),
                                               (16, "dl", 1.8)])
def test_wrong_decision_fails(sample, name, level):
    values = residues()
    values[f"{name}{sample}"] = level
    with pytest.raises(stage_gain.MeasureError):
        stage_gain.measure(values, 1.8)


def write(values, path):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in values.items()))


def test_command_reads_file(tmp_path):
    path = tmp_path / "residues.txt"
    write(residues(step_high=0.808), path)
    run = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "dac_step_error_pct = 1.0000" in run.stdout
    assert "stage_error_pct = 1.0000" in run.stdout


def test_missing_and_garbled_files_fail(tmp_path):
    run = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none")], capture_output=True, text=True)
    assert run.returncode != 0 and "gain_error_pct" not in run.stdout
    path = tmp_path / "residues.txt"
    values = residues()
    del values["r16"]
    write(values, path)
    run = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert run.returncode != 0 and "stage_error_pct" not in run.stdout
    path.write_text("r9 = 0.76\nnonsense\n")
    with pytest.raises(stage_gain.MeasureError):
        stage_gain.read_values(path)


def test_failed_measure_line_fails(tmp_path):
    # ngspice echoes a failed measure as a name with no number
    path = tmp_path / "residues.txt"
    write(residues(), path)
    path.write_text(path.read_text().replace("r14 = ", "r14 = \n#", 1))
    run = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    assert run.returncode != 0 and "stage_error_pct" not in run.stdout
