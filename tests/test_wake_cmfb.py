# ============================================================================
# test_wake_cmfb.py   wake-up code and common-mode errors of wake_cmfb
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import adc_dc  # noqa: E402
import staircase  # noqa: E402
import wake_cmfb  # noqa: E402

VDD = 1.8
T = staircase.PERIOD


def waves(codes=None, cm_step=None, fclk=5e6, until=1.65e-6):
    """Converter held at code 180; cm_step maps stage to an error that is gone by until."""
    T = 1 / fclk
    time = np.arange(0.0, 2.6e-6, 0.5e-9)
    result = {"time": time, "v(vinp)": np.full_like(time, 1.064), "v(vinn)": np.full_like(time, 0.736),
              "v(valid)": np.full_like(time, VDD)}
    codes = codes or {}
    for bit, name in enumerate(adc_dc.BITS):
        result[name] = np.zeros_like(time)
    for sample in range(1, int(2.6e-6 * fclk) - staircase.LATENCY):
        code = codes.get(sample, 180)
        window = (time > (sample + staircase.LATENCY) * T) & (time <= (sample + staircase.LATENCY + 1) * T)
        for bit, name in enumerate(adc_dc.BITS):
            result[name][window] = VDD * ((code >> (7 - bit)) & 1)
    for stage in range(1, 7):
        error = (cm_step or {}).get(stage, 0.0) * (time < until)
        result[f"v(xadc.r{stage}p)"] = 0.9 + error + 0.1
        result[f"v(xadc.r{stage}n)"] = 0.9 + error - 0.1
    return result


def test_settled_converter_reads_zero():
    result = wake_cmfb.measure(waves(), VDD)
    assert result["wakeup_error_lsb"] == 0.0
    assert result["cm_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_common_mode_error_and_worst_stage_both_orders():
    result = wake_cmfb.measure(waves(cm_step={2: 0.012, 5: -0.004}), VDD)
    assert result["cm_error_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["cm_worst_stage"] == 2
    result = wake_cmfb.measure(waves(cm_step={2: 0.004, 5: -0.012}), VDD)
    assert result["cm_error_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["cm_worst_stage"] == 5
    assert result["cm_errors_mv"][4] == pytest.approx(-12.0, abs=1e-6)


def test_wake_code_error():
    result = wake_cmfb.measure(waves(codes={staircase.WAKE_SAMPLE: 178}), VDD)
    assert result["wakeup_error_lsb"] == 2.0


def test_ten_msps_wake_sample_and_settled_sample():
    result = wake_cmfb.measure(waves(codes={10: 183}, fclk=10e6), VDD, fclk=10e6)
    assert result["wake_code"] == 183 and result["settled_code"] == 180
    assert result["wakeup_error_lsb"] == 3.0
    assert wake_cmfb.measure(waves(codes={13: 177}, fclk=10e6), VDD, fclk=10e6)["wakeup_error_lsb"] == 3.0
    # the 5 MHz samples of a 10 MHz run are other samples
    assert wake_cmfb.measure(waves(codes={10: 183}, fclk=10e6), VDD)["wakeup_error_lsb"] == 0.0


def test_ten_msps_common_mode_is_read_at_its_own_amplify_ends():
    # gone by 1.3 us: after the wake sample's last amplify at 10 MHz, before the settled sample's
    result = wake_cmfb.measure(waves(cm_step={3: 0.015}, fclk=10e6, until=1.3e-6), VDD, fclk=10e6)
    assert result["cm_error_mv"] == pytest.approx(15.0, abs=1e-6) and result["cm_worst_stage"] == 3


def test_missing_column_and_file_fail(tmp_path):
    data = waves()
    names = adc_dc.COLUMNS + adc_dc.RESIDUES[:-1]
    path = tmp_path / "wake_cmfb.txt"
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows))
    run = subprocess.run([sys.executable, str(ROOT / "scripts/wake_cmfb.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "cm_error_mv" not in run.stdout
    run = subprocess.run([sys.executable, str(ROOT / "scripts/wake_cmfb.py"), str(tmp_path / "none")],
                         capture_output=True, text=True)
    assert run.returncode != 0
