#!/usr/bin/env python3
# ------------------------------------------------------------------
# sim_figure.py  one figure from the output of signoff sim
# ------------------------------------------------------------------
"""Prints one figure of a bench from what `signoff sim` wrote, where each run is one line of the form
'BENCH CORNER ...: name=value, name=value, ...'.

    sim_figure.py OUTPUT BENCH NAME
"""

import math
import re
import sys
from pathlib import Path


class BadOutput(Exception):
    pass


def result_lines(text, bench):
    return [line for line in text.splitlines() if re.match(rf"^{re.escape(bench)} \S[^:]*: \S", line)]


def figure(text, bench, name):
    """The value of NAME on the bench's one result line."""
    lines = result_lines(text, bench)
    if not lines:
        raise BadOutput(f"no result line of bench {bench}")
    if len(lines) > 1:
        raise BadOutput(f"{len(lines)} result lines of bench {bench}, one expected")
    pairs = lines[0].split(": ", 1)[1].split(", ")
    values = [pair.split("=", 1)[1] for pair in pairs if pair.split("=", 1)[0] == name and "=" in pair]
    if not values:
        raise BadOutput(f"bench {bench} printed no {name}")
    if len(values) > 1:
        raise BadOutput(f"bench {bench} printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise BadOutput(f"bench {bench}: {name}={values[0]} is not a number") from None
    if not math.isfinite(value):
        raise BadOutput(f"bench {bench}: {name} is not finite")
    return value


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: sim_figure.py OUTPUT BENCH NAME")
    path = Path(argv[1])
    if not path.is_file():
        sys.exit(f"sim_figure.py: {path}: no such file")
    try:
        print(f"{figure(path.read_text(errors='replace'), argv[2], argv[3]):.6g}")
    except BadOutput as error:
        sys.exit(f"sim_figure.py: {path}: {error}")


if __name__ == "__main__":
    main(sys.argv)
