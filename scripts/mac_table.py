#!/usr/bin/env python3
# ============================================================================
# mac_table.py   MAC against code from the convert runs at typical
# ============================================================================

"""Prints MAC, code and code error of each convert run under a signoff sim
folder, read from the lines the bench printed.  Exits non-zero if a run is
missing or printed no code."""

import re
import sys
from pathlib import Path


def read_run(log):
    text = log.read_text(errors="replace")
    found = {}
    for name in ("code", "code_error"):
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if not match:
            raise ValueError(f"{log}: no line '{name} = ...'")
        found[name] = float(match[1])
    return found


def main(folder):
    runs = sorted(Path(folder, "spec", "convert").glob("tt_mac_*"),
                  key=lambda path: float(path.name.removeprefix("tt_mac_")))
    if len(runs) != 17:
        sys.exit(f"mac_table: {len(runs)} convert runs at tt under {folder}, 17 expected")
    print(f"{'MAC':>4} {'code':>5} {'error':>6}")
    wrong = 0
    for run in runs:
        mac = float(run.name.removeprefix("tt_mac_"))
        figures = read_run(run / "run.log")
        wrong += figures["code_error"] != 0
        print(f"{mac:4.0f} {figures['code']:5.0f} {figures['code_error']:6.0f}")
    print(f"{17 - wrong} of 17 MAC values converted right at tt (schematic)")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rocmac.sim.convert")
    except (OSError, ValueError) as error:
        sys.exit(f"mac_table: {error}")
