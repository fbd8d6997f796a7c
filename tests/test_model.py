# ============================================================================
# test_model.py   runner and measurements of the real-number model
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402
import spectrum  # noqa: E402

IDEAL = ROOT / "tests/cases/model_ideal.txt"


def fake_model(folder, output, status=0):
    """A stand-in executable that prints the given text and exits with status."""
    path = folder / "fake_model"
    path.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({output!r})\nsys.exit({status})\n")
    path.chmod(0o755)
    return path


# ----------------------------------------------------------------------------
# Figures file
# ----------------------------------------------------------------------------

def test_ideal_figures_are_read():
    figures = model_run.read_figures(IDEAL)
    assert set(figures) == set(model_run.FIGURES)
    assert figures["vref_v"] == 0.8
    assert figures["stage2_input_gain"] == 2.0 and figures["stage2_dac_gain"] == 1.0


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("stage3_noise_v", "# stage3_noise_v"),
    lambda text: text + "stage3_noise_v = 0\n",
    lambda text: text + "stage3_noise_v 0\n",
    lambda text: text + "stage7_noise_v = 0\n",
    lambda text: text.replace("stage3_noise_v                    = 0", "stage3_noise_v = zero"),
], ids=["missing", "duplicated", "garbled", "unknown", "not a number"])
def test_bad_figures_fail(tmp_path, edit):
    path = tmp_path / "figures.txt"
    path.write_text(edit(IDEAL.read_text()))
    with pytest.raises(ValueError):
        model_run.read_figures(path)


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(ValueError):
        model_run.read_figures(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("output, status", [
    ("code 0 12x\ndone 2\n", 0),
    ("code 0 12\ncode 1 -3\ndone 2\n", 0),
    ("code 0 12\ncode 1 300\ndone 2\n", 0),
    ("code 1 12\ncode 0 13\ndone 2\n", 0),
    ("code 0 12\ncode 1 13\n", 0),
    ("code 0 12\ncode 1 13\ndone 3\n", 0),
    ("code 0 12\ncode 1 13\ndone 2\n", 1),
], ids=["garbled", "negative", "above 255", "out of order", "no done", "wrong count", "exit 1"])
def test_bad_model_output_fails(tmp_path, ideal, output, status):
    with pytest.raises(model_run.ModelError):
        model_run.run(fake_model(tmp_path, output, status), ideal, [0.1, 0.2], tmp_path)


def test_model_output_is_read(tmp_path, ideal):
    output = "code 0 12\ncode 1 13\ndone 2\n- model/kunar_model_bench.sv:67: Verilog $finish\n"
    assert model_run.run(fake_model(tmp_path, output), ideal, [0.1, 0.2], tmp_path) == [(0, 12), (1, 13)]


def test_missing_figure_stops_the_model(work, ideal):
    del ideal["stage4_swing_v"]
    with pytest.raises(model_run.ModelError):
        model_run.run(model_run.build(work, 5e6), ideal, [0.1], work)


# ----------------------------------------------------------------------------
# Linearity from a ramp
# ----------------------------------------------------------------------------

def test_code_density_finds_the_worst_code_in_both_orders():
    hits = np.full(model_run.CODES, 10)
    hits[100], hits[150] = 15, 3
    codes = np.repeat(np.arange(model_run.CODES), hits)
    result = model_run.code_density(codes)
    mean = (10 * 252 + 15 + 3) / 254
    assert result["dnl_worst_lsb"] == pytest.approx(3 / mean - 1)
    assert result["dnl_lsb"][99] == pytest.approx(15 / mean - 1)
    # code 101 starts after 99 short codes and the wide code 100
    assert result["inl_lsb"][100] == pytest.approx(99 * (10 / mean - 1) + 15 / mean - 1)
    assert result["missing_codes"] == []

    hits[100], hits[150] = 3, 15
    result = model_run.code_density(np.repeat(np.arange(model_run.CODES), hits))
    assert result["dnl_worst_lsb"] == pytest.approx(3 / mean - 1)
    assert result["dnl_lsb"][99] == pytest.approx(3 / mean - 1)


def test_code_density_reports_a_missing_code():
    hits = np.full(model_run.CODES, 8)
    hits[40] = 0
    result = model_run.code_density(np.repeat(np.arange(model_run.CODES), hits))
    assert result["missing_codes"] == [40]
    assert result["dnl_worst_lsb"] == pytest.approx(-1.0)
    # the end-point line spreads the lost LSB over the codes above the gap
    assert result["inl_lsb"][99] == pytest.approx(98 * 254 / 253 - 99)


def test_ideal_model_is_linear(work, ideal):
    result = model_run.linearity(ideal, 5e6, work)
    assert result["ideal_error_lsb"] == 0
    assert result["missing_codes"] == []
    assert abs(result["dnl_worst_lsb"]) < 0.02 and abs(result["inl_worst_lsb"]) < 0.02


# ----------------------------------------------------------------------------
# Sine figures
# ----------------------------------------------------------------------------

def test_ideal_model_is_an_ideal_quantizer(work, ideal):
    inputs, cycles = model_run.sine_inputs(ideal["vref_v"], 5e6)
    codes = model_run.convert(model_run.build(work, 5e6), ideal, inputs, work)
    assert np.array_equal(codes, model_run.ideal_codes(inputs, ideal["vref_v"]))

    # 6.02 N + 1.76 dB at full scale, less the 0.5 dB of backoff
    result = model_run.sine(ideal, 5e6, work)
    assert result["sndr_db"] == pytest.approx(spectrum.sndr_db(codes, cycles), abs=1e-9)
    assert result["sndr_db"] == pytest.approx(49.9, abs=0.5)
    assert result["sndr_db"] == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.3)
    assert result["enob_bits"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)
    assert result["sfdr_db"] > 60


