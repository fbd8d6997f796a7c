# ============================================================================
# test_flash_race.py   flash count against the held residue
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flash_race.py"
sys.path.insert(0, str(ROOT / "scripts"))
import flash_race  # noqa: E402
from measurement import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 200e-9
STEP = 0.05e-9
RESIDUES = [-0.46, -0.34, -0.55, -0.25, -0.06, 0.06, -0.15, 0.15, 0.34, 0.46, 0.25, 0.55]
STAGE3 = [0.20, 0.14, 0.26, 0.19, 0.21, 0.17, 0.23, 0.18, 0.22, 0.16, 0.24, 0.15]


def ideal_count(residue, thresholds=(-0.4, 0.0, 0.4)):
    return sum(residue > threshold for threshold in thresholds)


def waves(residues=RESIDUES, decide=None, collapse_ns=3.0, stage3=STAGE3, subadc=0.2, decide_ns=1.0):
    """CKO rising once a period, each residue held until the rise plus collapse_ns,
    and the flash settling 1 ns after the rise on decide(residue); CKE rising
    half a period earlier on the stage-3 levels, D4H high above subadc."""
    decide = decide or ideal_count
    edges = [(2 + k) * PERIOD for k in range(len(residues) + 1)]
    times = np.arange(0, edges[-1] + PERIOD / 2, STEP)
    cko = np.zeros_like(times)
    residue = np.zeros_like(times)
    bits = np.zeros((3, len(times)))
    for k, edge in enumerate(edges):
        cko[(times >= edge) & (times < edge + PERIOD / 2)] = VDD
        level = residues[k - 1] if k > 0 else 0.0
        window = (times >= edge - PERIOD / 2) & (times < edge + collapse_ns * 1e-9)
        residue[window] = level
        count = decide(level)
        after = times >= edge + decide_ns * 1e-9
        for bit in range(3):
            bits[bit, after] = VDD if bit < count else 0.0
    # stage 6's output short closes 2.5 ns after each CKO rise
    p2 = np.zeros_like(times)
    for edge in edges:
        p2[(times >= edge + collapse_ns * 1e-9) & (times < edge + PERIOD / 2)] = VDD
    cke = np.zeros_like(times)
    stage3_residue = np.zeros_like(times)
    d4h = np.zeros_like(times)
    for k, edge in enumerate(edge - PERIOD / 2 for edge in edges):
        cke[(times >= edge) & (times < edge + PERIOD / 2)] = VDD
        level = stage3[k - 1] if k > 0 else 0.0
        stage3_residue[(times >= edge - PERIOD / 2) & (times < edge + collapse_ns * 1e-9)] = level
        d4h[times >= edge + 1e-9] = VDD if level > subadc else 0.0
    return {"time": times, "v(cko)": cko, "v(r6p)": 0.9 + residue / 2, "v(r6n)": 0.9 - residue / 2,
            "v(f1)": bits[0], "v(f2)": bits[1], "v(f3)": bits[2],
            "v(cke)": cke, "v(r3p)": 0.9 + stage3_residue / 2, "v(r3n)": 0.9 - stage3_residue / 2,
            "v(d4h)": d4h, "v(t08)": np.full_like(times, 0.8), "v(t10)": np.full_like(times, 1.0),
            "v(p2)": p2}


def write(path, table):
    names = flash_race.COLUMNS
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[name][row]:.6e}" for name in names) for row in range(len(table["time"]))]
    path.write_text("\n".join(lines) + "\n")


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True,
                          env={"SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"})


def test_ideal_flash_has_no_error():
    result = flash_race.measure(waves(), VDD)
    assert result["count_errors"] == 0
    assert [level["held"] for level in result["levels"]] == pytest.approx(RESIDUES)
    assert [level["expected"] for level in result["levels"]] == [0, 1, 0, 1, 1, 2, 1, 2, 2, 3, 2, 3]
    assert result["closest_level_mv"] == pytest.approx(60.0)


def test_flash_reading_the_collapsed_residue_counts_each_outer_miss():
    # thresholds read 100 mV further out, as a flash deciding on a residue
    # already falling toward zero
    result = flash_race.measure(waves(decide=lambda r: ideal_count(r, (-0.5, 0.0, 0.5))), VDD)
    assert result["count_errors"] == 2
    misses = [number for number, level in enumerate(result["levels"], start=1)
              if level["count"] != level["expected"]]
    assert misses == [1, 10]


