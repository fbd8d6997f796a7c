# ============================================================================
# echoed.py   read "name = value" lines that a deck echoed to a file
# ============================================================================

import re
from pathlib import Path

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_values(path, names):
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
