# ============================================================================
# run.py   stock ORFS flow of kunar_digital and its routed figures
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CONFIG = FLOW / "config.mk"
FIGURES = FLOW / "figures.tcl"
STAGE = Path("sky130hd") / "kunar_digital" / "base"
TIMING_CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


def route_violations(log):
    """Routing DRC count after the last router pass, plus antenna nets."""
    if "Complete detail routing" not in log:
        raise ReportError("the detailed router did not finish")
    final = log.rsplit("Complete detail routing", 1)[0]
    drc = last_count(final, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "DRC count")
    antenna = last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")
    return drc + antenna


def worst_slacks(report):
    """Setup and hold slack (ns) from report_worst_slack."""
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", report, re.M)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"unreadable slack '{found[0]}'") from None
        if not math.isfinite(value):
            raise ReportError(f"slack {side} is {found[0]}, so no path is timed")
        slacks[side] = value
    return slacks["max"], slacks["min"]


def worst_over_corners(reports):
    """Worst setup and worst hold slack over a dict of corner reports."""
    if not reports:
        raise ReportError("no corner reports")
    pairs = [worst_slacks(text) for text in reports.values()]
    return min(p[0] for p in pairs), min(p[1] for p in pairs)


def total_power_mw(report):
    """Total power (mW) from report_power."""
    found = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+[\d.]+%\s*$", report, re.M)
    if len(found) != 1:
        raise ReportError(f"expected one power total, found {len(found)}")
    try:
        internal, switching, leakage, total = (float(v) for v in found[0])
    except ValueError:
        raise ReportError(f"unreadable power total {found[0]}") from None
    if not all(math.isfinite(v) for v in (internal, switching, leakage, total)):
        raise ReportError(f"power total {found[0]} is not a number")
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"power total {total} W does not add up")
    return total * 1e3


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def make(work, log, *targets, **extra):
    # The stock flow's targets race under a parallel make, so a caller's
    # make flags (make check runs sign-off under -j) are not passed on.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(WORK_HOME=str(work), TMPDIR="/tmp", NUM_CORES="2", **extra)
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", *targets]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise ReportError(f"{' '.join(targets) or 'flow'} failed (exit {result.returncode}), see {log}\n{tail}")


def run(work):
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    make(orfs, work / "flow.log")

    corners = {}
    for corner in (*TIMING_CORNERS, "typical"):
        log = work / f"figures_{corner}.log"
        make(orfs, log, "run", f"RUN_SCRIPT={FIGURES}", f"RUN_LOG_NAME_STEM=figures_{corner}",
             KUNAR_CORNER=corner)
        corners[corner] = log.read_text(errors="replace")

    route_log = orfs / "logs" / STAGE / "5_2_route.log"
    if not route_log.exists():
        raise ReportError(f"missing {route_log}")
    violations = route_violations(route_log.read_text(errors="replace"))
    setup, hold = worst_over_corners({c: corners[c] for c in TIMING_CORNERS})
    power = total_power_mw(corners["typical"])

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    # typical corner (tt, 25 C, 1.8 V), 5 MHz, decisions toggling on half the cycles
    print(f"logic_power_mw = {power:.6f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="work folder when run by hand")
    args = parser.parse_args()
    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if work is None:
        sys.exit("run.py: give --work or set SIGNOFF_DIR")
    if "FLOW_HOME" not in os.environ:
        sys.exit("run.py: FLOW_HOME is not set")
    try:
        run(work.resolve())
    except ReportError as error:
        sys.exit(f"run.py: {error}")


if __name__ == "__main__":
    main()
