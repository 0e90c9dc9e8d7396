# ============================================================================
# characteristics.py   Datasheet rows from a sign-off run
# ============================================================================

import csv
import fnmatch
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from transitions import MeasureError

NOMINAL = "tt"
NONE = "–"


@dataclass
class Entry:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Line:
    name: str
    about: str
    condition: str
    least: str
    typical: str
    greatest: str
    worst: str
    limit: str
    unit: str
    source: str
    result: str
    locked: bool
    reason: str = None


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def read_values(path):
    """values.csv of a run, as {row: [Entry]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise MeasureError(f"{path}: header is not row,where,value,unit,netlist")
        rows = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value) or not record["row"]:
                raise MeasureError(f"{path}:{number}: no row or no finite value")
            entry = Entry(record["where"] or "", value, record["unit"] or "", record["netlist"] or "")
            rows.setdefault(record["row"], []).append(entry)
    return rows


def read_verdicts(path):
    """The rows of signoff's table.md, each as {column: cell}, in its order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise MeasureError(f"{path}: no Row or Status column")
    verdicts = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasureError(f"{path}: {len(cells)} cells in a row of {len(header)} columns")
        verdicts.append(dict(zip(header, cells)))
    return verdicts


def read_statuses(path):
    """signoff's status of each row in table.md, keyed by the row's words."""
    return {verdict["Row"]: verdict["Status"] for verdict in read_verdicts(path)}


def read_pending(path):
    """{key: reason} of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    pending = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row, bench=None):
    """The pending list's reason for a row, else for the part that its bench
    belongs to (a stretch row gates nothing, so it has no line of its own)."""
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return reason
    if bench in pending:
        return f"{bench} is not built yet ({pending[bench]})"
    return None


def read_config(path, root):
    """(corners, rows) of a configuration and the files it includes.

    Rows of an included file come first and are marked locked.
    """
    path = Path(root) / path
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(include, root)
        corners += more_corners
        rows += [dict(row, locked=True) for row in more_rows]
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += [dict(row, locked=False) for row in data.get("spec", [])]
    return corners, rows


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def sense(row):
    if "max" in row and "min" in row:
        raise MeasureError(f"{row['name']}: both limits, which this table does not print")
    if "max" in row:
        return "max"
    if "min" in row:
        return "min"
    raise MeasureError(f"{row['name']}: no limit")


def spread(values):
    """(least, greatest) of the values."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return min(values), max(values)


def nominal(where):
    """Whether a place of values.csv is the typical corner without a mismatch sample."""
    words = re.split(r"[\s,]+", where.strip())
    return words[0] == NOMINAL and not re.search(r"\bsample \d+", where)


def typical(entries, limit_sense):
    """The worst value at the typical corner, toward the limit, or None."""
    values = [entry.value for entry in entries if nominal(entry.where)]
    if not values:
        return None
    return max(values) if limit_sense == "max" else min(values)


# Benches whose figures come from the model or the logic, not from a netlist
# of the column; their rows name that source whatever values.csv says.
BENCH_SOURCES = {
    "model": "model, parameters from block runs on the extracted layout",
    "sar_sim": "controller RTL in Icarus",
    "sar_flow": "controller routed by the OpenROAD flow",
}


def bench_of(row):
    return row["figure"].split(".")[0]


KIT_CELLS = "sky130_fd_sc_"


def source(netlists, runs):
    """What a row was simulated on.

    netlists holds values.csv's netlist column of the row, runs the cells of
    each run of its bench as {cell: extracted}.
    """
    netlists = set(netlists)
    if len(netlists) != 1:
        raise MeasureError(f"netlists {sorted(netlists)}: one was expected")
    netlist = netlists.pop()
    if netlist == "model":
        return "model"
    # configured: every cell of the bench as its configuration gives it
    if netlist not in ("layout", "configured", "schematic"):
        raise MeasureError(f"netlist {netlist!r} is not known")
    runs = [dict(run) for run in runs]
    if not runs or any(run != runs[0] for run in runs):
        raise MeasureError("the runs of the bench do not take the same cells from their layouts")
    drawn = sorted(cell for cell, extracted in runs[0].items() if extracted)
    schematic = sorted(cell for cell, extracted in runs[0].items() if not extracted)
    if netlist != "schematic" and schematic:
        raise MeasureError(f"signoff says {netlist}, but {', '.join(schematic)} came from schematics")
    if not drawn:
        return "schematic"
    if not schematic:
        return "extracted layout"
    own = [cell for cell in schematic if not cell.startswith(KIT_CELLS)]
    named = own + (["kit logic cells"] if len(own) < len(schematic) else [])
    return f"extracted layout, {', '.join(named)} schematic"