def test_swapped_residue_sign_fails_every_off_centre_level():
    result = flash_race.measure(waves(decide=lambda r: ideal_count(-r)), VDD)
    assert result["count_errors"] == len(RESIDUES)


def test_residue_read_before_the_edge_not_after_the_collapse():
    # the residue falls to zero 0.1 ns after the edge; read after the edge
    # it would give every outer level the centre count
    result = flash_race.measure(waves(collapse_ns=0.1), VDD)
    assert result["count_errors"] == 0
    assert result["levels"][0]["held"] == pytest.approx(-0.46)


def test_closest_level_in_both_orders():
    near_first = [-0.43] + RESIDUES[1:]
    near_last = RESIDUES[:-1] + [0.43]
    first = flash_race.measure(waves(near_first), VDD)
    last = flash_race.measure(waves(near_last), VDD)
    assert first["closest_level_mv"] == pytest.approx(30.0)
    assert first["closest_level"] == 1
    assert last["closest_level_mv"] == pytest.approx(30.0)
    assert last["closest_level"] == 12


def test_subadc_threshold_known_answer_both_signs():
    for moved in (0.2, 0.225, 0.165):
        result = flash_race.measure(waves(subadc=moved), VDD)["subadc"]
        # levels 10 mV apart bracket the threshold to within 5 mV
        assert abs(result["threshold_mv"] - 1e3 * moved) <= 5.0 + 1e-6
        assert abs(result["shift_mv"] - 1e3 * (moved - 0.2)) <= 5.0 + 1e-6
        assert result["resolution_mv"] == pytest.approx(5.0)


def test_subadc_threshold_in_both_orders():
    ascending = flash_race.measure(waves(stage3=sorted(STAGE3), subadc=0.205), VDD)["subadc"]
    descending = flash_race.measure(waves(stage3=sorted(STAGE3, reverse=True), subadc=0.205), VDD)["subadc"]
    assert ascending["threshold_mv"] == pytest.approx(205.0)
    assert descending["threshold_mv"] == pytest.approx(205.0)


def test_subadc_threshold_outside_the_levels_is_not_located():
    assert flash_race.measure(waves(subadc=0.3), VDD)["subadc"] is None
    assert flash_race.measure(waves(subadc=0.1), VDD)["subadc"] is None
    result = flash_race.report(flash_race.measure(waves(subadc=0.3), VDD))
    assert not any(line.startswith("subadc_shift_mv") for line in result)


def test_decision_margin_against_the_short():
    # outputs settle 1 ns after CKO and the short closes 3 ns after it
    assert flash_race.measure(waves(), VDD)["decision_margin_ns"] == pytest.approx(2.0, abs=0.06)
    late = flash_race.measure(waves(decide_ns=2.0, collapse_ns=2.5), VDD)
    assert late["decision_margin_ns"] == pytest.approx(0.5, abs=0.06)
    # a decision after the short reads negative
    after = flash_race.measure(waves(decide_ns=3.0, collapse_ns=2.0), VDD)
    assert after["decision_margin_ns"] == pytest.approx(-1.0, abs=0.06)


def test_bubble_counts_as_error():
    table = waves()
    # level 6 (+0.06 V, count 2) read as F1 low and F2 high
    edge = 7 * PERIOD
    window = (table["time"] > edge) & (table["time"] < edge + PERIOD / 2)
    table["v(f1)"][window] = 0.0
    table["v(f3)"][window] = VDD
    result = flash_race.measure(table, VDD)
    assert result["count_errors"] == 1


def test_undecided_flash_fails():
    table = waves()
    table["v(f2)"][:] = VDD / 2
    with pytest.raises(MeasureError):
        flash_race.measure(table, VDD)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        flash_race.measure(waves(RESIDUES[:5]), VDD)


def test_file_round_trip(tmp_path):
    path = tmp_path / "flash_race.txt"
    write(path, waves())
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "count_errors = 0" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.txt")
    assert result.returncode != 0
    assert "count_errors" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "flash_race.txt"
    write(path, waves())
    text = path.read_text().split("\n")
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text))
    result = run(path)
    assert result.returncode != 0
    assert "count_errors" not in result.stdout


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "flash_race.txt"
    write(path, waves())
    path.write_text(path.read_text().replace("v(f3)", "v(f4)", 1))
    result = run(path)
    assert result.returncode != 0
