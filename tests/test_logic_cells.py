# ============================================================================
# test_logic_cells.py   SPICE writer for the synthesised logic
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_cells  # noqa: E402

KIT = """
.subckt nokit_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB nfet w=0.42 l=0.15
.ends
.subckt nokit_dfrtp CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
"""

MODULE = {
    "ports": {
        "Q": {"direction": "output", "bits": [5, 6]},
        "CLK": {"direction": "input", "bits": [2]},
        "A": {"direction": "input", "bits": [3]},
    },
    "cells": {
        "$inv": {"type": "nokit_inv", "connections": {"A": [3], "Y": [7]}},
        "$reg1": {"type": "nokit_dfrtp", "connections": {"CLK": [2], "D": [7], "RESET_B": ["1"], "Q": [5]}},
        "$reg2": {"type": "nokit_dfrtp", "connections": {"CLK": [2], "D": ["0"], "RESET_B": [3], "Q": [6]}},
    },
}

NAMES = ("CLK", "A", "Q")


def lines(text):
    return [line for line in text.splitlines() if line]


def test_pins_read_across_continuation_lines():
    pins = logic_cells.subckt_pins(KIT)
    assert pins["nokit_dfrtp"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_ports_in_given_order_most_significant_first():
    text = logic_cells.spice(MODULE, logic_cells.subckt_pins(KIT), "/kit.spice", "top", NAMES)
    assert lines(text)[0] == ".include /kit.spice"
    assert lines(text)[1] == ".subckt top CLK A Q_1 Q_0 VDD VSS"


def test_instances_wired_by_pin_name_with_supplies_and_constants():
    text = logic_cells.spice(MODULE, logic_cells.subckt_pins(KIT), "/kit.spice", "top", NAMES)
    assert lines(text)[2:] == [
        "X1 A VSS VSS VDD VDD n7 nokit_inv",
        "X2 CLK n7 VDD VSS VSS VDD VDD Q_0 nokit_dfrtp",
        "X3 CLK VSS A VSS VSS VDD VDD Q_1 nokit_dfrtp",
        ".ends top",
    ]


@pytest.mark.parametrize("change", [
    lambda m: m["cells"]["$inv"].update(type="nokit_nand"),
    lambda m: m["cells"]["$inv"]["connections"].update(A=["x"]),
    lambda m: m["cells"]["$inv"]["connections"].pop("A"),
    lambda m: m["cells"]["$inv"]["connections"].update(B=[3]),
    lambda m: m["ports"].pop("A"),
    lambda m: m["ports"]["Q"].update(bits=[5, 5]),
    lambda m: m["ports"]["Q"].update(bits=["0", 6]),
])
def test_unwritable_netlist_fails(change):
    module = {"ports": {k: dict(v) for k, v in MODULE["ports"].items()},
              "cells": {k: {"type": v["type"], "connections": dict(v["connections"])}
                        for k, v in MODULE["cells"].items()}}
    change(module)
    with pytest.raises(logic_cells.NetlistError):
        logic_cells.spice(module, logic_cells.subckt_pins(KIT), "/kit.spice", "top", NAMES)
