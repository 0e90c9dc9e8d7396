#!/usr/bin/env python3
# ============================================================================
# crossings.py   Crossing runs of the block benches, and their record
# ============================================================================

"""Usage: crossings.py run FOLDER | crossings.py report FOLDER RST

Each crossing is one signoff sim run of the five benches, whose verdicts on
the rows of the locked limits and of the project's configuration are taken
from the spec/table.md that it writes."""

import concurrent.futures
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "meas"))

from characteristics import read_config, read_verdicts, rst_table  # noqa: E402
from runlog import cells_of_run  # noqa: E402
from transitions import MeasureError  # noqa: E402

CONFIG = Path("signoff/rocmac.toml")
LIMITS = Path("signoff/rocmac.limits.toml")
BENCHES = ("loop", "inl", "unit", "comp_step", "first")

# Figures whose rows hold mismatch samples, which the crossings do not run,
# so they are printed without a verdict.
UNJUDGED = (("first", "error_lsb", "LSB"),)

# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def locked_corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


@dataclass(frozen=True)
class Crossing:
    corner: str
    process: str
    vdd: float
    temp: int
    resistors: str
    passives: str = ""

    @property
    def name(self):
        if self.passives:
            return f"{self.process}_{self.vdd:g}_{self.temp}_r{self.passives}"
        return f"{self.process}_{self.vdd:g}_{self.temp}"


def crossings():
    """Each locked corner's process at both ends of supply and temperature,
    less the locked corners themselves, then the passives against the
    transistors at the ss and ff corners."""
    corners = locked_corners()
    taken = {(corner["process"], corner["vdd"], corner["temp"]) for corner in corners}
    found = [Crossing(corner["name"], corner["process"], vdd, temp, corner.get("res", "typical"))
             for corner in corners
             for vdd in (1.62, 1.98)
             for temp in (-20, 85)
             if (corner["process"], vdd, temp) not in taken]
    for corner in corners:
        if corner.get("res") in ("high", "low"):
            swapped = "low" if corner["res"] == "high" else "high"
            found.append(Crossing(corner["name"], corner["process"], corner["vdd"], corner["temp"],
                                  swapped, swapped))
    return found


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def passives_config(path):
    """signoff sim's --at sets only vdd, temp and deck parameters, so the two
    passive crossings get corners of their own in a configuration that
    includes the column's and adds them."""
    lines = [f'include = "{CONFIG}"', ""]
    for crossing in crossings():
        if crossing.passives:
            lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                      f"vdd = {crossing.vdd}", f"temp = {crossing.temp}",
                      f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"', ""]
    Path(path).write_text("\n".join(lines))


def command(crossing, folder):
    out = str(Path(folder, crossing.name))
    if crossing.passives:
        return ["signoff", "sim", str(Path(folder, "passives.toml")), *BENCHES,
                "--corner", crossing.name, "--samples", "0", "-j", "2", "--out", out]
    return ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", crossing.corner,
            "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}",
            "--samples", "0", "-j", "2", "--out", out]


