# ============================================================================
# sample_stats.py   statistics of one figure over the mismatch samples of a run
# ============================================================================
#
# Reads the run.log of every sample folder that signoff sim wrote for one bench
# (build/offset-300/spec/mdac1_offset/tt_sample_N) and prints the count, mean,
# sample standard deviation (n - 1), the 3-sigma bounds about the mean, and the
# lowest, highest and worst-magnitude samples. A folder without the figure, a
# figure that is not a number, or a count other than the one expected fails.

import argparse
import math
import re
import sys
from pathlib import Path


class StatsError(Exception):
    pass


def read_figure(log, name):
    """The last bare "name = number" line of one ngspice log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    value = None
    for line in log.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                value = float(match.group(1))
            except ValueError:
                raise StatsError(f"not a number in {log}: {line.strip()!r}") from None
    if value is None or not math.isfinite(value):
        raise StatsError(f"no finite {name} in {log}")
    return value


def read_samples(folder, name):
    """(sample number, value) for every *_sample_N/run.log under folder."""
    samples = []
    for log in folder.glob("*_sample_*/run.log"):
        number = int(log.parent.name.rsplit("_", 1)[1])
        samples.append((number, read_figure(log, name)))
    return sorted(samples)


def statistics(values):
    n = len(values)
    if n < 2:
        raise StatsError(f"{n} samples, at least 2 needed")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return {"count": n, "mean": mean, "sigma": sigma,
            "low_3sigma": mean - 3 * sigma, "high_3sigma": mean + 3 * sigma,
            "lowest": min(values), "highest": max(values),
            "worst_abs": max(values, key=abs)}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="spec/BENCH folder of a signoff sim run")
    parser.add_argument("figure")
    parser.add_argument("--count", type=int, required=True, help="samples expected")
    args = parser.parse_args(argv[1:])
    try:
        samples = read_samples(args.folder, args.figure)
        if len(samples) != args.count:
            raise StatsError(f"{len(samples)} samples under {args.folder}, {args.count} expected")
        result = statistics([value for _, value in samples])
    except StatsError as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{args.figure}_{key} = {value:.6g}")
    worst = max(samples, key=lambda s: abs(s[1]))
    print(f"{args.figure}_worst_sample = {worst[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
