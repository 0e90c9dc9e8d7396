#!/usr/bin/env python3
# ============================================================================
# inl.py   INL, bitline shift and DAC drain from the inl bench
# ============================================================================

"""Reads inl.dat (and offset.dat) in the run folder and prints the figures of
the inl bench.  Row k of inl.dat has MAC min(k, 16) and DAC word k."""

import os
import sys
from pathlib import Path

from table import read_table
from transitions import MeasureError, first_transition_error, inl, transition_levels, worst


def read_run(folder):
    """The inl bench's table and the comparator's offset from a run folder."""
    folder = Path(folder)
    table = read_table(folder / "inl.dat", needed=("icol", "idac", "vrbl", "vdrain"))
    offset = read_table(folder / "offset.dat", needed=("ioffset",))["ioffset"][-1]
    return table, offset


def levels_of(table, offset):
    column = table["icol"][:17]
    dac = table["idac"]
    if len(column) < 17 or len(dac) < 24:
        raise MeasureError(f"{len(dac)} rows, 24 needed")
    return transition_levels(column, dac, offset)


def inl_by_code(table, offset):
    """INL(c) for codes 0 to 15."""
    return inl(levels_of(table, offset))


def figures(table, offset):
    column = table["icol"][:17]
    dac = table["idac"]
    levels = levels_of(table, offset)
    errors = inl(levels)
    value, code = worst(errors)
    rbl = table["vrbl"]
    drain = [abs(d - r) for d, r in zip(table["vdrain"], rbl)]
    unit = (column[16] - column[0]) / 16
    dac_unit = (dac[16] - dac[0]) / 16
    return {
        "inl_lsb": abs(value),
        "inl_code": code,
        "first_lsb": first_transition_error(levels),
        "bl_shift_mv": 1e3 * abs(rbl[16] - rbl[0]),
        "dac_drain_mv": 1e3 * max(drain),
        "offset_lsb": offset / unit,
        "unit_ua": 1e6 * unit,
        "gain_error_pct": 100 * (unit / dac_unit - 1),
    }


def main(folder):
    table, offset = read_run(folder)
    for name, value in figures(table, offset).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"inl: {error}")
