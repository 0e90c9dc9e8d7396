# ============================================================================
# model.py   Model parameters from block runs, and the model's figures
# ============================================================================

"""Turns the tables of the model bench's block runs into the parameters of
the real-number model, reads what the model printed, and compares its INL
with the transistors'.  Currents in the tables are in A, the model's in uA."""

import math
import statistics
from pathlib import Path

from transitions import MeasureError, inl, transition_levels, worst

MACS = 17
WORDS = 24
GROUPS = 5


def _values(table, name, least):
    if name not in table:
        raise MeasureError(f"no column {name}")
    values = table[name]
    if len(values) < least:
        raise MeasureError(f"{name}: {len(values)} rows, {least} needed")
    return values


def _columns(table, prefix):
    names = sorted((name for name in table if name.startswith(prefix) and name[len(prefix):].isdigit()),
                   key=lambda name: int(name[len(prefix):]))
    if len(names) < 2:
        raise MeasureError(f"{len(names)} columns named {prefix}N, at least 2 needed")
    return [table[name] for name in names]


def _relative_sigma(values):
    mean = statistics.fmean(values)
    if mean <= 0:
        raise MeasureError("mean is not positive")
    return statistics.stdev(values) / mean


# ----------------------------------------------------------------------------
# block parameters
# ----------------------------------------------------------------------------

def core_parameters(table):
    """Standing current, unit current and bitline shift coefficient.

    The core's current above MAC 0 is fitted as iunit*n*(1 + coef*n) by least
    squares over MAC 1 to 16, so coef is the relative change of every
    conducting cell's current for each further conducting row."""
    current = _values(table, "icore", MACS)
    rbl = _values(table, "vrbl", MACS)
    rows = range(1, MACS)
    rise = [current[n] - current[0] for n in rows]
    s11 = sum(n * n for n in rows)
    s12 = sum(n ** 3 for n in rows)
    s22 = sum(n ** 4 for n in rows)
    r1 = sum(n * y for n, y in zip(rows, rise))
    r2 = sum(n * n * y for n, y in zip(rows, rise))
    determinant = s11 * s22 - s12 * s12
    linear = (r1 * s22 - r2 * s12) / determinant
    square = (s11 * r2 - s12 * r1) / determinant
    if linear <= 0:
        raise MeasureError("core current does not rise with MAC")
    return {
        "istand_ua": 1e6 * current[0],
        "iunit_ua": 1e6 * linear,
        "bl_shift_coef": square / linear,
        "bl_shift_mv": 1e3 * abs(rbl[MACS - 1] - rbl[0]),
    }


def unit_sigma(table):
    """Relative sigma of one cell's current, from cores swept one row at a time."""
    cells = []
    for core in _columns(table, "core"):
        if len(core) < MACS:
            raise MeasureError(f"{len(core)} rows, {MACS} needed")
        cells += [core[row + 1] - core[0] for row in range(MACS - 1)]
    return _relative_sigma(cells)


def mirror_parameters(table):
    """Gain and zero-input current of the conversion output, fitted as a line."""
    current_in = _values(table, "imir", 3)
    current_out = _values(table, "iconv", len(current_in))
    slope = statistics.linear_regression(current_in, current_out).slope
    intercept = statistics.fmean(current_out) - slope * statistics.fmean(current_in)
    if slope <= 0:
        raise MeasureError("conversion output does not rise with its input")
    return {"mirror_gain": slope, "mirror_offset_ua": 1e6 * intercept}


def mirror_sigma(table):
    """Relative sigma of the conversion gain, from mirrors at two input currents."""
    current_in = _values(table, "imir", 2)
    span = current_in[-1] - current_in[0]
    if span <= 0:
        raise MeasureError("input current does not rise")
    gains = [(out[-1] - out[0]) / span for out in _columns(table, "conv")]
    return _relative_sigma(gains)


