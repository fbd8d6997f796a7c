# ============================================================================
# crossings_record.py   figures and rows of the crossing runs
# ============================================================================

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (\S+) ?(\S*) \((.*)\) at (.*)$")
UNJUDGED = re.compile(r"^row (\w+), (.*)$")
EXIT = re.compile(r"^exit = (-?\d+)$")
BEGIN = ".. crossings_record.py begin"
END = ".. crossings_record.py end"


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_figures(path):
    """Figures of one ngspice or post-script log: (name, value, kind) with kind
    "result" for a bare "name = value" line and "meas" for a measure with its
    interval."""
    figures = []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text, rest = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"not a number in {path}: {line!r}") from None
        figures.append((name, value, "meas" if rest.strip() else "result"))
    return figures


def read_summary(path):
    """Rows and exit status of one signoff sim log."""
    if not path.is_file():
        raise RecordError(f"no run log {path}")
    rows = []
    status = None
    for line in path.read_text(errors="replace").splitlines():
        match = ROW.match(line)
        if match:
            name, verdict, value, unit, limit, where = match.groups()
            rows.append({"row": name, "verdict": verdict, "value": float(value),
                         "unit": unit, "limit": limit, "where": where})
            continue
        match = UNJUDGED.match(line)
        if match:
            rows.append({"row": match.group(1), "verdict": match.group(2), "value": None,
                         "unit": "", "limit": "", "where": ""})
            continue
        match = EXIT.match(line)
        if match:
            status = int(match.group(1))
    if status is None:
        raise RecordError(f"no exit status in {path}")
    return rows, status


def read_crossing(root, crossing, bench):
    """Rows, exit status and figures of one bench at one crossing."""
    rows, status = read_summary(root / crossing / f"{bench}.log")
    folders = sorted((root / crossing / bench / "spec" / bench).glob("*/run.log"))
    if not folders:
        raise RecordError(f"no ngspice log under {root / crossing / bench}")
    figures = []
    for log in folders:
        run = log.parent.name
        for source in ("run.log", "post.log"):
            path = log.parent / source
            if path.is_file():
                figures += [(run, name, value, kind) for name, value, kind in read_figures(path)]
    return rows, status, figures


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return text


def row_table(crossings, records):
    """One line a row, its value at each crossing, a miss in bold."""
    limits = {}
    cells = {}
    for crossing in crossings:
        for bench_rows, _, _ in records[crossing].values():
            for row in bench_rows:
                if row["limit"]:
                    limits[row["row"]] = f"{row['limit']} {row['unit']}".strip()
                if row["value"] is None:
                    text = "**not judged**"
                else:
                    text = number(row["value"])
                    if not row["verdict"].startswith("met"):
                        text = f"**{text}** ({row['verdict'].split()[0]})"
                cells.setdefault(row["row"], {})[crossing] = text
    lines = [[name, limits.get(name, "")] + [cells[name].get(crossing, "") for crossing in crossings]
             for name in cells]
    return simple_table(["Row", "Limit"] + crossings, lines)


def bench_table(crossings, records, bench):
    """One line a result figure of the bench, its value at each crossing."""
    cells = {}
    for crossing in crossings:
        for _, name, value, kind in records[crossing][bench][2]:
            if kind == "result":
                cells.setdefault(name, {})[crossing] = number(value)
    lines = [[name] + [cells[name].get(crossing, "") for crossing in crossings] for name in cells]
    return simple_table(["Figure"] + crossings, lines)


def tables(crossings, benches, records):
    text = ["Rows", "----", "", "The table gives the figure of every row at each crossing. A miss is in bold.", ""]
    text += row_table(crossings, records)
    for bench in benches:
        text += ["", bench, "-" * len(bench), "",
                 f"The table gives every figure that {bench} printed as a bare name and value at each crossing.", ""]
        text += bench_table(crossings, records, bench)
    return text


def update_document(path, lines):
    """Replace the generated part of the document between its two markers."""
    text = path.read_text().splitlines()
    if BEGIN not in text or END not in text:
        raise RecordError(f"no generated section in {path}")
    first, last = text.index(BEGIN), text.index(END)
    if last < first:
        raise RecordError(f"markers out of order in {path}")
    path.write_text("\n".join(text[:first + 1] + [""] + lines + [""] + text[last:]) + "\n")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("root", type=Path)
    parser.add_argument("figures", type=Path)
    parser.add_argument("rows", type=Path)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--document", type=Path)
    args = parser.parse_args(argv[1:])
    crossings = args.crossings.split()
    benches = args.benches.split()

    records = {}
    failed = []
    misses = []
    try:
        for crossing in crossings:
            records[crossing] = {}
            for bench in benches:
                records[crossing][bench] = read_crossing(args.root, crossing, bench)
                rows, status, _ = records[crossing][bench]
                missed = [row for row in rows
                          if row["value"] is not None and not row["verdict"].startswith("met")]
                misses += [(crossing, row) for row in missed]
                # signoff sim exits 1 on a missed row; any other failure, or
                # a row left unjudged, means that the run did not finish
                if any(row["value"] is None for row in rows) or (status != 0 and not missed):
                    failed.append(f"{crossing}/{bench}")
    except RecordError as error:
        print(f"crossings_record: {error}", file=sys.stderr)
        return 1

    with args.figures.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["crossing", "bench", "run", "figure", "value", "kind"])
        for crossing in crossings:
            for bench in benches:
                for run, name, value, kind in records[crossing][bench][2]:
                    writer.writerow([crossing, bench, run, name, repr(value), kind])
    with args.rows.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["crossing", "bench", "row", "verdict", "value", "unit", "limit", "where"])
        for crossing in crossings:
            for bench in benches:
                for row in records[crossing][bench][0]:
                    value = "" if row["value"] is None else repr(row["value"])
                    writer.writerow([crossing, bench, row["row"], row["verdict"], value,
                                     row["unit"], row["limit"], row["where"]])

    if args.document:
        try:
            update_document(args.document, tables(crossings, benches, records))
        except RecordError as error:
            print(f"crossings_record: {error}", file=sys.stderr)
            return 1

    for crossing, row in misses:
        print(f"crossings_record: {row['row']} {row['verdict'].split()[0]} at {crossing}: "
              f"{number(row['value'])} {row['unit']} ({row['limit']})")
    if failed:
        print(f"crossings_record: a run failed or left a row unjudged at {', '.join(failed)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
