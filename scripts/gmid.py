#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py    gm/ID tables of the kit devices from ngspice
# ----------------------------------------------------------------------------
"""Build gm/ID tables from DC sweeps and look sizes up in them.

`python3 scripts/gmid.py` writes build/gmid/DEVICE_CORNER.csv for every device
and corner. `width_for(device, corner, current, gm_id, length, vds)` returns the
width that carries a current at a gm/ID.
"""

import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "build", "gmid")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

# name: process, supply, temperature, res/cap file stem
CORNERS = {
    "tt":      ("tt", 1.8, 27,  "nom",  "res_typical__cap_typical"),
    "ss_cold": ("ss", 1.7, -40, "high", "res_high__cap_high"),
    "ff_hot":  ("ff", 1.9, 85,  "low",  "res_low__cap_low"),
}

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0]
DRAIN_VOLTAGES = [0.2, 0.5, 0.9]
WIDTH = 10.0
COLUMNS = ["l", "vds", "vgs", "id_w", "gm_id", "gm_gds", "ft", "vth", "vdsat"]


def header(corner):
    process, vdd, temp, passive, rescap = CORNERS[corner]
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{passive}.spice",
        f".include {KIT}/continuous/parameters_cap_{passive}.spice",
    ]
    for name in ["models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"]:
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines)


def lengths(device):
    # pfet_01v8_lvt is not modelled below 0.35 um
    return [max(length, 0.35) if device == "pfet_01v8_lvt" else length for length in LENGTHS]


def sweep_deck(device, corner, length, output):
    sign = -1 if device.startswith("p") else 1
    inner = f"@m.xm.msky130_fd_pr__{device}"
    diffusion = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)
    names = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
    probes = " ".join(f"{inner}[{n}]" for n in names)
    return f"""gmid sweep
{header(corner)}
xm d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} ad={diffusion} as={diffusion} pd={perimeter} ps={perimeter}
vd d 0 0
vg g 0 0
vb b 0 0
.save {probes}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vds {' '.join(str(sign * v) for v in DRAIN_VOLTAGES)}
  alter vd dc = $vds
  dc vg 0 {sign * 1.8} {sign * 0.01}
  wrdata {output}_$vds {probes}
end
.endc
.end
"""


def build(device, corner):
    rows = []
    with tempfile.TemporaryDirectory() as work:
        for length in lengths(device):
            stem = os.path.join(work, "sweep")
            deck = os.path.join(work, "sweep.sp")
            with open(deck, "w") as handle:
                handle.write(sweep_deck(device, corner, length, stem))
            run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
            sign = -1 if device.startswith("p") else 1
            for vds in DRAIN_VOLTAGES:
                path = f"{stem}_{sign * vds}"
                if run.returncode != 0 or not os.path.exists(path):
                    raise RuntimeError(f"{device} {corner} L={length}: ngspice failed\n{run.stdout[-2000:]}")
                data = np.loadtxt(path, skiprows=1)
                vgs, current, gm, gds, cgg, vth, vdsat = (np.abs(data[:, k]) for k in range(7))
                keep = current > 1e-12
                for k in np.nonzero(keep)[0]:
                    rows.append([length, vds, vgs[k], current[k] / WIDTH, gm[k] / current[k],
                                 gm[k] / gds[k], gm[k] / (2 * np.pi * cgg[k]), vth[k], vdsat[k]])
    os.makedirs(TABLES, exist_ok=True)
    with open(os.path.join(TABLES, f"{device}_{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)


def load(device, corner, directory=TABLES):
    path = os.path.join(directory, f"{device}_{corner}.csv")
    with open(path) as handle:
        reader = csv.reader(handle)
        if next(reader) != COLUMNS:
            raise ValueError(f"{path}: unexpected columns")
        table = np.array([[float(value) for value in row] for row in reader])
    if table.size == 0:
        raise ValueError(f"{path}: empty table")
    return table


def lookup(device, corner, gm_id, length, vds, column="id_w", directory=TABLES):
    """Value of a column at a gm/ID, interpolated along the VGS sweep of one L and VDS."""
    table = load(device, corner, directory)
    rows = table[(np.isclose(table[:, 0], length)) & (np.isclose(table[:, 1], vds))]
    if len(rows) == 0:
        raise KeyError(f"{device} {corner}: no sweep at L={length} VDS={vds}")
    # gm/ID falls monotonically with VGS above weak inversion
    peak = int(np.argmax(rows[:, 4]))
    falling = rows[peak:]
    if not falling[-1, 4] <= gm_id <= falling[0, 4]:
        raise ValueError(f"gm/ID {gm_id} outside {falling[-1, 4]:.2f} to {falling[0, 4]:.2f}")
    target = COLUMNS.index(column)
    return float(np.interp(gm_id, falling[::-1, 4], falling[::-1, target]))


def width_for(device, corner, current, gm_id, length, vds, directory=TABLES):
    return current / lookup(device, corner, gm_id, length, vds, "id_w", directory)


def main():
    for device in DEVICES:
        for corner in CORNERS:
            build(device, corner)
            print(f"{device}_{corner}.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
