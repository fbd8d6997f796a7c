#!/usr/bin/env python3
# ============================================================================
# model_offset_sweep.py   model SNDR and code error against comparator offset
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
from measurement import MeasureError  # noqa: E402

OFFSETS_MV = range(0, 251, 10)
SEEDS = range(1, 11)
COLUMNS = ["comparator_offset_mv", "seed", "sndr_db", "ideal_error_lsb", "dnl_worst_lsb", "missing_codes"]


def sweep(figures, fclk, work):
    rows = []
    for offset in OFFSETS_MV:
        for seed in SEEDS:
            case = dict(figures, threshold_shift_v=offset / 1e3, seed=float(seed))
            ramp = model_run.linearity(case, fclk, work)
            rows.append({"comparator_offset_mv": offset,
                         "seed": seed,
                         "sndr_db": model_run.sine(case, fclk, work)["sndr_db"],
                         "ideal_error_lsb": ramp["ideal_error_lsb"],
                         "dnl_worst_lsb": ramp["dnl_worst_lsb"],
                         "missing_codes": len(ramp["missing_codes"])})
    return rows


def summary(rows):
    """Lowest SNDR and largest code error over the seeds at each offset."""
    result = []
    for offset in OFFSETS_MV:
        group = [row for row in rows if row["comparator_offset_mv"] == offset]
        result.append({"comparator_offset_mv": offset,
                       "sndr_min_db": min(row["sndr_db"] for row in group),
                       "sndr_mean_db": float(np.mean([row["sndr_db"] for row in group])),
                       "ideal_error_lsb": max(row["ideal_error_lsb"] for row in group),
                       "missing_codes": max(row["missing_codes"] for row in group)})
    return result


def write_csv(rows, path):
    lines = [",".join(COLUMNS)]
    for row in rows:
        lines.append(f"{row['comparator_offset_mv']},{row['seed']},{row['sndr_db']:.3f},"
                     f"{row['ideal_error_lsb']},{row['dnl_worst_lsb']:.4f},{row['missing_codes']}")
    Path(path).write_text("\n".join(lines) + "\n")


def plot(table, vref, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offsets = [row["comparator_offset_mv"] for row in table]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(offsets, [row["sndr_mean_db"] for row in table], "o-", label="mean over seeds")
    upper.plot(offsets, [row["sndr_min_db"] for row in table], "s--", label="lowest seed")
    upper.set_ylabel("SNDR (dB)")
    upper.legend(loc="lower left")
    lower.plot(offsets, [row["ideal_error_lsb"] for row in table], "o-", color="tab:red")
    lower.set_ylabel("worst code error (LSB)")
    lower.set_xlabel("comparator offset bound (mV)")
    for axis in (upper, lower):
        axis.axvline(vref / 4 * 1e3, color="grey", linestyle=":")
        axis.grid(True, alpha=0.3)
    upper.set_title(f"Model, {len(SEEDS)} seeds; dotted line at vref/4", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="model_offset_sweep.py")
    parser.add_argument("--figures", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--fclk", type=float, default=5e6)
    parser.add_argument("--csv", required=True)
    parser.add_argument("--plot", required=True)
    options = parser.parse_args(argv[1:])

    try:
        figures = model_run.read_figures(options.figures)
        rows = sweep(figures, options.fclk, options.work)
    except (MeasureError, OSError) as error:
        print(f"model_offset_sweep.py: {error}", file=sys.stderr)
        return 1
    write_csv(rows, options.csv)
    table = summary(rows)
    plot(table, figures["vref_v"], options.plot)

    print(f"{'offset_mv':>9}  {'sndr_min_db':>11}  {'sndr_mean_db':>12}  {'ideal_error_lsb':>15}  {'missing_codes':>13}")
    for row in table:
        print(f"{row['comparator_offset_mv']:>9}  {row['sndr_min_db']:>11.2f}  {row['sndr_mean_db']:>12.2f}  "
              f"{row['ideal_error_lsb']:>15}  {row['missing_codes']:>13}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
