# ============================================================================
# table.py   Reader for ngspice wrdata tables
# ============================================================================

"""Reads a table written by ngspice's wrdata with wr_vecnames and
wr_singlescale set: one header line of names, then rows of numbers."""

import math
from pathlib import Path

from transitions import MeasureError


def read_table(path, needed=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    missing = [name for name in needed if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return columns
