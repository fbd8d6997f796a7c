# ============================================================================
# test_model_bench.py   block-figure fits and the agreement's comparison
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import agreement  # noqa: E402
import model_bench  # noqa: E402
from measurement import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Stage fit
# ----------------------------------------------------------------------------


def stage_data(input_gain, dac_gain, cubic, offset, vref=0.8):
    sampled = np.linspace(-0.78, 0.78, 16)
    digits = np.where(sampled > 0.2, 1, 0) + np.where(sampled > -0.2, 1, 0) - 1
    ideal = 2 * sampled - digits * vref
    residue = input_gain * sampled - dac_gain * digits * vref + cubic * ideal ** 3 + offset
    return sampled, digits, residue


def test_fit_recovers_known_stage():
    fit = model_bench.fit_stage(*stage_data(1.97, 0.985, -0.02, 3e-3))
    assert fit["input_gain"] == pytest.approx(1.97, abs=1e-9)
    assert fit["dac_gain"] == pytest.approx(0.985, abs=1e-9)
    assert fit["cubic_per_v2"] == pytest.approx(-0.02, abs=1e-9)
    assert fit["offset_v"] == pytest.approx(3e-3, abs=1e-9)
    assert fit["fit_rms_v"] < 1e-9


def test_fit_sees_a_gain_of_three():
    fit = model_bench.fit_stage(*stage_data(3.0, 2.0, 0.0, -1e-3))
    assert fit["input_gain"] == pytest.approx(3.0, abs=1e-9)
    assert fit["dac_gain"] == pytest.approx(2.0, abs=1e-9)
    assert fit["offset_v"] == pytest.approx(-1e-3, abs=1e-9)


def test_fit_needs_every_decision():
    sampled = np.linspace(0.3, 0.7, 8)
    with pytest.raises(MeasureError):
        model_bench.fit_stage(sampled, np.ones(8), 2 * sampled - 0.8)

# ----------------------------------------------------------------------------
# Sine fit of the held samples
# ----------------------------------------------------------------------------


def held(hd3_dbc, amplitude=0.75, frequency=2.4e6, samples=16, period=200e-9):
    times = 1.3e-6 + period * np.arange(samples)
    phase = 2 * math.pi * frequency * times + 0.4
    third = amplitude * 10 ** (hd3_dbc / 20)
    return times, amplitude * np.sin(phase) + third * np.sin(3 * phase + 1.0) + 2e-3, frequency


def test_sine_fit_reads_planted_third_harmonic():
    amplitude, hd3 = model_bench.sine_fit(*held(-52.0))
    assert amplitude == pytest.approx(0.75, rel=1e-6)
    assert hd3 == pytest.approx(-52.0, abs=0.01)


def test_sine_fit_orders_two_levels():
    _, weak = model_bench.sine_fit(*held(-80.0))
    _, strong = model_bench.sine_fit(*held(-40.0))
    assert strong == pytest.approx(-40.0, abs=0.01)
    assert weak == pytest.approx(-80.0, abs=0.01)


def test_sine_fit_needs_enough_samples():
    times, values, frequency = held(-60.0, samples=5)
    with pytest.raises(MeasureError):
        model_bench.sine_fit(times, values, frequency)

# ----------------------------------------------------------------------------
# Edges, waveforms and noise
# ----------------------------------------------------------------------------


def test_falling_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    phase = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert model_bench.falling_edges(time, phase, 0.9) == pytest.approx([2.5])


def pipeline_waves(period=200e-9, step=0.05e-9, kick=0.1):
    """Phases, flat decisions and residues that step each period and take a
    kick from 0.3 ns before to 3 ns after each falling early phase."""
    time = np.arange(0, 1.2e-6 + 30 * period, step)
    cycle = np.floor(time / period)
    into = time - cycle * period
    p1e = np.where(into < period / 2 - 1e-9, 1.8, 0.0)
    p2e = np.where((into >= period / 2) & (into < period - 1e-9), 1.8, 0.0)
    near_p1e = np.abs(into - (period / 2 - 1e-9) - 1.35e-9) <= 1.65e-9
    near_p2e = np.abs(into - (period - 1e-9) - 1.35e-9) <= 1.65e-9
    waves = {"p1e": p1e, "p2e": p2e, "held": 0.3 * np.ones_like(time)}
    for name in ("d1h", "d1l", "d2h", "d2l", "d3h", "d3l"):
        waves[name] = np.full_like(time, 1.8)
    waves["r1"] = 0.01 * cycle + kick * near_p2e
    waves["r2"] = -0.02 * cycle + kick * near_p1e
    waves["r3"] = 0.03 * cycle + kick * near_p2e
    return time, waves