def run_one(crossing, folder):
    log = Path(folder, f"{crossing.name}.log")
    print(f"crossing {crossing.name}", flush=True)
    with log.open("w") as stream:
        subprocess.run(command(crossing, folder), stdout=stream, stderr=subprocess.STDOUT, check=False)


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    passives_config(folder / "passives.toml")

    # Each crossing on two cores, as many at once as the cores allow.
    workers = max(1, (os.cpu_count() or 2) // 2)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda crossing: run_one(crossing, folder), crossings()))


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

class RecordError(ValueError):
    """A run that cannot give its figures or its verdicts."""


FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
RANGE = re.compile(r"^\S+\.\.\S+$")


def read_figures(text, benches=BENCHES):
    """Figures of each bench from signoff sim's output. A bench with no line,
    or whose line holds no figure, maps to a RecordError."""
    figures = {}
    for line in text.splitlines():
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or not words or words[0] not in benches:
            continue
        bench = words[0]
        if bench in figures:
            figures[bench] = RecordError(f"{bench}: more than one line")
            continue
        try:
            figures[bench] = _figures(rest)
        except RecordError as error:
            figures[bench] = RecordError(f"{bench}: {error}")
    for bench in benches:
        figures.setdefault(bench, RecordError(f"{bench}: no figures"))
    return figures


def _figures(rest):
    values = {}
    for item in rest.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise RecordError(f"not a figure: {item.strip()[:60]}")
        name, text = match.groups()
        if RANGE.match(text):
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{name}: not a number: {text}") from None
        if not math.isfinite(value):
            raise RecordError(f"{name}: not finite")
        values[name] = value
    if not values:
        raise RecordError("no figures")
    return values


# ----------------------------------------------------------------------------
# verdicts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Verdict:
    row: str
    worst: str
    unit: str
    limit: str
    status: str

    @property
    def met(self):
        return self.status.startswith("met")

    @property
    def missed(self):
        return self.status.startswith("missed")


def read_rows(config=CONFIG, root="."):
    """The configuration's rows, with those of its includes, keyed by the
    words that signoff's table gives them."""
    try:
        _, rows = read_config(config, root)
    except MeasureError as error:
        raise RecordError(str(error)) from None
    return {row.get("about", row["name"]): row for row in rows}


def read_verdicts_of(folder, rows):
    """signoff sim's verdict of every row that one crossing's run judged."""
    try:
        table = read_verdicts(Path(folder) / "spec" / "table.md")
    except MeasureError as error:
        raise RecordError(str(error)) from None
    verdicts = {}
    for line in table:
        row = rows.get(line["Row"])
        if row is None:
            raise RecordError(f"{folder}: row {line['Row']!r} is not in the configuration")
        verdicts[row["name"]] = Verdict(row["name"], line["Worst"], line["Unit"], line["Limit"], line["Status"])
    return verdicts


def netlists(folder):
    """(extracted, schematic) cells of the first inl run under folder."""
    for cells in sorted(Path(folder).glob("*/spec/inl/*/cells.spice")):
        found = cells_of_run(cells.parent)
        return (sorted(cell for cell, drawn in found.items() if drawn),
                sorted(cell for cell, drawn in found.items() if not drawn))
    raise RecordError(f"{folder}: no inl run")


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

def _cell(verdict, stretch):
    if verdict is None:
        return "**no verdict**"
    if verdict.missed:
        return f"{verdict.worst} (stretch miss)" if stretch else f"**{verdict.worst} miss**"
    return verdict.worst


def _figure(figures, bench, name):
    found = figures[bench]
    if isinstance(found, RecordError) or name not in found:
        return None
    return found[name]


def report(folder, out):
    folder = Path(folder)
    words = read_rows()
    rows = {row["name"]: row for row in words.values()}
    records = []
    newest = 0.0
    for crossing in crossings():
        log = folder / f"{crossing.name}.log"
        if log.is_file():
            newest = max(newest, log.stat().st_mtime)
            figures = read_figures(log.read_text())
        else:
            figures = {bench: RecordError(f"{log}: no such file") for bench in BENCHES}
        try:
            verdicts = read_verdicts_of(folder / crossing.name, words)
        except RecordError as error:
            verdicts = error
        records.append((crossing, verdicts, figures))
    date = datetime.date.fromtimestamp(newest).isoformat() if newest else "never"

    # every row that any crossing judged, in the order of signoff's table
    taken = []
    for _, verdicts, _ in records:
        if not isinstance(verdicts, RecordError):
            taken += [name for name in verdicts if name not in taken]

    misses, failures = [], []
    for crossing, verdicts, figures in records:
        where = _where(crossing)
        if isinstance(verdicts, RecordError):
            failures.append(f"{where}: no verdicts, {verdicts}.")
            verdicts = {}
        elif not verdicts:
            failures.append(f"{where}: signoff's table holds no row.")
        for name in taken:
            verdict = verdicts.get(name)
            if verdict is None:
                if verdicts:
                    failures.append(f"{where}: {name} has no verdict.")
            elif not (verdict.met or verdict.missed):
                failures.append(f"{where}: {name} is {verdict.status}.")
            elif verdict.missed and not rows[name].get("stretch"):
                unit = f" {verdict.unit}" if verdict.unit else ""
                misses.append(f"{where}: {name} is {verdict.worst}{unit}, against {verdict.limit}{unit}.")
        for bench, name, _ in UNJUDGED:
            if _figure(figures, bench, name) is None:
                failures.append(f"{where}: {bench} printed no {name}.")

    try:
        drawn, schematic = netlists(folder)
    except (RecordError, MeasureError) as error:
        failures.append(f"the runs' cells are not known, {error}.")
        drawn, schematic = [], []
    text = _document(records, taken, rows, misses, failures, date, drawn, schematic)
    Path(out).write_text(text)
    print(f"{out}: {len(records)} crossings, {len(misses)} misses, {len(failures)} failures")
    return 1 if failures else 0


def _where(crossing):
    where = f"{crossing.process} at {crossing.vdd:g} V and {crossing.temp} C"
    if crossing.passives:
        where += f" with {crossing.passives} resistors and capacitors"
    return where


def _table(header, lines, widths):
    return rst_table([header, *lines], " ".join(map(str, widths))) + [""]


def _listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _document(records, taken, rows, misses, failures, date, drawn, schematic):
    rule = ".. " + "=" * 76
    out = [rule, ".. crossings.rst   Block benches at the crossings of the ranges", rule, "",
           ".. Generated by scripts/crossings.py (make crossings). Do not edit.", "",
           "Crossings of the specification's ranges", "=" * 39, "",
           f"The runs below were made on {date}. The document is generated by",
           "``scripts/crossings.py`` through ``make crossings``, which reruns every",
           "crossing and writes it again."]
    if drawn:
        out += [f"The runs simulate {_listed(drawn)} from their extracted layouts"
                + (f" and {_listed(schematic)} from schematics with estimated wire loads." if schematic else ".")]
    out += ["", "1 Runs", "------", "",
            "The shortest bench of each block (loop, inl, unit, comp_step and first) runs",
            "once at every crossing of process, supply (1.62 and 1.98 V) and temperature",
            "(-20 and 85 C) that is not a locked corner, and at the two corners of the",
            "passives against the transistors. ``signoff sim`` takes the process and its",
            "resistors and capacitors from the named corner (``--corner``) and sets supply",
            "and temperature with ``--at``. It cannot set resistors and capacitors apart",
            "from the process there, so the two passive crossings run from a configuration",
            "that the script writes into the build folder, which includes the column's",
            "and adds those two corners. No bench runs mismatch samples, so the rows over",
            "samples give no verdict, and the first bench's systematic first-transition",
            "error is printed without one.", "",
            "The crossings are listed in the table below.", ""]
    lines = [[f"``{crossing.name}``", crossing.process, f"{crossing.vdd:g}", str(crossing.temp), crossing.resistors]
             for crossing, _, _ in records]
    out += _table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                  lines, [24, 12, 14, 18, 32])

    out += ["2 Rows", "------", "",
            "Every verdict is the one that ``signoff sim`` printed for the row of the",
            "locked limits or of the project's configuration at that crossing. The rows",
            "that it judged are listed in the table below, with the limits of its table.", ""]
    limits = {}
    for _, verdicts, _ in records:
        if not isinstance(verdicts, RecordError):
            for name, verdict in verdicts.items():
                limits.setdefault(name, f"{verdict.limit} {verdict.unit}".strip())
    lines = [[name, rows[name]["figure"], limits[name],
              ("locked" if rows[name]["locked"] else "project") + (", stretch" if rows[name].get("stretch") else "")]
             for name in taken]
    out += _table(["Row", "Figure", "Limit", "Source"], lines, [24, 36, 22, 18])

    out += ["3 Figures", "---------", "",
            "The table below gives each row's figure at every crossing, and the figures",
            "printed without a verdict. A miss is printed in bold.", ""]
    header = ["Crossing", *taken, *[f"{bench}.{name} ({unit}, no verdict)" for bench, name, unit in UNJUDGED]]
    lines = []
    for crossing, verdicts, figures in records:
        found = {} if isinstance(verdicts, RecordError) else verdicts
        cells = [_cell(found.get(name), rows[name].get("stretch")) for name in taken]
        for bench, name, _ in UNJUDGED:
            value = _figure(figures, bench, name)
            cells.append("**no figure**" if value is None else f"{value:.4g}")
        lines.append([f"``{crossing.name}``", *cells])
    out += _table(header, lines, [16] + [8] * (len(header) - 1))

    out += ["4 Misses", "--------", ""]
    if misses:
        out += ["Every miss of these runs is listed below.", ""]
        out += [f"- {miss}" for miss in misses]
    else:
        out += ["No row is missed at any crossing."]
    if failures:
        out += ["", "The runs below gave no verdict or no figure, so the record is incomplete.", ""]
        out += [f"- {failure}" for failure in failures]
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) == 3 and argv[1] == "run":
        run(argv[2])
        return 0
    if len(argv) == 4 and argv[1] == "report":
        return report(argv[2], argv[3])
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
