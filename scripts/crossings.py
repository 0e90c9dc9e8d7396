#!/usr/bin/env python3
# ============================================================================
# crossings.py   Crossing runs of the block benches, and their record
# ============================================================================

"""Usage: crossings.py run FOLDER | crossings.py report FOLDER RST

Figures are read from the lines that signoff sim prints for each bench
("BENCH WHERE: name=value, ...") and held to the rows of the locked limits
and of the project's configuration that name them."""

import datetime
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/rocmac.toml")
LIMITS = Path("signoff/rocmac.limits.toml")
BENCHES = ("loop", "inl", "unit", "comp_step", "first")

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
    passive crossings get corners of their own in a configuration that holds
    the project's library, its drawn cells and the five benches, and no rows."""
    config = tomllib.loads(CONFIG.read_text())
    library = config["library"]
    lines = ['kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "crossing runs of the column benches"', "", "[library]",
             f"cells = {_toml_list(library['cells'])}",
             f'schematic = "{library["schematic"]}"', ""]
    for cell in config.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {_toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    for bench in config["bench"]:
        if bench["name"] in BENCHES:
            lines.append("[[bench]]")
            lines += [f"{key} = {_toml_value(value)}" for key, value in bench.items()]
            lines.append("")
    for crossing in crossings():
        if crossing.passives:
            lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                      f"vdd = {crossing.vdd}", f"temp = {crossing.temp}",
                      f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"', ""]
    Path(path).write_text("\n".join(lines))


def _toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return _toml_list(value)
    return str(value).lower() if isinstance(value, bool) else str(value)


def _toml_list(values):
    return "[" + ", ".join(_toml_value(value) for value in values) + "]"


def command(crossing, folder):
    out = str(Path(folder, crossing.name))
    if crossing.passives:
        return ["signoff", "sim", str(Path(folder, "passives.toml")), *BENCHES,
                "--corner", crossing.name, "-j", "2", "--out", out]
    return ["signoff", "sim", str(CONFIG), *BENCHES, "--corner", crossing.corner,
            "--at", f"vdd={crossing.vdd}", "--at", f"temp={crossing.temp}",
            "--samples", "0", "-j", "2", "--out", out]


def run(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    passives_config(folder / "passives.toml")

    # One crossing at a time, each on two cores.
    for crossing in crossings():
        log = folder / f"{crossing.name}.log"
        print(f"crossing {crossing.name}", flush=True)
        with log.open("w") as stream:
            subprocess.run(command(crossing, folder), stdout=stream, stderr=subprocess.STDOUT, check=False)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

class RecordError(ValueError):
    """A log that cannot give the figures of a bench."""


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
# rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    least: float | None
    most: float | None
    unit: str
    source: str
    stretch: bool = False
    statistic: str = ""

    @property
    def limit(self):
        if self.most is not None and self.least is not None:
            return f"{self.least:g} to {self.most:g}"
        if self.most is not None:
            return f"at most {self.most:g}"
        return f"at least {self.least:g}"

    def meets(self, value):
        if self.most is not None and value > self.most:
            return False
        if self.least is not None and value < self.least:
            return False
        return True


def read_rows(paths=((LIMITS, "locked"), (CONFIG, "project")), benches=BENCHES):
    rows = []
    for path, source in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if bench not in benches:
                continue
            if "max" not in spec and "min" not in spec:
                raise RecordError(f"{path}: row {spec['name']} has no limit")
            row = Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                      spec.get("unit", ""), source, spec.get("stretch", False),
                      spec.get("statistic", ""))
            same = [old for old in rows if (old.bench, old.figure, old.least, old.most)
                    == (row.bench, row.figure, row.least, row.most)]
            if not same:
                rows.append(row)
    return rows


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

def judge(figures, rows):
    """One entry a row: (row, value or None, verdict), where the verdict is
    met, missed, or a reason that the figure is missing."""
    results = []
    for row in rows:
        if row.statistic:
            continue
        bench = figures[row.bench]
        if isinstance(bench, RecordError):
            results.append((row, None, f"run failed ({bench})"))
        elif row.figure not in bench:
            results.append((row, None, f"{row.figure} not printed"))
        else:
            value = bench[row.figure]
            results.append((row, value, "met" if row.meets(value) else "missed"))
    return results


def _cell(value, verdict, row):
    if value is None:
        return "**no figure**"
    text = f"{value:.4g}"
    if verdict == "missed":
        return f"**{text} miss**" if not row.stretch else f"{text} (stretch miss)"
    return text


def report(folder, out):
    folder = Path(folder)
    rows = read_rows()
    taken = [row for row in rows if not row.statistic]
    records = []
    newest = 0.0
    for crossing in crossings():
        log = folder / f"{crossing.name}.log"
        if log.is_file():
            newest = max(newest, log.stat().st_mtime)
            figures = read_figures(log.read_text())
        else:
            figures = {bench: RecordError(f"{log}: no such file") for bench in BENCHES}
        records.append((crossing, judge(figures, rows)))
    date = datetime.date.fromtimestamp(newest).isoformat() if newest else "never"

    misses = []
    failures = 0
    for crossing, results in records:
        for row, value, verdict in results:
            if verdict == "met" or (verdict == "missed" and row.stretch):
                continue
            if value is None:
                failures += 1
                misses.append(f"{_where(crossing)}: {row.name} has no figure, {verdict}.")
            else:
                misses.append(f"{_where(crossing)}: {row.name} is {value:.4g} {row.unit}, "
                              f"against {row.limit} {row.unit}.".replace(" ,", ","))

    text = _document(records, taken, [row for row in rows if row.statistic], misses, date)
    Path(out).write_text(text)
    print(f"{out}: {len(records)} crossings, {len(misses)} misses")
    return 1 if failures else 0


def _where(crossing):
    where = f"{crossing.process} at {crossing.vdd:g} V and {crossing.temp} C"
    if crossing.passives:
        where += f" with {crossing.passives} resistors and capacitors"
    return where


def _table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out + [""]


def _document(records, taken, skipped, misses, date):
    rule = ".. " + "=" * 76
    out = [rule, ".. crossings.rst   Block benches at the crossings of the ranges", rule, "",
           ".. Generated by scripts/crossings.py (make crossings). Do not edit.", "",
           "Crossings of the specification's ranges", "=" * 39, "",
           f"The runs below were made on {date} with the core's extracted netlist and",
           "the schematics of the other blocks, which carry estimated wire loads. The",
           "document is generated by ``scripts/crossings.py``",
           "through ``make crossings``, which reruns every crossing and writes it again.", "",
           "1 Runs", "------", "",
           "The shortest bench of each block (loop, inl, unit, comp_step and first) runs",
           "once at every crossing of process, supply (1.62 and 1.98 V) and temperature",
           "(-20 and 85 C) that is not a locked corner, and at the two corners of the",
           "passives against the transistors. ``signoff sim`` takes the process and its",
           "resistors and capacitors from the named corner (``--corner``) and sets supply",
           "and temperature with ``--at``. It cannot set resistors and capacitors apart",
           "from the process there, so the two passive crossings run from a configuration",
           "that the script writes into the build folder, with those two corners, the",
           "project's library, its drawn core and the five benches, and no rows. No",
           "bench runs mismatch",
           "samples, so the first bench gives the systematic first-transition error only.", "",
           "The crossings are listed in the table below.", ""]
    lines = [[f"``{crossing.name}``", crossing.process, f"{crossing.vdd:g}", str(crossing.temp), crossing.resistors]
             for crossing, _ in records]
    out += _table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors"],
                  lines, [24, 12, 14, 18, 32])

    out += ["2 Rows", "------", "",
            "Each figure is held to the row of the locked limits or of the project's",
            "configuration that names it, at every crossing. The rows are listed in the",
            "table below.", ""]
    lines = [[row.name, f"{row.bench}.{row.figure}", f"{row.limit} {row.unit}".strip(),
              row.source + (", stretch" if row.stretch else "")] for row in taken]
    out += _table(["Row", "Figure", "Limit", "Source"], lines, [24, 36, 22, 18])
    if skipped:
        names = ", ".join(row.name for row in skipped)
        out += [f"The rows {names} are statistics over mismatch samples and are not taken here.", ""]

    out += ["3 Figures", "---------", "",
            "The table below gives each crossing's figures. A miss is printed in bold.", ""]
    header = ["Crossing", *[row.name for row in taken]]
    lines = [[f"``{crossing.name}``", *[_cell(value, verdict, row) for row, value, verdict in results]]
             for crossing, results in records]
    out += _table(header, lines, [16] + [8] * len(taken))

    out += ["4 Misses", "--------", ""]
    if misses:
        out += ["Every miss of these runs is listed below.", ""]
        out += [f"- {miss}" for miss in misses]
    else:
        out += ["No figure misses its row at any crossing."]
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
