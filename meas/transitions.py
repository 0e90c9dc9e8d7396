# ============================================================================
# transitions.py   Transition levels, INL and first-transition error
# ============================================================================

"""Transition levels of the column from static currents at the comparator node.

t(c) is the MAC value at which the current that the conversion output sources
equals the DAC current at word c plus the comparator's offset referred to
current, found by linear interpolation between adjacent MAC values.  One LSB
is one column unit, and no offset or gain is removed.
"""

import math


class MeasureError(ValueError):
    """An input that cannot give a figure."""


def _checked(values, name, least):
    values = [float(value) for value in values]
    if len(values) < least:
        raise MeasureError(f"{name}: {len(values)} values, at least {least} needed")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{name}: a value is not finite")
    return values


def transition_levels(column, dac, offset=0.0, codes=16):
    """t(c) for c = 0 .. codes-1.

    column[m] is the current into the node at MAC m, dac[w] the current that
    the DAC sinks at word w, offset the net current at which the comparator
    flips.  The column current must rise with MAC.
    """
    column = _checked(column, "column", 2)
    dac = _checked(dac, "dac", codes)
    if not math.isfinite(offset):
        raise MeasureError("offset is not finite")
    if any(later <= earlier for earlier, later in zip(column, column[1:])):
        raise MeasureError("column current does not rise with MAC")

    levels = []
    for code in range(codes):
        target = dac[code] + offset
        levels.append(_crossing(column, target, code))
    return levels


def _crossing(column, target, code):
    last = len(column) - 1
    if target <= column[0]:
        low = 0
    elif target >= column[last]:
        low = last - 1
    else:
        low = max(m for m in range(last) if column[m] <= target)
    # Outside the measured range the end segment is extended, so a grossly
    # wrong DAC still gives a finite, large error rather than none.
    span = column[low + 1] - column[low]
    return low + (target - column[low]) / span


def inl(levels):
    """INL(c) = t(c) - (c + 0.5) for each code."""
    return [level - (code + 0.5) for code, level in enumerate(levels)]


def worst(values):
    """The value of largest magnitude, and its index."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    index = max(range(len(values)), key=lambda i: abs(values[i]))
    return values[index], index


def first_transition_error(levels):
    """|t(0) - 0.5| in LSB."""
    if not levels:
        raise MeasureError("no transition levels")
    return abs(levels[0] - 0.5)
