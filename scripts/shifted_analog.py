# ============================================================================
# shifted_analog.py   bench-only top level with moved sub-ADC thresholds
# ============================================================================
"""Writes benches/kunar_analog_shifted.inc from spice/kunar_analog.spice."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SHIFTED_SUBADC = """\
* Bench only: series sources move each comparator's threshold, dh for DH
* (nominal +0.2 V) and dl for DL (nominal -0.2 V), in differential volts.
.subckt kunar_subadc_shifted INP INN T08 T10 CK DH DHB DL DLB VDD VSS dh=0 dl=0
Vhp       hp    T10   {dh/2}
Vhn       hn    T08   {-dh/2}
Vlp       lp    T08   {dl/2}
Vln       ln    T10   {-dl/2}
x_high    INP INN hp hn CK DH DHB VDD VSS kunar_comparator
x_low     INP INN lp ln CK DL DLB VDD VSS kunar_comparator
.ends kunar_subadc_shifted
"""

INSTANCE = re.compile(r"^(Xsub(\d)\s.*\s)kunar_subadc\s*$")


def shifted(analog_text):
    lines = []
    stages = 0
    for line in analog_text.splitlines():
        match = INSTANCE.match(line)
        if match:
            stage = match.group(2)
            line = f"{match.group(1)}kunar_subadc_shifted dh={{shift_high_{stage}}} dl={{shift_low_{stage}}}"
            stages += 1
        lines.append(line)
    if stages != 6:
        raise SystemExit(f"shifted_analog: found {stages} sub-ADC instances, expected 6")
    text = "\n".join(lines) + "\n"
    text = re.sub(r"^\.subckt kunar_analog\b", ".subckt kunar_analog_shifted", text, flags=re.M)
    text = re.sub(r"^\.ends kunar_analog\b", ".ends kunar_analog_shifted", text, flags=re.M)
    if ".subckt kunar_analog_shifted" not in text or ".ends kunar_analog_shifted" not in text:
        raise SystemExit("shifted_analog: no kunar_analog subcircuit found")
    return text


def write(path):
    body = shifted((ROOT / "spice/kunar_analog.spice").read_text())
    header = ["* kunar_analog_shifted.inc   written by scripts/shifted_analog.py from",
              "* spice/kunar_analog.spice; bench only", ""]
    Path(path).write_text("\n".join(header) + SHIFTED_SUBADC + "\n" + body)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else ROOT / "benches/kunar_analog_shifted.inc")
