#!/usr/bin/env python3
# ============================================================================
# mismatch_record.py   Writes the record of a mismatch run on another draw
# ============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

from mismatch import record          # noqa: E402
from runlog import figure            # noqa: E402
from transitions import MeasureError  # noqa: E402


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder with the corners, first and convert runs")
    parser.add_argument("--seed", required=True)
    arguments = parser.parse_args()
    run = Path(arguments.run)
    try:
        nominal = {corner: figure(run / "corners" / "spec" / "inl" / corner / "run.log", "inl_lsb")
                   for corner in ("tt", "ss", "ff")}
        print("\n".join(record(run, arguments.seed, commit(), nominal)))
    except MeasureError as error:
        sys.exit(f"mismatch: {error}")


if __name__ == "__main__":
    main()
