# ============================================================================
# switch_ron.py   on-resistance sweep of every mid-rail transmission gate
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
STEP = 1e-3
SWEEP = (0.4, 1.4, 0.01)
INPUT_CELL = "kunar_mdac1"
INPUT_PINS = ("INP", "INN")


class MeasureError(Exception):
    pass


def devices(text):
    """Device lines of a netlist, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "Xx" and len(words) >= 6 and words[5] in (NMOS, PMOS):
            found.append({"name": words[0], "d": words[1], "g": words[2], "s": words[3],
                          "model": words[5], "params": " ".join(words[6:])})
    return found


def subcircuits(text):
    """Body text of each .subckt in a netlist, by name."""
    bodies, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1], []
        elif words and words[0].lower() == ".ends" and name:
            bodies[name] = "\n".join(lines)
            name = None
        elif name:
            lines.append(line)
    return bodies


def transmission_gates(text):
    """Low-threshold NMOS and PMOS fingers in parallel across the same two nodes.

    An extracted layout gives each finger of a wide gate as its own device,
    so every finger across a pair of nodes belongs to one gate.
    """
    groups = {}
    for device in devices(text):
        ends = frozenset((device["d"], device["s"]))
        groups.setdefault(ends, {NMOS: [], PMOS: []})[device["model"]].append(device)
    return [(group[NMOS], group[PMOS]) for group in groups.values() if group[NMOS] and group[PMOS]]


def deck(gates, header):
    lines = ["switch_ron sweep", f".include {header}",
             "Vsupply vdd 0 {vdd}", "Vlevel level 0 0.9"]
    for index, (nmos, pmos) in enumerate(gates):
        lines.append(f"Vstep{index} far{index} level {STEP}")
        for finger, n in enumerate(nmos):
            lines.append(f"XN{index}_{finger} level vdd far{index} 0 {NMOS} {n['params']}")
        for finger, p in enumerate(pmos):
            lines.append(f"XP{index}_{finger} level 0 far{index} vdd {PMOS} {p['params']}")
    start, stop, step = SWEEP
    lines += [".control", "set num_threads=1", f"dc Vlevel {start} {stop} {step}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata switch_ron.txt " + " ".join(f"i(vstep{index})" for index in range(len(gates))),
              ".endc", ".end", ""]
    return "\n".join(lines)


def resistances(path, count):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no sweep file {path}")
    rows = path.read_text().split("\n")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise MeasureError(f"garbled sweep file {path}") from None
    if data.ndim != 2 or data.shape[1] != count + 1 or len(data) < 10:
        raise MeasureError(f"sweep file {path} does not hold {count} gates")
    current = np.abs(data[:, 1:])
    if np.any(current <= 0):
        raise MeasureError("a gate carries no current")
    return data[:, 0], STEP / current


def summarise(names, levels, ohms, input_cell):
    peaks = ohms.max(axis=0)
    worst = int(np.argmax(peaks))
    result = {"ron_max_kohm": float(peaks[worst] / 1e3), "ron_worst_switch": names[worst]}
    if input_cell not in {name.split(":")[0] for name in names}:
        return result
    sides = []
    for pin in INPUT_PINS:
        columns = [index for index, name in enumerate(names)
                   if name.startswith(input_cell + ":") and pin in name.split(":")[2:]]
        if not columns:
                raise MeasureError(f"no input gate on {pin} in {input_cell}")
        parallel = 1 / (1 / ohms[:, columns]).sum(axis=1)
        sides.append((parallel.max(), parallel.max() - parallel.min()))
    result["input_ron_ohm"] = float(max(side[0] for side in sides))
    result["input_ron_spread_ohm"] = float(max(side[1] for side in sides))
    return result


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ.get("SIGNOFF_HEADER")
    try:
        if not header or not Path(header).is_file():
            raise MeasureError("no SIGNOFF_HEADER to include")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not Path(netlist).is_file():
            raise MeasureError("no SIGNOFF_NETLIST to read")
        gates, names = [], []
        for cell, body in sorted(subcircuits(Path(netlist).read_text()).items()):
            for nmos, pmos in transmission_gates(body):
                gates.append((nmos, pmos))
                first = nmos[0]
                names.append(f"{cell}:{first['name']}:{first['d']}:{first['s']}")
        if not gates:
            raise MeasureError("no transmission gate found")
        (folder / "switch_ron.sp").write_text(deck(gates, header))
        run = subprocess.run(["ngspice", "-b", "switch_ron.sp"], cwd=folder,
                             capture_output=True, text=True)
        (folder / "switch_ron.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.M):
            raise MeasureError("ngspice failed, see switch_ron.log")
        levels, ohms = resistances(folder / "switch_ron.txt", len(gates))
        result = summarise(names, levels, ohms, INPUT_CELL)
    except MeasureError as error:
        print(f"switch_ron: {error}", file=sys.stderr)
        return 1
    for name, peak in zip(names, ohms.max(axis=0)):
        print(f"# {name} peak {peak:.0f} ohm")
    print(f"# worst switch {result['ron_worst_switch']}")
    print(f"switches = {len(gates)}")
    print(f"ron_max_kohm = {result['ron_max_kohm']:.3f}")
    if "input_ron_ohm" in result:
        print(f"input_ron_ohm = {result['input_ron_ohm']:.1f}")
        print(f"input_ron_spread_ohm = {result['input_ron_spread_ohm']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
