# ----------------------------------------------------------------------------
# test_gmid.py    tests of the gm/ID lookup
# ----------------------------------------------------------------------------
import csv
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gmid  # noqa: E402

# L, VDS, VGS, ID/W, gm/ID, gm/gds, fT, Vth, Vdsat
ROWS = [
    [0.5, 0.5, 0.40, 1e-8, 24.0, 40, 1e7, 0.45, 0.05],
    [0.5, 0.5, 0.50, 1e-7, 20.0, 50, 1e8, 0.45, 0.06],
    [0.5, 0.5, 0.60, 1e-6, 14.0, 60, 1e9, 0.45, 0.09],
    [0.5, 0.5, 0.70, 4e-6, 10.0, 55, 3e9, 0.45, 0.14],
    [1.0, 0.5, 0.60, 5e-7, 16.0, 90, 3e8, 0.47, 0.08],
    [1.0, 0.5, 0.70, 2e-6, 11.0, 95, 9e8, 0.47, 0.13],
]


@pytest.fixture
def tables(tmp_path):
    with open(tmp_path / "nfet_01v8_tt.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(gmid.COLUMNS)
        writer.writerows(ROWS)
    return tmp_path


def test_row_exactly(tables):
    assert gmid.lookup("nfet_01v8", "tt", 14.0, 0.5, 0.5, "vgs", tables) == pytest.approx(0.60)
    assert gmid.width_for("nfet_01v8", "tt", 10e-6, 10.0, 0.5, 0.5, tables) == pytest.approx(2.5)


def test_between_rows(tables):
    # halfway in gm/ID between 14 and 10 is halfway in ID/W
    assert gmid.lookup("nfet_01v8", "tt", 12.0, 0.5, 0.5, "id_w", tables) == pytest.approx(2.5e-6)
    assert gmid.lookup("nfet_01v8", "tt", 11.0, 1.0, 0.5, "vgs", tables) == pytest.approx(0.70)


def test_outside_range_fails(tables):
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", "tt", 30.0, 0.5, 0.5, "id_w", tables)
    with pytest.raises(KeyError):
        gmid.lookup("nfet_01v8", "tt", 12.0, 2.0, 0.5, "id_w", tables)


def test_missing_table_fails(tables):
    with pytest.raises(OSError):
        gmid.lookup("pfet_01v8", "tt", 12.0, 0.5, 0.5, "id_w", tables)


def test_garbled_table_fails(tables):
    (tables / "nfet_01v8_ss_cold.csv").write_text("vgs,id\n0.5,abc\n")
    with pytest.raises(ValueError):
        gmid.lookup("nfet_01v8", "ss_cold", 12.0, 0.5, 0.5, "id_w", tables)
