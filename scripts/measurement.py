# ============================================================================
# measurement.py   shared input, output and errors of the post scripts
# ============================================================================

import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_values(path, names):
    """The "name = value" lines that a deck echoed to a file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed line in {path}: {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"not a number in {path}: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing in {path}: {', '.join(missing)}")
    return values


def run(argv, default_name, measure, report):
    """Measure the file named on the command line, or the run's own, and print the report.

    measure(path, vdd) returns a result and report(result) the lines to print;
    a MeasureError prints nothing on standard output and exits 1.
    """
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else folder / default_name
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        lines = report(measure(path, vdd))
    except MeasureError as error:
        print(f"{Path(argv[0]).stem}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
