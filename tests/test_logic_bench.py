# ============================================================================
# test_logic_bench.py   output parsing of the logic bench
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

MODEL_OUTPUT = """\
FAIL at 1901.0 ns, fclk 5000 kHz: sample 4 reads 3, expected 4
samples = 2402
corrected_decisions = 37
checks = 4379
failures = 1
- tests/rtl/tb_kunar_logic.sv:247: Verilog $finish
"""

RESET_OUTPUT = """\
checks = 504
reset_unknown_outputs = 0
"""


def test_counts_are_read():
    assert logic_bench.read_model_bench(MODEL_OUTPUT) == {
        "samples": 2402, "corrected_decisions": 37, "checks": 4379, "failures": 1}
    assert logic_bench.read_reset_test(RESET_OUTPUT) == {"checks": 504, "reset_unknown_outputs": 0}


@pytest.mark.parametrize("name", ["samples", "corrected_decisions", "checks", "failures"])
def test_missing_line_fails(name):
    text = re.sub(rf"^{name} = .*\n", "", MODEL_OUTPUT, flags=re.MULTILINE)
    with pytest.raises(logic_bench.BenchError, match="no " + name):
        logic_bench.read_model_bench(text)


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "nan", "3 4"])
def test_garbled_number_fails(value):
    text = RESET_OUTPUT.replace("reset_unknown_outputs = 0", f"reset_unknown_outputs = {value}")
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.read_reset_test(text)


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError, match="2 failures lines"):
        logic_bench.read_model_bench(MODEL_OUTPUT + "failures = 0\n")


def test_zero_checks_fail():
    with pytest.raises(logic_bench.BenchError, match="checks is zero"):
        logic_bench.read_reset_test(RESET_OUTPUT.replace("checks = 504", "checks = 0"))
    with pytest.raises(logic_bench.BenchError, match="checks is zero"):
        logic_bench.read_model_bench(MODEL_OUTPUT.replace("checks = 4379", "checks = 0"))


def test_uncorrected_run_fails():
    text = MODEL_OUTPUT.replace("corrected_decisions = 37", "corrected_decisions = 0")
    with pytest.raises(logic_bench.BenchError, match="corrected_decisions is zero"):
        logic_bench.read_model_bench(text)


def test_every_model_figure_is_given():
    # each figure("...") and stage_name(STAGE, "...") that the model reads
    given = {argument[1:].split("=")[0] for argument in logic_bench.plusargs()}
    source = "".join(path.read_text() for path in (ROOT / "model").glob("kunar_model_*.sv"))
    wanted = set(re.findall(r'figure\("(\w+)"\)', source))
    for quantity in re.findall(r'stage_name\(STAGE, "(\w+)"\)', source):
        wanted |= {f"stage{stage}_{quantity}" for stage in range(1, 7)}
    assert wanted and wanted <= given


def test_missing_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 1
