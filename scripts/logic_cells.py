# ============================================================================
# logic_cells.py   kunar_digital synthesised to kit cells as SPICE
# ============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kunar_digital.sv"
TOP = "kunar_digital"
LIBRARY = "sky130_fd_sc_hd"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
PORTS = ("CLK", "EN", "RATE", "RST_N", "S1", "S2", "S3", "S4", "S5", "S6", "F", "D", "VALID")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def subckt_pins(text):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def port_nodes(ports, names):
    """Node name of each port bit, most significant first, as VECTOR_BIT."""
    if sorted(ports) != sorted(names):
        raise NetlistError(f"ports {sorted(ports)} differ from {sorted(names)}")
    nodes = {}
    order = []
    for name in names:
        port = ports[name]
        bits = port["bits"]
        for index in reversed(range(len(bits))):
            bit = bits[index]
            if isinstance(bit, str):
                raise NetlistError(f"port {name}[{index}] is tied to {bit}")
            node = f"{name}_{index}" if len(bits) > 1 else name
            if bit in nodes:
                raise NetlistError(f"port bits {nodes[bit]} and {node} share one net")
            nodes[bit] = node
            order.append((port["direction"], node))
    return nodes, order


def spice(module, pins, kit_spice, top=TOP, names=PORTS):
    """SPICE text of a Yosys JSON module whose cells are all kit cells."""
    nodes, order = port_nodes(module["ports"], names)
    inputs = [node for direction, node in order if direction == "input"]
    outputs = [node for direction, node in order if direction == "output"]
    if len(inputs) + len(outputs) != len(order):
        raise NetlistError("only input and output ports are supported")

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise NetlistError(f"undriven or unknown bit '{bit}'")
            return CONSTANTS[bit]
        return nodes.get(bit, f"n{bit}")

    lines = [f".include {kit_spice}", "",
             f".subckt {top} {' '.join(inputs + outputs)} VDD VSS"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {name} is {kind}, which the kit's SPICE lacks")
        words = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                words.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise NetlistError(f"{name}.{pin} has {len(bits)} bits")
                words.append(node(bits[0]))
            else:
                raise NetlistError(f"{name}.{pin} of {kind} is not connected")
        extra = set(cell["connections"]) - set(pins[kind])
        if extra:
            raise NetlistError(f"{name} connects {sorted(extra)}, which {kind} lacks")
        lines.append(f"X{number} {' '.join(words)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synthesise(liberty, folder):
    netlist = Path(folder) / f"{TOP}.json"
    script = "; ".join([
        f"read_slang --top {TOP} {RTL}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
        f"abc -liberty {liberty} -dont_use *lpflow* -dont_use *probe*",
        "opt_clean -purge",
        f"write_json {netlist}",
    ])
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-p", script], env=env,
                            capture_output=True, text=True)
    if result.returncode != 0 or not netlist.exists():
        raise NetlistError(f"yosys failed:\n{result.stdout}{result.stderr}")
    return json.loads(netlist.read_text())["modules"][TOP]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / LIBRARY
    liberty = kit / "lib" / f"{LIBRARY}__tt_025C_1v80.lib"
    kit_spice = kit / "spice" / f"{LIBRARY}.spice"
    try:
        with tempfile.TemporaryDirectory() as folder:
            module = synthesise(liberty, folder)
        text = spice(module, subckt_pins(kit_spice.read_text()), kit_spice)
    except NetlistError as error:
        sys.exit(f"logic_cells.py: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* {args.output.name}   {TOP} as {LIBRARY} cells, "
                           f"written by scripts/logic_cells.py\n\n" + text)


if __name__ == "__main__":
    main()