def result(status, stretch, reason=None):
    """The table's result from signoff's status of the row."""
    if status.startswith("met"):
        word = "met"
    elif status.startswith("missed"):
        word = "**missed**"
    elif status.startswith("not measured"):
        if reason is None:
            raise MeasureError(f"status {status!r} with no reason on the pending list")
        word = f"not run ({reason})"
    else:
        raise MeasureError(f"status {status!r} is not known")
    return f"{word}, stretch" if stretch else word


# ----------------------------------------------------------------------------
# words
# ----------------------------------------------------------------------------

def number(value):
    if value is None:
        return NONE
    if value == 0:
        return "0"
    return f"{value:.4g}"


def listed(values):
    values = [str(value) for value in values]
    integers = [int(value) for value in values if re.fullmatch(r"-?\d+", value)]
    if len(values) > 2 and len(integers) == len(values) and integers == list(range(integers[0], integers[-1] + 1)):
        return f"{integers[0]} to {integers[-1]}"
    if len(values) == 1:
        return values[0]
    return ", ".join(values[:-1]) + " and " + values[-1]


def condition(row, corners):
    chosen = row.get("corners") or (["tt"] if row.get("samples") else corners)
    if set(chosen) == set(corners):
        parts = ["every corner"]
    else:
        parts = [listed(chosen)]
    for key, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        parts.append(f"{'MAC' if key == 'mac' else key} {listed(values)}")
    if row.get("samples"):
        statistic = row.get("statistic")
        samples = row["samples"]
        parts.append(f"{statistic} of {samples} samples" if statistic else f"each of {samples} samples")
    return ", ".join(parts)


def limit(row):
    return f"at most {row['max']:g}" if sense(row) == "max" else f"at least {row['min']:g}"


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------

def line(row, corners, entries, status, runs, reason):
    limit_sense = sense(row)
    stretch = bool(row.get("stretch"))
    if entries:
        if status.startswith("not measured"):
            raise MeasureError(f"{row['name']}: figures in values.csv, but signoff says {status!r}")
        least, greatest = spread(entry.value for entry in entries)
        typical_value = typical(entries, limit_sense)
        where_from = BENCH_SOURCES.get(bench_of(row)) or source((entry.netlist for entry in entries), runs)
    else:
        if not status.startswith("not measured"):
            raise MeasureError(f"{row['name']}: no figure in values.csv, but signoff says {status!r}")
        least = greatest = typical_value = None
        where_from = NONE
    worst = greatest if limit_sense == "max" else least
    return Line(row["name"], row.get("about", row["name"]), condition(row, corners), number(least),
                number(typical_value), number(greatest), number(worst), limit(row), row.get("unit", "") or NONE,
                where_from, result(status, stretch, reason), row["locked"], reason)


WIDTHS = "10 30 14 7 7 7 8 5 12 12"
HEADINGS = ("Row", "Characteristic", "Condition", "Least", "Typical", "Greatest", "Limit", "Unit", "Source",
            "Result")


def open_item(item):
    """A sentence on a row that is missed or was not run."""
    if item.result.startswith("not run"):
        return f"``{item.name}`` was not run, because {item.reason or 'no reason is on the pending list'}."
    unit = "" if item.unit == NONE else f" {item.unit}"
    sentence = f"``{item.name}`` is missed with {item.worst}{unit} against {item.limit}{unit} ({item.condition})."
    if not item.reason:
        return f"{sentence} It is not on the pending list."
    return f"{sentence} The pending list gives {item.reason}."


def rst_table(rows, widths=None):
    """Lines of an RST list-table whose first row is its header."""
    text = [".. list-table::", "   :header-rows: 1"] + ([f"   :widths: {widths}"] if widths else []) + [""]
    for cells in rows:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text


def list_table(lines):
    rows = [HEADINGS] + [(f"``{item.name}``", item.about, item.condition, item.least, item.typical,
                          item.greatest, item.limit, item.unit, item.source, item.result) for item in lines]
    return rst_table([[escaped(cell) for cell in cells] for cells in rows], WIDTHS)


def escaped(cell):
    """A cell of punctuation alone (%, –) would read as a section line."""
    return f"\\{cell}" if re.fullmatch(r"[^\w\s]+", cell) else cell
