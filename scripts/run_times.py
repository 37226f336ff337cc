#!/usr/bin/env python3
# ------------------------------------------------------------------
# run_times.py  wall time of each signoff run folder, and core use
# ------------------------------------------------------------------
"""Wall times of the run folders of one `make check`, from file times.

Usage: python3 scripts/run_times.py BUILD_SIGNOFF [CORES]

BUILD_SIGNOFF is the build/signoff folder of a finished run. A run starts
at its oldest .cmd file and ends at its newest file. The fault runs are
read from the copies' run folders under faults/. Prints one line a bench
(runs, longest run, all runs), then the machine's use: the span from the
first start to the last end, the run-seconds held with CORES or fewer
runs counted whole and with more counted as CORES (the core-seconds
used), and the core-seconds left idle in the span.
"""

import collections
import os
import sys
from pathlib import Path


def runs(root):
    """(configuration, bench, start, end) of every run folder."""
    found = []
    for config in sorted(path for path in root.iterdir() if path.is_dir()):
        folders = list(config.glob("spec/*/*")) + list(config.glob("faults/*/run/spec/*/*"))
        for folder in sorted(folder for folder in folders if folder.is_dir()):
            files = [path for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
            commands = [path for path in files if path.suffix == ".cmd"]
            if not commands:
                raise SystemExit(f"run_times.py: {folder} holds no .cmd file, so its start is unknown")
            start = min(path.stat().st_mtime for path in commands)
            end = max(path.stat().st_mtime for path in files)
            fault = "/faults/" in str(folder)
            bench = folder.parent.name + (" (faults)" if fault else "")
            found.append((config.name, bench, start, end))
    if not found:
        raise SystemExit(f"run_times.py: no run folder under {root}")
    return found


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    root = Path(argv[1])
    cores = int(argv[2]) if len(argv) == 3 else os.cpu_count()
    found = runs(root)

    benches = collections.defaultdict(list)
    for config, bench, start, end in found:
        benches[(config, bench)].append(end - start)
    print(f"{'configuration':14s} {'bench':28s} {'runs':>5s} {'longest s':>10s} {'all runs s':>11s}")
    for (config, bench), times in sorted(benches.items(), key=lambda item: -sum(item[1])):
        print(f"{config:14s} {bench:28s} {len(times):5d} {max(times):10.0f} {sum(times):11.0f}")

    first = min(start for *_, start, _ in found)
    last = max(end for *_, end in found)
    events = sorted([(start, 1) for *_, start, _ in found] + [(end, -1) for *_, end in found])
    held, used, running, previous, most = 0.0, 0.0, 0, first, 0
    for moment, step in events:
        held += running * (moment - previous)
        used += min(running, cores) * (moment - previous)
        running, previous = running + step, moment
        most = max(most, running)
    span = last - first
    print(f"span {span:.0f} s from the first start to the last end, at most {most} runs at once")
    print(f"run-seconds {held:.0f}, core-seconds used {used:.0f} of {cores * span:.0f} "
          f"({used / cores:.0f} s of {cores} cores), idle {cores * span - used:.0f}")


if __name__ == "__main__":
    main(sys.argv)
