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


# ----------------------------------------------------------------------------
# A row whose Typ comes from a drawn cell's own configuration
# ----------------------------------------------------------------------------

GAIN = "   * - Stage-1 residue gain error, full-scale residue"
GAIN_LIMITS = {"stage1_gain_error": (None, 0.4, "%")}
GAIN_SOURCES = {"stage1_gain_error": "both"}


def gain_values(tmp_path, name, figures, unit="%"):
    text = HEADER + "".join(f"stage1_gain_error,{where},{value},{unit},schematic\n"
                            for where, value in figures)
    (tmp_path / name).mkdir()
    return datasheet.read_values(write(tmp_path / name, text))


def gain_row(tmp_path, here, own, unit="%"):
    values = gain_values(tmp_path, "kunar", here)
    own_values = gain_values(tmp_path, "mdac1", own, unit)
    lines = datasheet.table_lines(values, GAIN_LIMITS, GAIN_SOURCES, "run",
                                  {"stage1_gain_error": own_values.get("stage1_gain_error")})
    return lines[lines.index(GAIN):][:8]


HERE = [("ss_cold temp=-40", "0.12"), ("tt temp=27", "0.0046"), ("ff_hot temp=85", "0.162")]
OWN = [("tt", "0.096"), ("ss_cold", "0.05"), ("ff_hot", "0.07")]


def test_own_row_takes_typ_from_its_configuration_and_withdraws_min(tmp_path):
    row = gain_row(tmp_path, HERE, OWN)
    assert row[1:5] == ["     - --", "     - 0.096", "     - 0.162", "     - %"]
    assert row[6] == "     - both"


@pytest.mark.parametrize("here, own, worst", [
    (HERE, OWN, "0.162"),
    ([("tt temp=27", "0.0046"), ("ff_hot temp=85", "0.03")], OWN, "0.096"),
])
def test_own_row_max_is_the_worse_of_both_runs(tmp_path, here, own, worst):
    assert gain_row(tmp_path, here, own)[3] == f"     - {worst}"


@pytest.mark.parametrize("own, unit", [([("ss_cold", "0.05")], "%"), (OWN, "dB")])
def test_own_row_without_tt_or_with_another_unit_fails(tmp_path, own, unit):
    with pytest.raises(MeasureError):
        gain_row(tmp_path, HERE, own, unit)


def test_own_row_missing_from_its_configuration_fails(tmp_path):
    values = gain_values(tmp_path, "kunar", HERE)
    for own in ({}, None):
        with pytest.raises(MeasureError):
            datasheet.table_lines(values, GAIN_LIMITS, GAIN_SOURCES, "run", own)


def test_own_row_source_names_both_netlists(tmp_path):
    spec = runs(tmp_path / "kunar", "mdac1_gain", EXTRACTED)
    own = runs(tmp_path / "mdac1", "mdac1_gain", SCHEMATIC)
    benches = {"stage1_gain_error": "mdac1_gain"}
    assert datasheet.source_text("stage1_gain_error", spec, benches,
                                 {"kunar_mdac1": own}) == \
        ("Typ from kunar_mdac1.toml, schematic; Max the worse of it and "
         "schematic, kunar_mdac1 and kunar_ota1 extracted")
    with pytest.raises(MeasureError):
        datasheet.source_text("stage1_gain_error", spec, benches, {})