def dac_parameters(table):
    """Word-0 current and the cell current of each binary group."""
    current = _values(table, "idac", WORDS)
    parameters = {"dac_base_ua": 1e6 * current[0]}
    for group in range(GROUPS):
        size = 2 ** group
        unit = (current[size] - current[0]) / size
        if unit <= 0:
            raise MeasureError(f"group {group} sinks no current")
        parameters[f"dac_unit{group}_ua"] = 1e6 * unit
    return parameters


def dac_sigma(table, parameters):
    """Relative sigma of one DAC cell.

    A group of m cells deviates from m nominal cells by sigma/sqrt(m) in
    relative terms, so m times its squared relative deviation estimates
    sigma squared; the estimates of every group of every copy are pooled."""
    estimates = []
    for copy in _columns(table, "dac"):
        if len(copy) < MACS:
            raise MeasureError(f"{len(copy)} rows, {MACS} needed")
        for group in range(GROUPS):
            size = 2 ** group
            nominal = size * 1e-6 * parameters[f"dac_unit{group}_ua"]
            deviation = (copy[size] - copy[0]) / nominal - 1
            estimates.append(size * deviation ** 2)
    return math.sqrt(statistics.fmean(estimates))


def offset_ua(table):
    return 1e6 * _values(table, "ioffset", 1)[-1]


# ----------------------------------------------------------------------------
# what the model printed
# ----------------------------------------------------------------------------

def read_model_log(path):
    """Lines 'mac N uA', 'word N uA', 'offset uA', 'column SEED n0 n16 d0 d16'
    and 'code_errors N'; other lines are ignored."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    macs, words, columns, offsets, errors = {}, {}, [], [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words_of_line = line.split()
        if not words_of_line or words_of_line[0] not in ("mac", "word", "offset", "column", "code_errors"):
            continue
        try:
            values = [float(word) for word in words_of_line[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        kind = words_of_line[0]
        expected = {"mac": 2, "word": 2, "offset": 1, "column": 5, "code_errors": 1}[kind]
        if len(values) != expected:
            raise MeasureError(f"{path}:{number}: {len(values)} values, {expected} expected")
        if kind == "mac":
            macs[int(values[0])] = values[1]
        elif kind == "word":
            words[int(values[0])] = values[1]
        elif kind == "offset":
            offsets.append(values[0])
        elif kind == "code_errors":
            errors.append(int(values[0]))
        else:
            columns.append(values[1:])
    if sorted(macs) != list(range(MACS)):
        raise MeasureError(f"{path}: MAC 0 to 16 not all printed")
    if sorted(words) != list(range(WORDS)):
        raise MeasureError(f"{path}: words 0 to 23 not all printed")
    if len(offsets) != 1:
        raise MeasureError(f"{path}: {len(offsets)} offset lines, 1 expected")
    if len(errors) != 1:
        raise MeasureError(f"{path}: {len(errors)} code_errors lines, 1 expected")
    return {
        "node": [macs[m] for m in range(MACS)],
        "dac": [words[w] for w in range(WORDS)],
        "offset": offsets[0],
        "columns": columns,
        "code_errors": errors[0],
    }


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

def inl_curve(node, dac, offset):
    return inl(transition_levels(node[:MACS], dac, offset))


def inl_difference(model, transistor):
    """Largest |INL_model(c) - INL_transistor(c)| over the codes, and its code.

    Each argument is (node currents, DAC currents, offset) in one unit."""
    differences = [m - t for m, t in zip(inl_curve(*model), inl_curve(*transistor))]
    value, code = worst(differences)
    return abs(value), code


def gain_errors_pct(columns):
    """Full-scale gain error of each model column, as the inl bench defines it."""
    errors = []
    for node0, node16, dac0, dac16 in columns:
        dac_unit = (dac16 - dac0) / 16
        if dac_unit <= 0:
            raise MeasureError("a model column's DAC does not rise")
        errors.append(100 * ((node16 - node0) / 16 / dac_unit - 1))
    return errors


def gain_sigma_pct(columns, least=200):
    if len(columns) < least:
        raise MeasureError(f"{len(columns)} model columns, {least} needed")
    return statistics.stdev(gain_errors_pct(columns))
