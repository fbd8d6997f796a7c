# Tests of scripts/sample_stats.py: known statistics, order, missing and garbled input.

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import sample_stats  # noqa: E402


def write_samples(root, values, name="offset_mv"):
    for number, value in enumerate(values, start=1):
        folder = root / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"t6 = 1e-6\n{name} = {value}\nNote: done\n")


def test_known_statistics(tmp_path):
    # values 1, 2, 3, 4, -6: mean -0.8/... computed by hand
    values = [1.0, 2.0, 3.0, 4.0, -6.0]
    write_samples(tmp_path, values)
    samples = sample_stats.read_samples(tmp_path, "offset_mv")
    result = sample_stats.statistics([v for _, v in samples])
    assert result["count"] == 5
    assert result["mean"] == pytest.approx(0.8)
    # sum of squares about the mean 62.8, over n - 1 = 4
    assert result["sigma"] == pytest.approx(math.sqrt(15.7))
    assert result["high_3sigma"] == pytest.approx(0.8 + 3 * math.sqrt(15.7))
    assert result["low_3sigma"] == pytest.approx(0.8 - 3 * math.sqrt(15.7))
    assert result["worst_abs"] == -6.0
    assert result["lowest"] == -6.0 and result["highest"] == 4.0


@pytest.mark.parametrize("values", [[5.0, -2.0], [-2.0, 5.0], [-5.0, 2.0], [2.0, -5.0]])
def test_worst_in_both_orders(tmp_path, values):
    write_samples(tmp_path, values)
    result = sample_stats.statistics([v for _, v in sample_stats.read_samples(tmp_path, "offset_mv")])
    assert abs(result["worst_abs"]) == 5.0
    assert result["worst_abs"] == [v for v in values if abs(v) == 5.0][0]


def test_missing_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_3").mkdir()
    (tmp_path / "tt_sample_3" / "run.log").write_text("Error: measure failed\n")
    assert sample_stats.main(["x", str(tmp_path), "offset_mv", "--count", "3"]) == 1


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_sample_2" / "run.log").write_text("offset_mv = nan-ish\n")
    assert sample_stats.main(["x", str(tmp_path), "offset_mv", "--count", "2"]) == 1


def test_wrong_count_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0, 3.0])
    assert sample_stats.main(["x", str(tmp_path), "offset_mv", "--count", "300"]) == 1
    assert sample_stats.main(["x", str(tmp_path), "offset_mv", "--count", "3"]) == 0


def test_empty_folder_fails(tmp_path):
    assert sample_stats.main(["x", str(tmp_path), "offset_mv", "--count", "0"]) == 1
