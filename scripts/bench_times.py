#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench_times.py  time of each bench in a sign-off run
# ------------------------------------------------------------------------------
"""Reads the run folders of a `signoff run` or `signoff sim` (spec/BENCH/RUN)
and prints, for each bench, its runs, the shortest and longest run and the
sum. A run lasts from its command file (run.log.cmd or command.log.cmd) to
the newest file in its folder. With one run a core this wall time is close to
the run's CPU time."""

import argparse
import sys
from pathlib import Path

COMMANDS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from the command file of a run folder to its newest file."""
    folder = Path(folder)
    starts = [folder / name for name in COMMANDS if (folder / name).is_file()]
    if not starts:
        raise ValueError(f"{folder} holds no {' or '.join(COMMANDS)}")
    files = [path for path in folder.iterdir() if path.is_file()]
    return max(path.stat().st_mtime for path in files) - starts[0].stat().st_mtime


def bench_times(spec):
    """{bench: [seconds of each run]} of a spec folder."""
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise ValueError(f"{spec} holds no bench folder")
    return {bench.name: [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()] for bench in benches}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders of sign-off runs")
    arguments = parser.parse_args()
    try:
        times = {}
        for spec in arguments.spec:
            times |= bench_times(spec)
    except (ValueError, OSError) as error:
        sys.exit(f"bench_times: {error}")
    total = sum(map(sum, times.values()))
    print(f"{'bench':<14} {'runs':>4} {'shortest_min':>12} {'longest_min':>11} {'total_min':>9}")
    for bench, runs in sorted(times.items(), key=lambda item: -sum(item[1])):
        if not runs:
            continue
        print(f"{bench:<14} {len(runs):4d} {min(runs) / 60:12.1f} {max(runs) / 60:11.1f} {sum(runs) / 60:9.1f}")
    print(f"{'all':<14} {sum(map(len, times.values())):4d} {'':12} {'':11} {total / 60:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
