#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# comparator_table.py   kunar_comparator delay and offset tables
# -----------------------------------------------------------------------------

import argparse
import csv
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

CORNERS = {
    "tt":      {"process": "tt", "vdd": 1.8, "temp": 27,  "passives": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.7, "temp": -40, "passives": "high"},
    "ff_hot":  {"process": "ff", "vdd": 1.9, "temp": 85,  "passives": "low"},
}

FCLK = 5e6
VCM = 0.9
TAPS = {-0.4: (0.7, 1.1), -0.2: (0.8, 1.0), 0.0: (0.9, 0.9), 0.2: (1.0, 0.8), 0.4: (1.1, 0.7)}

# The negative thresholds mirror these, the comparator being symmetric.
# Mismatch runs at threshold 0 alone, since every threshold uses the same devices.
THRESHOLDS = (0.0, 0.2, 0.4)
MISMATCH_THRESHOLDS = (0.0,)
OVERDRIVES_MV = [0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0]
SAMPLES = 30
SEED = 1

# Staircases stay off zero, where a mismatch-free latch is balanced exactly
# and the time step collapses.
COARSE_MV = np.arange(-62.0, 62.01, 4.0)
FINE_MV = np.arange(-3.875, 3.876, 0.25)


class MeasurementError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------

def crossing_time(time, value, level, start, stop, rising=True):
    """First time in [start, stop] where value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasurementError("waveform is empty or its vectors differ in length")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g}")
    t = time[inside]
    v = value[inside] - level
    if not rising:
        v = -v
    hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"no {direction} crossing of {level:g} between {start:g} and {stop:g}")
    k = hits[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def sample_at(time, value, at):
    time = np.asarray(time, dtype=float)
    if not (time[0] <= at <= time[-1]):
        raise MeasurementError(f"time {at:g} is outside the run")
    return float(np.interp(at, time, value))


def decision(time, q, qb, at, supply):
    """Latched decision at one instant: 1, 0, or an error when Q and QB disagree."""
    high = sample_at(time, q, at) > 0.5 * supply
    low = sample_at(time, qb, at) > 0.5 * supply
    if high == low:
        raise MeasurementError(f"Q and QB are not complementary at {at:g}")
    return int(high)


def staircase_threshold(levels, decisions):
    """Threshold of a comparator stepped through ascending levels.

    The threshold is taken halfway between the last level that decided 0 and
    the level above it, counting the zeros so that one stray decision near
    the threshold moves it by at most one step.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.size < 2 or levels.size != decisions.size:
        raise MeasurementError("staircase levels and decisions differ in length")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("staircase levels must ascend")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("decisions must be 0 or 1")
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == levels.size:
        raise MeasurementError("threshold lies outside the staircase")
    return 0.5 * (levels[zeros - 1] + levels[zeros])


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        head = lines.index("Variables:")
        names = [lines[head + 1 + k].split()[1] for k in range(nvar)]
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} is not an ngspice ASCII raw file") from error
    numbers = []
    for line in lines[start:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise MeasurementError(f"{path} holds a garbled value: {line!r}") from error
    if len(numbers) != nvar * npts or npts < 2:
        raise MeasurementError(f"{path} holds {len(numbers)} values, expected {nvar * npts}")
    data = np.array(numbers).reshape(npts, nvar)
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def header(corner, mismatch):
    """Model header of the corner, as signoff writes it."""
    c = CORNERS[corner]
    fet = c["process"]
    passives = c["passives"]
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
              "low": "res_low__cap_low"}[passives]
    lines = [
        f"* comparator table at {corner}",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in (f"parameters_fet_{fet}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {PDK / 'continuous' / name}.spice")
    lines += [
        f".include {PDK / 'corners' / fet}.spice",
        f".include {PDK / 'corners' / fet / 'specialized_cells.spice'}",
        f".include {PDK / 'rescap' / rescap}.spice",
        f".include {PDK / 'rescap' / rescap}__lin.spice",
        f".option seed={SEED}",
        f".temp {c['temp']}",
        f".include {ROOT / 'spice' / 'kunar_comparator.spice'}",
    ]
    return lines


def pwl(times_levels):
    points = " ".join(f"{t:.4e} {v:.6f}" for t, v in times_levels)
    return f"pwl({points})"


def staircase_sources(name, threshold, levels_v, period):
    """Signal pair stepping through levels_v (relative to the threshold)."""
    plus, minus = [], []
    for k, x in enumerate(levels_v):
        d = threshold + x
        edge = k * period
        plus += [(edge + 0.5e-9 if k else 0.0, VCM + d / 2)]
        minus += [(edge + 0.5e-9 if k else 0.0, VCM - d / 2)]
        plus += [((k + 1) * period, VCM + d / 2)]
        minus += [((k + 1) * period, VCM - d / 2)]
    return [
        f"vsp_{name} sp_{name}_s 0 {pwl(plus)}",
        f"vsn_{name} sn_{name}_s 0 {pwl(minus)}",
        f"rsp_{name} sp_{name}_s sp_{name} 50",
        f"rsn_{name} sn_{name}_s sn_{name} 50",
    ]


def comparator_deck(corner, mismatch, instances, cycles, raw, step=50e-12):
    """instances: list of (name, threshold, levels relative to it, in volts)."""
    c = CORNERS[corner]
    period = 1 / FCLK
    lines = header(corner, mismatch)
    lines += [
        f"vdd vdd 0 {c['vdd']}",
        f"vck ck_s 0 pulse(0 {c['vdd']} {period / 4:.4e} 0.5n 0.5n {period / 2 - 0.5e-9:.4e} {period:.4e})",
        "rck ck_s ck 50",
    ]
    for tap, value in ((7, 0.7), (8, 0.8), (9, 0.9), (10, 1.0), (11, 1.1)):
        lines.append(f"vt{tap:02d} t{tap:02d} 0 {value}")
    saves = ["v(ck)"]
    for name, threshold, levels_v in instances:
        refp, refn = TAPS[threshold]
        tp = f"t{round(refp * 10):02d}"
        tn = f"t{round(refn * 10):02d}"
        lines += staircase_sources(name, threshold, levels_v, period)
        lines += [
            f"rrp_{name} {tp} rp_{name} 10",
            f"rrn_{name} {tn} rn_{name} 10",
            f"x_{name} sp_{name} sn_{name} rp_{name} rn_{name} ck q_{name} qb_{name} vdd 0 kunar_comparator",
            f"cq_{name} q_{name} 0 5f",
            f"cqb_{name} qb_{name} 0 5f",
        ]
        saves += [f"v(q_{name})", f"v(qb_{name})"]
    lines += [
        f".tran {step:.3e} {cycles * period:.4e}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "save " + " ".join(saves),
        "run",
        f"write {raw} " + " ".join(saves),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(text, workdir, name):
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    raw = workdir / f"{name}.raw"
    deck.write_text(text.replace("RAWFILE", str(raw)))
    if raw.exists():
        raw.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise MeasurementError(f"ngspice failed on {deck}, see {name}.log")
    return read_ascii_raw(raw)


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def decision_times(period, cycles):
    return [period / 4 + k * period for k in range(cycles)]


def delay_table(corner, workdir):
    """Worst delay of decisions 2 to 6 at each overdrive, alternating in sign.

    A decision that goes the wrong way, which the bench's unequal source
    impedances can cause at small overdrive, is written as a row with no delay.
    """
    period = 1 / FCLK
    cycles = 6
    signs = [(-1) ** (k + 1) for k in range(cycles)]
    instances = []
    for threshold in THRESHOLDS:
        for od in OVERDRIVES_MV:
            name = f"d{len(instances)}"
            instances.append((name, threshold, [s * od * 1e-3 for s in signs], od))
    text = comparator_deck(corner, False, [i[:3] for i in instances], cycles, "RAWFILE")
    wave = run_deck(text, workdir, f"delay_{corner}")
    supply = CORNERS[corner]["vdd"]
    time = wave["time"]
    rows = []
    for name, threshold, _, od in instances:
        edges = [crossing_time(time, wave["v(ck)"], supply / 2, t - 2e-9, t + 2e-9)
                 for t in decision_times(period, cycles)]
        q, qb = wave[f"v(q_{name})"], wave[f"v(qb_{name})"]
        wrong = sum(decision(time, q, qb, edge + period / 4, supply) != (sign > 0)
                    for edge, sign in zip(edges, signs))
        worst = 0.0
        if wrong == 0:
            for edge, sign in list(zip(edges, signs))[1:]:
                output = q if sign > 0 else qb
                worst = max(worst, crossing_time(time, output, supply / 2, edge, edge + period / 4) - edge)
        rows.append({"corner": corner, "threshold_v": threshold, "overdrive_mv": od,
                     "wrong_decisions": wrong,
                     "delay_ns": round(worst * 1e9, 4) if wrong == 0 else ""})
    return rows


def staircase_decisions(wave, name, period, cycles, supply):
    times = decision_times(period, cycles)
    return [decision(wave["time"], wave[f"v(q_{name})"], wave[f"v(qb_{name})"], t + period / 4, supply)
            for t in times]


def offset_table(corner, mismatch, workdir):
    period = 1 / FCLK
    supply = CORNERS[corner]["vdd"]
    count = SAMPLES if mismatch else 1
    tag = "mm" if mismatch else "nom"
    rows = []
    for threshold in (MISMATCH_THRESHOLDS if mismatch else THRESHOLDS):
        names = [f"o{k}" for k in range(count)]
        coarse = COARSE_MV * 1e-3
        text = comparator_deck(corner, mismatch, [(n, threshold, coarse) for n in names],
                               coarse.size, "RAWFILE")
        wave = run_deck(text, workdir, f"coarse_{corner}_{tag}_{threshold:+.1f}")
        estimates = [staircase_threshold(coarse, staircase_decisions(wave, n, period, coarse.size, supply))
                     for n in names]

        fine = [e + FINE_MV * 1e-3 for e in estimates]
        text = comparator_deck(corner, mismatch, [(n, threshold, f) for n, f in zip(names, fine)],
                               FINE_MV.size, "RAWFILE")
        wave = run_deck(text, workdir, f"fine_{corner}_{tag}_{threshold:+.1f}")
        for k, (n, f) in enumerate(zip(names, fine)):
            value = staircase_threshold(f, staircase_decisions(wave, n, period, f.size, supply))
            rows.append({"corner": corner, "threshold_v": threshold, "mismatch": int(mismatch),
                         "instance": k, "offset_mv": round(value * 1e3, 3)})
    return rows


def summarize(rows):
    out = []
    keys = sorted({(r["corner"], r["threshold_v"], r["mismatch"]) for r in rows})
    for corner, threshold, mismatch in keys:
        values = np.array([r["offset_mv"] for r in rows
                           if (r["corner"], r["threshold_v"], r["mismatch"]) == (corner, threshold, mismatch)])
        out.append({"corner": corner, "threshold_v": threshold, "mismatch": mismatch,
                    "samples": values.size, "mean_mv": round(float(values.mean()), 3),
                    "sigma_mv": round(float(values.std(ddof=1)), 3) if values.size > 1 else "",
                    "worst_mv": round(float(values[np.argmax(np.abs(values))]), 3)})
    return out


def write_csv(path, rows):
    if not rows:
        raise MeasurementError(f"no rows for {path}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay and offset tables of kunar_comparator")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "comparator"))
    parser.add_argument("--skip-offset", action="store_true")
    parser.add_argument("--jobs", type=int, default=2, help="corners simulated at once")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()
    work = out / "runs"

    def corner_tables(corner):
        delays = delay_table(corner, work)
        offsets = []
        if not args.skip_offset:
            offsets = offset_table(corner, False, work) + offset_table(corner, True, work)
        return delays, offsets

    delays, offsets = [], []
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for corner_delays, corner_offsets in pool.map(corner_tables, args.corners):
                delays += corner_delays
                offsets += corner_offsets
    except MeasurementError as error:
        print(f"comparator_table: {error}", file=sys.stderr)
        return 1

    write_csv(out / "delay.csv", delays)
    if offsets:
        write_csv(out / "offset.csv", offsets)
        write_csv(out / "offset_summary.csv", summarize(offsets))
    return 0


if __name__ == "__main__":
    sys.exit(main())
