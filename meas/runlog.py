# ============================================================================
# runlog.py   Figures printed in run logs, and the runs of a bench
# ============================================================================

import math
import re
from pathlib import Path

from transitions import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_log(path):
    """Every "name = value" line of a log, each name with all its values.

    A value that is not a finite number is kept as None, so that only a
    figure that is asked for fails on it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        figures.setdefault(name, []).append(value)
    return figures


def figure(path, name):
    """The one value printed under name in the log at path."""
    values = read_log(path).get(name)
    if not values:
        raise MeasureError(f"{path}: no figure {name}")
    if len(values) > 1:
        raise MeasureError(f"{path}: {name} printed {len(values)} times")
    if values[0] is None:
        raise MeasureError(f"{path}: {name} is not a number")
    return values[0]


def runs(bench_folder, corner, key):
    """Run folders named CORNER_KEY_N, as (N, folder) in order of N.

    Folders with more parameters after N (tt_mac_15_rsource_2k) are left out.
    """
    bench_folder = Path(bench_folder)
    pattern = re.compile(rf"^{re.escape(corner)}_{re.escape(key)}_(\d+)$")
    found = []
    if bench_folder.is_dir():
        for folder in bench_folder.iterdir():
            match = pattern.match(folder.name)
            if match and folder.is_dir():
                found.append((int(match.group(1)), folder))
    if not found:
        raise MeasureError(f"{bench_folder}: no runs {corner}_{key}_N")
    return sorted(found)


def transfer(bench_folder, corner="tt", macs=range(17)):
    """(MAC, code) of the convert bench's runs at corner, every MAC needed."""
    found = dict(runs(bench_folder, corner, "mac"))
    missing = [mac for mac in macs if mac not in found]
    if missing:
        raise MeasureError(f"{bench_folder}: no run at {corner} for MAC {', '.join(map(str, missing))}")
    return [(mac, figure(found[mac] / "run.log", "code")) for mac in macs]


def sample_values(bench_folder, corner, name):
    """The figure name of every mismatch sample at corner, in sample order."""
    return [figure(folder / "run.log", name) for _, folder in runs(bench_folder, corner, "sample")]


CELL_NOTE = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")


def cells_of_run(folder):
    """{cell: whether it came from its extracted layout} of the run in folder.

    signoff notes each cell of a run's cells.spice on the line before its
    .subckt, with ", extracted by Magic" after a drawn one.
    """
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    found = {}
    previous = None
    for line in cells.read_text(errors="replace").splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            match = CELL_NOTE.match(previous or "")
            if len(words) < 2 or not match or match[1] != words[1]:
                raise MeasureError(f"{cells}: {words[1] if len(words) > 1 else 'a subcircuit'} has no note")
            found[words[1]] = bool(match[2])
        previous = line
    if not found:
        raise MeasureError(f"{cells}: no subcircuit")
    return found
