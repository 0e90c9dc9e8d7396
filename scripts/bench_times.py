#!/usr/bin/env python3
# ============================================================================
# bench_times.py   Core-seconds of each bench in a signoff run folder
# ============================================================================

"""Sums, for each bench under RUN/spec, the time from writing each run's deck
(or command line) to the last write of its log, and prints a Markdown table.
The figures are wall seconds of the runs.  Every deck and the model bench run
on one thread, the flow on two."""

import sys
from pathlib import Path


def bench_seconds(spec):
    table = {}
    starts = [(deck, "run.log") for deck in spec.glob("*/*/run.sp")]
    starts += [(line, "command.log") for line in spec.glob("*/*/command.log.cmd")]
    for start, name in starts:
        log = start.with_name(name)
        if not log.is_file():
            raise FileNotFoundError(f"{log}: missing")
        runs, seconds = table.get(start.parent.parent.name, (0, 0.0))
        table[start.parent.parent.name] = (runs + 1, seconds + log.stat().st_mtime - start.stat().st_mtime)
    if not table:
        raise FileNotFoundError(f"{spec}: no runs")
    return table


def main(folder):
    table = bench_seconds(Path(folder, "spec"))
    print("| Bench | Runs | Core-seconds | Seconds a run |")
    print("|---|---:|---:|---:|")
    for name, (runs, seconds) in sorted(table.items()):
        print(f"| {name} | {runs} | {seconds:.0f} | {seconds / runs:.1f} |")
    total = sum(seconds for _, seconds in table.values())
    print(f"| all | {sum(runs for runs, _ in table.values())} | {total:.0f} | |")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/rocmac")
    except OSError as error:
        sys.exit(f"bench_times: {error}")
