# ============================================================================
# test_datasheet.py   datasheet table from a values.csv
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
from measurement import MeasureError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_min_typ_max_in_both_orders(tmp_path):
    for order in ([("ss_cold temp=-40", "3.5"), ("tt temp=27", "1.25"), ("ff_hot temp=85", "-2")],
                  [("ff_hot temp=85", "-2"), ("tt temp=27", "1.25"), ("ss_cold temp=-40", "3.5")]):
        text = HEADER + "".join(f"power,{where},{value},mW,schematic\n" for where, value in order)
        values = datasheet.read_values(write(tmp_path, text))
        lines = datasheet.table_lines(values, {"power": (None, 2.5, "mW")},
                                      {"power": "schematic"}, "run")
        row = lines[lines.index("   * - Power at 5 MS/s, supply and references"):][:8]
        assert row[1:4] == ["     - -2", "     - 1.25", "     - 3.5"]
        assert row[5] == "     - at most 2.5"
        assert row[6] == "     - schematic"


def test_typical_is_tt_at_27_c(tmp_path):
    text = HEADER + ("x,tt temp=-40,1,deg,schematic\nx,tt temp=27,2,deg,schematic\n"
                     "x,tt temp=85,3,deg,schematic\n")
    assert datasheet.typical(datasheet.read_values(write(tmp_path, text))["x"]) == 2


@pytest.mark.parametrize("text", ["", "row,where\nx,tt\n", HEADER + "x,tt,abc,mV,schematic\n",
                                  HEADER + "x,,1,mV,schematic\n", HEADER])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        datasheet.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "values.csv")


def test_model_spectrum_of_ideal_figures(tmp_path):
    figures = Path(__file__).resolve().parent / "cases" / "model_ideal.txt"
    frequency, level, result = datasheet.model_spectrum(figures, tmp_path)
    peak = int(np.argmax(level[1:])) + 1
    assert frequency[peak] == pytest.approx(1967 / 4096 * 5e6)
    assert level[peak] == pytest.approx(-0.5, abs=0.05)
    assert result["sndr_db"] == pytest.approx(49.5, abs=0.3)


def test_model_spectrum_needs_its_figures(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.model_spectrum(tmp_path / "figures.txt", tmp_path)


# ----------------------------------------------------------------------------
# Netlist of each row
# ----------------------------------------------------------------------------

EXTRACTED = ("* The cells of bench b\n* kunar_ota1, extracted by Magic\n.subckt kunar_ota1 A\n"
             ".ends\n* kunar_bias\n.subckt kunar_bias A\n.ends\n"
             "* kunar_mdac1, extracted by Magic\n.subckt kunar_mdac1 A\n.ends\n")
SCHEMATIC = "* The cells of bench b\n* kunar_bias\n.subckt kunar_bias A\n.ends\n"


def runs(tmp_path, bench, *texts):
    for index, text in enumerate(texts):
        folder = tmp_path / bench / f"run{index}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    return tmp_path


def test_extracted_cells_are_named(tmp_path):
    spec = runs(tmp_path, "gain", EXTRACTED, EXTRACTED)
    assert datasheet.netlist_cells(spec, "gain") == (["kunar_mdac1", "kunar_ota1"],
                                                     ["kunar_bias"])
    assert datasheet.source_text("x", spec, {"x": "gain"}) == \
        "schematic, kunar_mdac1 and kunar_ota1 extracted"
    assert datasheet.source_text("sndr", spec, {"sndr": "gain"}) == \
        "model, block figures from a schematic, kunar_mdac1 and kunar_ota1 extracted"


def test_schematic_alone(tmp_path):
    spec = runs(tmp_path, "clock", SCHEMATIC)
    assert datasheet.source_text("x", spec, {"x": "clock"}) == "schematic"
    assert datasheet.source_text("logic_power", spec, {"logic_power": "clock"}) == "routed logic"


@pytest.mark.parametrize("texts", [(EXTRACTED, SCHEMATIC.replace("bias", "ota1")),
                                   (SCHEMATIC.replace("bias", "ota1"), EXTRACTED)])
def test_a_cell_both_extracted_and_schematic_fails(tmp_path, texts):
    with pytest.raises(MeasureError):
        datasheet.netlist_cells(runs(tmp_path, "b", *texts), "b")


@pytest.mark.parametrize("texts", [(), ("no cells here\n",)])
def test_missing_or_garbled_cells_fail(tmp_path, texts):
    with pytest.raises(MeasureError):
        datasheet.netlist_cells(runs(tmp_path, "b", *texts), "b")


def test_whole_signal_path_is_named_as_one():
    cells = sorted(datasheet.SIGNAL_PATH) + ["kunar_bias", "kunar_ota2"]
    assert datasheet.netlist_text(cells) == "schematic, signal path and kunar_bias extracted"
    assert datasheet.netlist_text(cells[1:]) == "schematic, " + " and ".join(sorted(cells[1:])) + " extracted"
