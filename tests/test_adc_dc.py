# ============================================================================
# test_adc_dc.py   adc_dc measurement on synthetic waveforms
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import adc_dc  # noqa: E402
import staircase  # noqa: E402

VDD = 1.8


def ideal_code(volts):
    return min(255, max(0, math.floor((volts + 0.8) / staircase.LSB)))


def synthetic(code_of=ideal_code, gain=1.0, schedule=staircase.STAIRCASE, cm_of=None):
    """Waveforms of a converter; cm_of(stage, time) gives each stage's output common mode."""
    times = np.arange(0.0, schedule.stop_time(), 1e-9)
    inputs = schedule.sample_inputs()
    vin = np.full_like(times, schedule.wake_volts)
    bits = np.zeros((8, len(times)))
    for sample, volts in sorted(inputs.items()):
        vin[times > (sample - 1) * staircase.PERIOD + staircase.STEP_DELAY] = volts
        code = code_of(volts * gain)
        start = (sample + staircase.LATENCY) * staircase.PERIOD + 1e-9
        for bit in range(8):
            bits[bit, times > start] = VDD * ((code >> (7 - bit)) & 1)
    waves = {"time": times, "v(vinp)": 0.9 + vin / 2, "v(vinn)": 0.9 - vin / 2,
             "v(valid)": np.full_like(times, VDD)}
    for bit, name in enumerate(adc_dc.BITS):
        waves[name] = bits[bit]
    for stage in range(1, adc_dc.STAGES + 1):
        common = cm_of(stage, times) if cm_of else np.full_like(times, 0.9)
        waves[f"v(xadc.r{stage}p)"] = common + 0.2
        waves[f"v(xadc.r{stage}n)"] = common - 0.2
    return waves


COLUMNS = adc_dc.COLUMNS + adc_dc.RESIDUES


def write(waves, path, columns=COLUMNS):
    rows = np.column_stack([waves[name] for name in columns])
    lines = [" ".join(columns)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_converter_reads_zero():
    result = adc_dc.measure(synthetic(), VDD)
    assert result["codes"] == [8 + 16 * index for index in range(16)]
    assert result["code_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["wakeup_error_lsb"] == 0.0
    assert result["endpoint_gain"] == pytest.approx(1.0, abs=1e-3)


def test_bump_of_two_codes_reads_two():
    bumped = staircase.STAIRCASE.levels[5]
    result = adc_dc.measure(synthetic(lambda v: ideal_code(v) + (2 if v == bumped else 0)), VDD)
    assert result["code_error_lsb"] == pytest.approx(2.0, abs=1e-9)


def test_gain_error_is_removed_by_the_endpoint_line():
    result = adc_dc.measure(synthetic(gain=0.97), VDD)
    assert result["code_error_lsb"] <= 1.0
    assert result["endpoint_gain"] == pytest.approx(0.97, abs=0.01)


def test_inverted_converter_fails():
    result = adc_dc.measure(synthetic(lambda v: 255 - ideal_code(v)), VDD)
    assert result["code_error_lsb"] > 100


def test_wake_error_in_both_directions():
    for shift in (+3, -3):
        wake = staircase.STAIRCASE.wake_volts
        waves = synthetic()
        # replace the wake sample's code only
        code = ideal_code(wake) + shift
        start = (staircase.WAKE_SAMPLE + staircase.LATENCY) * staircase.PERIOD + 1e-9
        stop = start + staircase.PERIOD
        window = (waves["time"] > start) & (waves["time"] <= stop)
        for bit, name in enumerate(adc_dc.BITS):
            waves[name][window] = VDD * ((code >> (7 - bit)) & 1)
        assert adc_dc.measure(waves, VDD)["wakeup_error_lsb"] == 3.0


def test_wake_sample_is_near_full_scale():
    # stage-1 residue 2 Vin - Vref of at least 0.75 V
    assert 2 * staircase.STAIRCASE.wake_volts - 0.8 > 0.75
    assert staircase.STAIRCASE.sample_inputs()[staircase.WAKE_SAMPLE] == staircase.STAIRCASE.wake_volts


def test_common_mode_level_worst_stage_in_both_orders():
    low_two = adc_dc.measure(synthetic(cm_of=lambda stage, t: np.full_like(t, 0.9 - 0.1 * (stage == 2)
                                                                            + 0.02 * (stage == 5))), VDD)
    assert low_two["cm_level_error_mv"] == pytest.approx(100.0, abs=1e-6)
    assert low_two["cm_level_stage"] == 2
    assert low_two["cm_levels_mv"][4] == pytest.approx(20.0, abs=1e-6)
    high_five = adc_dc.measure(synthetic(cm_of=lambda stage, t: np.full_like(t, 0.9 - 0.02 * (stage == 2)
                                                                              + 0.1 * (stage == 5))), VDD)
    assert high_five["cm_level_error_mv"] == pytest.approx(100.0, abs=1e-6)
    assert high_five["cm_level_stage"] == 5


def test_common_mode_read_at_the_end_of_amplify_only():
    # a 50 mV dip in the first 80 ns of every half period is not read
    def dip(stage, times):
        return 0.9 - 0.05 * ((times % (staircase.PERIOD / 2)) < 80e-9)
    assert adc_dc.measure(synthetic(cm_of=dip), VDD)["cm_level_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_file_round_trip_and_command(tmp_path):
    path = tmp_path / "adc_dc.txt"
    write(synthetic(), path)
    run = subprocess.run([sys.executable, str(ROOT / "scripts/adc_dc.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "code_error_lsb = 0.000" in run.stdout


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/adc_dc.py"), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "code_error_lsb" not in run.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "adc_dc.txt"
    write(synthetic(), path)
    text = path.read_text().split("\n")
    text[100] = "1.0e-7 nonsense"
    path.write_text("\n".join(text))
    with pytest.raises(adc_dc.MeasureError):
        adc_dc.read_waveforms(path)


def test_undecided_bit_fails():
    waves = synthetic()
    waves["v(q3)"][:] = VDD / 2
    with pytest.raises(adc_dc.MeasureError):
        adc_dc.measure(waves, VDD)
