# ============================================================================
# test_redundancy.py   redundancy measurement on synthetic waveforms
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import adc_dc  # noqa: E402
import redundancy  # noqa: E402
import staircase  # noqa: E402
from test_adc_dc import VDD, ideal_code, synthetic, write  # noqa: E402

SHORT = staircase.REDUNDANCY


def test_short_list_holds_both_extremes_and_both_move_zones():
    volts = SHORT.levels
    assert min(SHORT.level_codes) <= 3 and max(SHORT.level_codes) >= 252
    # stage-1 inputs between the nominal and the moved thresholds, for both signs
    for low, high in ((0.2, 0.35), (-0.2, -0.05), (0.05, 0.2), (-0.35, -0.2)):
        assert any(low < v < high for v in volts)


def test_ideal_converter_reads_zero():
    result = redundancy.measure(synthetic(schedule=SHORT), VDD, SHORT)
    assert result["codes"] == list(SHORT.level_codes)
    assert result["code_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["ideal_error_lsb"] == 0.0


def test_wrong_code_in_the_middle_reads_its_error_both_signs():
    for shift in (+5, -5):
        waves = synthetic(lambda v: ideal_code(v) + (shift if abs(v - SHORT.levels[6]) < 1e-9 else 0),
                          schedule=SHORT)
        result = redundancy.measure(waves, VDD, SHORT)
        assert result["code_error_lsb"] == pytest.approx(5.0, abs=0.2)
        assert result["ideal_error_lsb"] == 5.0


def test_command_needs_its_schedule_and_its_file(tmp_path):
    path = tmp_path / "redundancy.txt"
    write(synthetic(schedule=SHORT), path)
    script = str(ROOT / "scripts/redundancy.py")
    run = subprocess.run([sys.executable, script, "short", str(path)], capture_output=True, text=True)
    assert run.returncode == 0 and "code_error_lsb = 0.000" in run.stdout
    run = subprocess.run([sys.executable, script, "full", str(path)], capture_output=True, text=True)
    assert run.returncode != 0 and "code_error_lsb" not in run.stdout
    run = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    run = subprocess.run([sys.executable, script, "short", str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def with_stage6(waves, residue_of_sample):
    """Stage-6 residue held over each sample's amplify phase, zero elsewhere."""
    times = waves["time"]
    residue = np.zeros_like(times)
    for sample in SHORT.level_samples():
        end = adc_dc.end_of_amplify(sample, adc_dc.STAGES) + 5e-9
        residue[(times > end - staircase.PERIOD / 2) & (times <= end)] = residue_of_sample(sample)
    waves["v(xadc.r6p)"] = 0.9 + residue / 2
    waves["v(xadc.r6n)"] = 0.9 - residue / 2
    return waves


def test_stage6_residue_extremes_in_both_orders():
    first = SHORT.level_samples()[0]
    last = SHORT.level_samples()[-1]
    low_first = with_stage6(synthetic(schedule=SHORT),
                            lambda s: -0.6 if s == first else (0.5 if s == last else 0.1))
    result = redundancy.measure(low_first, VDD, SHORT)
    assert result["stage6_residue_min_mv"] == pytest.approx(-600.0, abs=0.1)
    assert result["stage6_residue_max_mv"] == pytest.approx(500.0, abs=0.1)
    assert result["stage6_residues_mv"][0] == pytest.approx(-600.0, abs=0.1)
    high_first = with_stage6(synthetic(schedule=SHORT),
                             lambda s: 0.6 if s == first else (-0.5 if s == last else -0.1))
    result = redundancy.measure(high_first, VDD, SHORT)
    assert result["stage6_residue_max_mv"] == pytest.approx(600.0, abs=0.1)
    assert result["stage6_residue_min_mv"] == pytest.approx(-500.0, abs=0.1)


def test_stage6_residue_read_before_the_flash_edge():
    # a residue that collapses at the flash edge reads its held value
    waves = with_stage6(synthetic(schedule=SHORT), lambda s: -0.55)
    result = redundancy.measure(waves, VDD, SHORT)
    assert result["stage6_residue_min_mv"] == pytest.approx(-550.0, abs=0.1)
    assert result["stage6_residue_max_mv"] == pytest.approx(-550.0, abs=0.1)
