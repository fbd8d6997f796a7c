# ============================================================================
# test_crossings_record.py   collection of the crossing runs
# ============================================================================

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings_record  # noqa: E402

SUMMARY_MET = """\
clockgen slow_hot_low: gap_min_ns=2.1, current_ua=57.1
row clockgen_gap_min_target, met on the schematic: 2.1 ns (at least 1) at ss_cold temp=85.0
Not a sign-off. Schematic of kunar_clockgen; runs in build/crossings/slow_hot_low/clockgen/spec
exit = 0
"""

SUMMARY_MISSED = """\
row clockgen_gap_min_target, missed on the schematic: 0.8 ns (at least 1) at ff_hot temp=-40.0
exit = 0
"""

RUN_LOG = """\
Circuit: clockgen
p2f                 =  1.051900e-06 at=  1.051900e-06
gap_min_ns = 2.1
current_ua = 57.1
"""


# ----------------------------------------------------------------------------
# Fixture tree
# ----------------------------------------------------------------------------

def make_run(root, crossing, summary=SUMMARY_MET, run_log=RUN_LOG, post=None):
    folder = root / crossing / "clockgen" / "spec" / "clockgen" / "corner_run"
    folder.mkdir(parents=True)
    (root / crossing / "clockgen.log").write_text(summary)
    (folder / "run.log").write_text(run_log)
    if post is not None:
        (folder / "post.log").write_text(post)


def record(root, tmp_path, crossings, document=None):
    argv = ["crossings_record", str(root), str(tmp_path / "figures.csv"), str(tmp_path / "rows.csv"),
            "--crossings", " ".join(crossings), "--benches", "clockgen"]
    if document is not None:
        argv += ["--document", str(document)]
    return crossings_record.main(argv)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_figures_and_kinds(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low", post="pm_deg = 72.5\n")
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low"]) == 0
    rows = list(csv.DictReader((tmp_path / "figures.csv").open()))
    figures = {row["figure"]: (float(row["value"]), row["kind"]) for row in rows}
    assert figures["p2f"] == (pytest.approx(1.0519e-6), "meas")
    assert figures["gap_min_ns"] == (2.1, "result")
    assert figures["current_ua"] == (57.1, "result")
    assert figures["pm_deg"] == (72.5, "result")


def test_row_verdicts(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low")
    make_run(tmp_path / "runs", "fast_cold_high", summary=SUMMARY_MISSED)
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low", "fast_cold_high"]) == 0
    rows = {row["crossing"]: row for row in csv.DictReader((tmp_path / "rows.csv").open())}
    assert rows["slow_hot_low"]["verdict"] == "met on the schematic"
    assert float(rows["slow_hot_low"]["value"]) == 2.1
    assert rows["fast_cold_high"]["verdict"] == "missed on the schematic"
    assert float(rows["fast_cold_high"]["value"]) == 0.8
    assert rows["fast_cold_high"]["limit"] == "at least 1"


def test_document_marks_a_miss(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low")
    make_run(tmp_path / "runs", "fast_cold_high", summary=SUMMARY_MISSED)
    document = tmp_path / "crossings.rst"
    document.write_text(f"Title\n\n{crossings_record.BEGIN}\nstale table\n{crossings_record.END}\n\nAfter\n")
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low", "fast_cold_high"], document) == 0
    text = document.read_text()
    assert "stale table" not in text
    assert text.endswith("After\n")
    line = next(line for line in text.splitlines() if line.startswith("clockgen_gap_min_target"))
    assert "2.1 " in line
    assert "**0.8** (missed)" in line
    assert line.index("2.1") < line.index("**0.8**")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low")
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low", "fast_cold_high"]) == 1


def test_garbled_figure_fails(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low", run_log="gap_min_ns = 2.1x\n")
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low"]) == 1


def test_failed_sim_fails_after_recording(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low", summary=SUMMARY_MET.replace("exit = 0", "exit = 1"))
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low"]) == 1
    assert (tmp_path / "figures.csv").is_file()


def test_missed_row_records_and_passes(tmp_path, capsys):
    make_run(tmp_path / "runs", "fast_cold_high", summary=SUMMARY_MISSED.replace("exit = 0", "exit = 1"))
    assert record(tmp_path / "runs", tmp_path, ["fast_cold_high"]) == 0
    assert "clockgen_gap_min_target missed at fast_cold_high: 0.8 ns (at least 1)" in capsys.readouterr().out


def test_log_without_exit_status_fails(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low", summary="row clockgen_gap_min_target, met\n")
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low"]) == 1


def test_document_without_markers_fails(tmp_path):
    make_run(tmp_path / "runs", "slow_hot_low")
    document = tmp_path / "crossings.rst"
    document.write_text("Title\n")
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low"], document) == 1


def test_unjudged_row_is_kept_marked_and_fails(tmp_path):
    summary = ("row refladder_settle_target, not measured: settle_error_mv is 0.2793 against at most 10 mV\n"
               "exit = 0\n")
    make_run(tmp_path / "runs", "slow_hot_low", summary=summary)
    document = tmp_path / "crossings.rst"
    document.write_text(f"{crossings_record.BEGIN}\n{crossings_record.END}\n")
    assert record(tmp_path / "runs", tmp_path, ["slow_hot_low"], document) == 1
    row = next(csv.DictReader((tmp_path / "rows.csv").open()))
    assert row["verdict"].startswith("not measured")
    assert row["value"] == ""
    assert "**not judged**" in document.read_text()
