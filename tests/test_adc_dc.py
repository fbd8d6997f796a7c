# ============================================================================
# test_adc_dc.py   adc_dc measurement on synthetic waveforms
# ============================================================================

import math
import os
import re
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


def synthetic(code_of=ideal_code, gain=1.0, schedule=staircase.STAIRCASE, cm_of=None, fclk=5e6):
    """Waveforms of a converter; cm_of(stage, time) gives each stage's output common mode."""
    period = 1 / fclk
    times = np.arange(0.0, schedule.stop_time(fclk), 1e-9)
    inputs = schedule.sample_inputs(fclk)
    vin = np.full_like(times, schedule.wake_volts)
    bits = np.zeros((8, len(times)))
    for sample, volts in sorted(inputs.items()):
        vin[times > (sample - 1) * period + staircase.STEP_DELAY] = volts
        code = code_of(volts * gain)
        start = (sample + staircase.LATENCY) * period + 1e-9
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


# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

def test_wake_sample_falls_1_us_after_enable():
    assert staircase.wake_sample(5e6) == 5 and staircase.wake_sample(10e6) == 10
    assert list(staircase.STAIRCASE.level_samples(10e6)) == list(range(11, 27))
    assert staircase.STAIRCASE.settled_sample(10e6) == 27
    with pytest.raises(ValueError):
        staircase.wake_sample(3.3e6)


def test_ten_msps_staircase_is_read_at_its_own_clock():
    waves = synthetic(fclk=10e6)
    result = adc_dc.measure(waves, VDD, fclk=10e6)
    assert result["codes"] == [8 + 16 * index for index in range(16)]
    assert result["code_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert result["wake_code"] == 252 and result["wakeup_error_lsb"] == 0.0

    # read at 5 MHz, the run ends before the samples that it looks for
    with pytest.raises(adc_dc.MeasureError):
        adc_dc.measure(waves, VDD, fclk=5e6)


def test_ten_msps_wake_error_in_both_directions():
    for shift in (+2, -2):
        waves = synthetic(fclk=10e6)
        code = 252 + shift
        start = (10 + staircase.LATENCY) * 100e-9 + 1e-9
        window = (waves["time"] > start) & (waves["time"] <= start + 100e-9)
        for bit, name in enumerate(adc_dc.BITS):
            waves[name][window] = VDD * ((code >> (7 - bit)) & 1)
        assert adc_dc.measure(waves, VDD, fclk=10e6)["wakeup_error_lsb"] == 2.0
        assert adc_dc.measure(synthetic(fclk=10e6), VDD, fclk=10e6)["wakeup_error_lsb"] == 0.0


def run_command(path, fclk):
    environment = dict(os.environ, SIGNOFF_FCLK=fclk)
    return subprocess.run([sys.executable, str(ROOT / "scripts/adc_dc.py"), str(path)],
                          capture_output=True, text=True, env=environment)


def test_command_takes_the_clock_from_signoff(tmp_path):
    path = tmp_path / "adc_dc.txt"
    write(synthetic(fclk=10e6), path)
    run = run_command(path, "10000000.0")
    assert run.returncode == 0 and "code_error_lsb = 0.000" in run.stdout
    assert "wake_code = 252" in run.stdout


@pytest.mark.parametrize("fclk", ["ten", "3.3e6", "-5e6", "inf", ""])
def test_command_refuses_an_unusable_clock(tmp_path, fclk):
    path = tmp_path / "adc_dc.txt"
    write(synthetic(), path)
    run = run_command(path, fclk)
    assert run.returncode != 0 and "code_error_lsb" not in run.stdout


# ----------------------------------------------------------------------------
# Deck schedule
# ----------------------------------------------------------------------------

def deck_times(text, fclk):
    """The PWL times and stop time of a schedule's deck lines, evaluated at fclk."""
    def value(token):
        if token.startswith("{"):
            constant, periods = token.strip("{}").split(" + ")
            return float(constant.rstrip("n")) * 1e-9 + float(periods.split("/")[0]) / fclk
        return float(token)
    lines = text.split("\n")
    points = re.findall(r"\{[^}]*\}|\S+", lines[1].split("pwl(")[1].rstrip(")"))
    times = [value(token) for token in points[0::2]]
    return times, value(re.findall(r"\{[^}]*\}", lines[3])[0])


def test_deck_follows_the_clock():
    text = "\n".join(staircase.STAIRCASE.deck_lines("adc_dc_input.inc"))
    times, stop = deck_times(text, 5e6)
    assert times[1:5] == pytest.approx([1020e-9, 1020.5e-9, 1220e-9, 1220.5e-9], abs=1e-15)
    assert times[-1] == pytest.approx(4220.5e-9, abs=1e-15)
    assert stop == pytest.approx(5350e-9, abs=1e-15)

    times, stop = deck_times(text, 10e6)
    assert times[1:5] == pytest.approx([1020e-9, 1020.5e-9, 1120e-9, 1120.5e-9], abs=1e-15)
    assert stop == pytest.approx(3175e-9, abs=1e-15)
    assert staircase.STAIRCASE.stop_time(10e6) == pytest.approx(stop)