def test_stage_samples_read_each_residue_ahead_of_the_kick():
    time, waves = pipeline_waves()
    samples = model_bench.stage_samples(time, waves, 1.8, 5e6)
    cycles = np.round(samples["times"] / 200e-9 - 0.5)
    assert samples[1][0] == pytest.approx(0.3)
    assert list(samples[1][1]) == [1] * len(cycles)
    assert samples[1][2] == pytest.approx(0.01 * cycles, abs=1e-12)
    assert samples[2][0] == pytest.approx(0.01 * cycles, abs=1e-12)
    assert samples[2][2] == pytest.approx(-0.02 * (cycles + 1), abs=1e-12)
    assert samples[3][2] == pytest.approx(0.03 * (cycles + 1), abs=1e-12)


def test_stage_samples_need_enough_edges():
    time, waves = pipeline_waves()
    keep = time < 3e-6
    with pytest.raises(MeasureError):
        model_bench.stage_samples(time[keep], {name: wave[keep] for name, wave in waves.items()},
                                  1.8, 5e6)


def test_digit_from_two_comparators():
    assert list(model_bench.digit(np.array([1.8, 0.0, 0.0]), np.array([1.8, 1.8, 0.0]), 0.9)) == [1, 0, -1]


def test_read_pipeline_by_name_and_rejects_bad_files(tmp_path):
    header = "time " + " ".join(f"v({name})" for name in model_bench.PIPELINE_COLUMNS)
    rows = [" ".join(str(index * (column + 1)) for column in range(13)) for index in range(12)]
    good = tmp_path / "pipeline.txt"
    good.write_text(header + "\n" + "\n".join(rows) + "\n")
    time, waves = model_bench.read_pipeline(good)
    assert time[4] == 4 and waves["held"][4] == 8 and waves["d3l"][4] == 52
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text() + "1 x 2\n")
    with pytest.raises(MeasureError):
        model_bench.read_pipeline(bad)
    swapped = tmp_path / "swapped.txt"
    swapped.write_text(header.replace("v(r1) v(r2)", "v(r2) v(r1)") + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        model_bench.read_pipeline(swapped)
    with pytest.raises(MeasureError):
        model_bench.read_pipeline(tmp_path / "none.txt")


def test_read_noise(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total = 4.9e-04\n")
    assert model_bench.read_noise(path) == pytest.approx(4.9e-4)
    path.write_text("onoise_total = nan\n")
    with pytest.raises(MeasureError):
        model_bench.read_noise(path)
    path.write_text("onoise_total = -1e-4\n")
    with pytest.raises(MeasureError):
        model_bench.read_noise(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        model_bench.read_noise(path)


def test_stage_noise_adds_sampling_noise():
    # 2 kT/C of 0.5 pF at 300 K is 128.7 uV rms, doubled at the output
    alone = model_bench.stage_noise_v(0.0, 0.5e-12, 300 - 273.15)
    assert alone == pytest.approx(2 * 128.7e-6, rel=1e-3)
    assert model_bench.stage_noise_v(300e-6, 0.5e-12, 26.85) == pytest.approx(math.hypot(300e-6, alone))

# ----------------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------------


def test_worst_difference_both_orders():
    assert agreement.worst_difference([8, 24, 40], [8, 26, 39]) == 2
    assert agreement.worst_difference([8, 26, 39], [8, 24, 40]) == 2
    with pytest.raises(MeasureError):
        agreement.worst_difference([8, 24], [8])
    with pytest.raises(MeasureError):
        agreement.worst_difference([], [])


def test_staircase_deck_inlines_bench_files():
    root = Path(__file__).resolve().parents[1]
    deck = agreement.staircase_deck("/h.spice", "/n.spice", root)
    lines = deck.splitlines()
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "$ROOT" not in deck
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert all(Path(line.split()[1]).is_absolute() for line in includes)
    assert not any("benches" in line for line in includes)
