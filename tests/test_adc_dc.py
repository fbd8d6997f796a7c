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


def synthetic(code_of=ideal_code, gain=1.0):
    times = np.arange(0.0, staircase.stop_time(), 1e-9)
    inputs = staircase.sample_inputs()
    vin = np.full_like(times, staircase.WAKE_VOLTS)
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
    return waves


def write(waves, path):
    rows = np.column_stack([waves[name] for name in adc_dc.COLUMNS])
    lines = [" ".join(adc_dc.COLUMNS)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_converter_reads_zero():
    result = adc_dc.measure(synthetic(), VDD)
    assert result["codes"] == [8 + 16 * index for index in range(16)]
    assert result["code_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["wakeup_error_lsb"] == 0.0
    assert result["endpoint_gain"] == pytest.approx(1.0, abs=1e-3)


def test_bump_of_two_codes_reads_two():
    bumped = staircase.LEVEL_VOLTS[5]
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
        wake = staircase.WAKE_VOLTS
        waves = synthetic()
        # replace the wake sample's code only
        code = ideal_code(wake) + shift
        start = (staircase.WAKE_SAMPLE + staircase.LATENCY) * staircase.PERIOD + 1e-9
        stop = start + staircase.PERIOD
        window = (waves["time"] > start) & (waves["time"] <= stop)
        for bit, name in enumerate(adc_dc.BITS):
            waves[name][window] = VDD * ((code >> (7 - bit)) & 1)
        assert adc_dc.measure(waves, VDD)["wakeup_error_lsb"] == 3.0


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
