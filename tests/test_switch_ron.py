# ============================================================================
# test_switch_ron.py   transmission-gate search and on-resistance summary
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import switch_ron  # noqa: E402

NETLIST = """
.subckt kunar_mdac1 INP INN OUT VDD VSS
XA INP PS FP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XB FP PSB INP VDD sky130_fd_pr__pfet_01v8_lvt w=8
+ l=0.35
XC INN PS FN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
XD INN PSB FN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
XE OUT PS VCMI VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15
XF OUT PA REF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends kunar_mdac1
"""

# an extracted gate: three NMOS and two PMOS fingers, drain and source either way
EXTRACTED = """
.subckt kunar_mdac1 INP INN VDD VSS
X0 fp PS INP VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15
X1 INP PS fp VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15
X2 fp PS INP VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15
X3 INP PSB fp VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.35
X4 fp PSB INP VDD sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.35
X5 fn PS INN VSS sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15
.ends kunar_mdac1
"""


def test_gates_are_pairs_across_the_same_nodes():
    bodies = switch_ron.subcircuits(NETLIST)
    gates = switch_ron.transmission_gates(bodies["kunar_mdac1"])
    assert [([n["name"] for n in nmos], [p["name"] for p in pmos]) for nmos, pmos in gates] == \
        [(["XA"], ["XB"]), (["XC"], ["XD"])]
    assert "l=0.35" in gates[0][1][0]["params"]


def test_fingers_of_an_extracted_gate_form_one_gate():
    gates = switch_ron.transmission_gates(switch_ron.subcircuits(EXTRACTED)["kunar_mdac1"])
    assert len(gates) == 1
    nmos, pmos = gates[0]
    assert [n["name"] for n in nmos] == ["X0", "X1", "X2"]
    assert [p["name"] for p in pmos] == ["X3", "X4"]
    deck = switch_ron.deck(gates, "header.spice")
    assert deck.count("sky130_fd_pr__nfet_01v8_lvt") == 3
    assert deck.count("sky130_fd_pr__pfet_01v8_lvt") == 2


def sweep(peaks):
    levels = np.linspace(0.4, 1.4, 101)
    shape = 1 + np.exp(-((levels - 0.95) / 0.1) ** 2)
    return levels, np.column_stack([peak / 2 * shape for peak in peaks])


def test_summary_picks_the_worst_in_both_orders():
    names = ["kunar_mdac1:XA:INP:FP", "kunar_mdac1:XC:INN:FN", "kunar_mdac1:XK:RTP:VCM"]
    for peaks, worst in (([200, 300, 9000], "XK"), ([200, 12000, 9000], "XC")):
        levels, ohms = sweep(peaks)
        result = switch_ron.summarise(names, levels, ohms, "kunar_mdac1")
        assert result["ron_max_kohm"] == pytest.approx(max(peaks) / 1e3, rel=1e-3)
        assert result["ron_worst_switch"].split(":")[1] == worst


def test_input_gates_of_a_side_add_in_parallel():
    names = ["kunar_mdac1:XA:INP:FP", "kunar_mdac1:XB:INP:AP", "kunar_mdac1:XC:INN:FN"]
    levels, ohms = sweep([400, 400, 300])
    result = switch_ron.summarise(names, levels, ohms, "kunar_mdac1")
    # INP: two 400 ohm peaks in parallel make 200 ohm; INN alone peaks at 300 ohm
    assert result["input_ron_ohm"] == pytest.approx(300.0, rel=1e-3)
    assert result["input_ron_spread_ohm"] == pytest.approx(150.0, rel=1e-2)


def test_other_cells_have_no_input_figures():
    levels, ohms = sweep([400])
    result = switch_ron.summarise(["kunar_mdac3:XK:RTP:VCM"], levels, ohms, "kunar_mdac1")
    assert "input_ron_ohm" not in result


def test_sweep_file_checks(tmp_path):
    with pytest.raises(switch_ron.MeasureError):
        switch_ron.resistances(tmp_path / "none.txt", 2)
    path = tmp_path / "switch_ron.txt"
    path.write_text("v-sweep i(vstep0)\n" + "\n".join(f"{0.4 + i * 0.01} 1e-5" for i in range(20)))
    with pytest.raises(switch_ron.MeasureError):
        switch_ron.resistances(path, 2)
    levels, ohms = switch_ron.resistances(path, 1)
    assert ohms[0, 0] == pytest.approx(100.0)
    path.write_text("v-sweep i(vstep0)\n0.4 garbage\n")
    with pytest.raises(switch_ron.MeasureError):
        switch_ron.resistances(path, 1)


def test_command_without_signoff_inputs_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/switch_ron.py")], cwd=tmp_path,
                         capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert "ron_max_kohm" not in run.stdout
