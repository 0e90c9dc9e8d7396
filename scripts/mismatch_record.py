#!/usr/bin/env python3
# ============================================================================
# mismatch_record.py   Writes the record of a mismatch run on another draw
# ============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

from mismatch import record, run_figure  # noqa: E402
from transitions import MeasureError  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder with the corners, first and convert runs")
    parser.add_argument("--seed", required=True)
    parser.add_argument("--commit", required=True, help="the commit that the run simulated")
    arguments = parser.parse_args()
    run = Path(arguments.run)
    try:
        nominal = {corner: run_figure(run / "corners" / "spec" / "inl" / corner, "inl_lsb")
                   for corner in ("tt", "ss", "ff")}
        print("\n".join(record(run, arguments.seed, arguments.commit, nominal)))
    except MeasureError as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main()
