# ============================================================================
# test_model_noise.py   model noise and stage equations, known answers
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402

IDEAL = ROOT / "tests/cases/model_ideal.txt"


def sine_codes(figures, work):
    inputs, cycles = model_run.sine_inputs(figures["vref_v"], 5e6)
    return inputs, cycles, model_run.convert(model_run.build(work, 5e6), figures, inputs, work)


# ----------------------------------------------------------------------------
# Noise against the closed form
# ----------------------------------------------------------------------------

def closed_form_sndr_db(figures, input_noise_v):
    lsb = 2 * figures["vref_v"] / model_run.CODES
    amplitude = figures["vref_v"] * 10 ** (model_run.AMPLITUDE_DBFS / 20)
    return 10 * math.log10(amplitude ** 2 / 2 / (lsb ** 2 / 12 + input_noise_v ** 2))


@pytest.mark.parametrize("stage, noise_v, gain_ahead", [(1, 5e-3, 2.0), (2, 8e-3, 4.0)])
def test_noise_moves_sndr_to_the_closed_form(work, ideal, stage, noise_v, gain_ahead):
    quiet = model_run.sine(ideal, 5e6, work)["sndr_db"]
    assert quiet == pytest.approx(closed_form_sndr_db(ideal, 0.0), abs=0.3)

    # a stage's output noise reaches the input divided by the gain up to it
    ideal[f"stage{stage}_noise_v"] = noise_v
    noisy = model_run.sine(ideal, 5e6, work)["sndr_db"]
    assert noisy == pytest.approx(closed_form_sndr_db(ideal, noise_v / gain_ahead), abs=0.3)
    assert quiet - noisy > 3.0


def test_noise_follows_the_seed(work, ideal):
    ideal["stage1_noise_v"] = 5e-3
    _, _, first = sine_codes(ideal, work)
    _, _, again = sine_codes(ideal, work)
    ideal["seed"] = 2
    _, _, second = sine_codes(ideal, work)
    assert np.array_equal(first, again)
    assert np.count_nonzero(first != second) > 100


# ----------------------------------------------------------------------------
# Stage equations, reckoned apart from the model
# ----------------------------------------------------------------------------

def reckoned_codes(figures, inputs):
    """The stage equations of the model in plain Python, without noise or comparator offsets."""
    vref = figures["vref_v"]
    amplitude = figures["stage1_sampling_hd3_amplitude_v"]
    sampling_cubic = -4.0 * 10.0 ** (figures["stage1_sampling_hd3_dbc"] / 20.0) / amplitude ** 2
    codes = []
    for value in inputs:
        # the model reads its stimulus as printed to 13 digits
        value = float(f"{value:.12e}")
        code = 0
        for stage in range(1, 7):
            get = lambda name: figures[f"stage{stage}_{name}"]  # noqa: E731
            sampled = value + sampling_cubic * value ** 3 if stage == 1 else value
            digit = int(sampled > vref / 4.0) + int(sampled > -vref / 4.0) - 1
            ideal_residue = 2.0 * sampled - digit * vref
            value = (get("input_gain") * sampled - get("dac_gain") * digit * vref
                     + get("cubic_per_v2") * ideal_residue ** 3 + get("offset_v"))
            value = min(max(value, -get("swing_v")), get("swing_v"))
            code += (digit + 1) << (7 - stage)
        code += int(value > vref / 2.0) + int(value > 0.0) + int(value > -vref / 2.0)
        codes.append(code)
    return np.array(codes)


def test_ideal_figures_match_the_reckoning(work, ideal):
    inputs, _, codes = sine_codes(ideal, work)
    assert np.array_equal(codes, reckoned_codes(ideal, inputs))


def test_uneven_stages_match_the_reckoning(work, ideal):
    gains = {1: (1.985, 0.991), 2: (2.012, 1.004), 3: (1.97, 0.985),
             4: (2.03, 1.02), 5: (1.99, 0.995), 6: (2.0, 1.0)}
    for stage, (input_gain, dac_gain) in gains.items():
        ideal[f"stage{stage}_input_gain"] = input_gain
        ideal[f"stage{stage}_dac_gain"] = dac_gain
        ideal[f"stage{stage}_cubic_per_v2"] = -0.02
    ideal["stage1_sampling_hd3_dbc"] = -50.0
    ideal["stage1_swing_v"] = 0.6
    inputs, _, codes = sine_codes(ideal, work)
    reckoned = reckoned_codes(ideal, inputs)
    assert np.array_equal(codes, reckoned)

    # the case must reach past the ideal quantizer, and the clip must act
    assert np.count_nonzero(reckoned != model_run.ideal_codes(inputs, ideal["vref_v"])) > 100
    ideal["stage1_swing_v"] = 1.0
    assert not np.array_equal(reckoned, reckoned_codes(ideal, inputs))