def test_ideal_model_at_10_msps(tmp_path, ideal):
    result = model_run.sine(ideal, 10e6, tmp_path)
    assert result["sndr_db"] == pytest.approx(49.9, abs=0.5)


def test_stage1_third_harmonic(work, ideal):
    ideal["stage1_sampling_hd3_dbc"] = -45.0
    ideal["stage1_sampling_hd3_amplitude_v"] = 0.8 * 10 ** (model_run.AMPLITUDE_DBFS / 20)
    result = model_run.sine(ideal, 5e6, work)
    assert result["hd3_dbc"] == pytest.approx(-45.0, abs=0.5)
    assert result["sndr_db"] < 47


def test_stage2_feedback_one_unit_short(work, ideal):
    # Cs = 2 and Cf = 1 of the four units: (Cs + Cf) / Cf = 3, Cs / Cf = 2
    ideal["stage2_input_gain"] = 3.0
    ideal["stage2_dac_gain"] = 2.0
    assert model_run.sine(ideal, 5e6, work)["sndr_db"] < 30


def test_comparator_offsets_within_redundancy(work, ideal):
    reference = model_run.sine(ideal, 5e6, work)["sndr_db"]
    ideal["threshold_shift_v"] = 0.19
    assert model_run.sine(ideal, 5e6, work)["sndr_db"] > reference - 0.5
    assert model_run.linearity(ideal, 5e6, work)["ideal_error_lsb"] == 0


def test_comparator_offsets_beyond_redundancy(work, ideal):
    ideal["threshold_shift_v"] = 0.25
    assert model_run.linearity(ideal, 5e6, work)["ideal_error_lsb"] > 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts/model_run.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_levels(work):
    result = command("--figures", IDEAL, "--work", work, "levels", -0.799, 0.001, 0.79)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:3] == ["code_0 = 0", "code_1 = 128", "code_2 = 254"]


def test_command_fails_on_bad_figures(work, tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text(IDEAL.read_text() + "seed = 2\n")
    result = command("--figures", path, "--work", work, "sine")
    assert result.returncode != 0 and result.stdout == ""


# ----------------------------------------------------------------------------
# Offset sweep summary
# ----------------------------------------------------------------------------

def test_sweep_summary_takes_the_worst_seed_in_both_orders():
    import model_offset_sweep

    def rows(first, second):
        return [{"comparator_offset_mv": offset, "seed": seed, "sndr_db": sndr, "ideal_error_lsb": error,
                 "dnl_worst_lsb": 0.0, "missing_codes": missing}
                for offset in model_offset_sweep.OFFSETS_MV
                for seed, (sndr, error, missing) in zip((1, 2), (first, second))]

    for first, second in [((49.5, 0, 0), (44.0, 3, 2)), ((44.0, 3, 2), (49.5, 0, 0))]:
        row = model_offset_sweep.summary(rows(first, second))[0]
        assert row["sndr_min_db"] == 44.0 and row["sndr_mean_db"] == pytest.approx(46.75)
        assert row["ideal_error_lsb"] == 3 and row["missing_codes"] == 2
