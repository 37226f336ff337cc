#!/usr/bin/env python3
# ------------------------------------------------------------------
# ramp_vertices.py  supply-ramp breakpoint source of the harness
# ------------------------------------------------------------------
"""Prints the VRMP source of benches/harness.spice: a 0 V PWL source whose
vertices, every 2 ns from 0.4 us to 1.6 us, are breakpoints through the
supply ramp. With --check it compares the block in the harness with its
own output and exits 1 on any difference.

    ramp_vertices.py            print the block
    ramp_vertices.py --check    compare it with benches/harness.spice
"""

import sys
from pathlib import Path

HARNESS = Path(__file__).resolve().parent.parent / "benches" / "harness.spice"

START_NS = 400
STOP_NS = 1600
STEP_NS = 2
PER_LINE = 12


def block():
    """The source's lines, from its first line to its closing bracket."""
    vertices = [f"{time}n 0" for time in range(START_NS, STOP_NS + 1, STEP_NS)]
    lines = ["VRMP rmp 0 PWL(0 0"]
    for first in range(0, len(vertices), PER_LINE):
        lines.append("+ " + " ".join(vertices[first:first + PER_LINE]))
    lines[-1] += ")"
    return lines


def harness_block(text):
    """The VRMP lines of the harness, or an empty list if there is none."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("VRMP ")]
    if len(starts) != 1:
        return []
    found = [lines[starts[0]]]
    for line in lines[starts[0] + 1:]:
        if not line.startswith("+"):
            break
        found.append(line)
    return found


def main(argv):
    if argv[1:] == []:
        print("\n".join(block()))
        return 0
    if argv[1:] != ["--check"]:
        print(__doc__, file=sys.stderr)
        return 2
    found = harness_block(HARNESS.read_text())
    if found != block():
        print(f"{HARNESS}: the VRMP source differs from the output of ramp_vertices.py", file=sys.stderr)
        return 1
    print("VRMP source of the harness as generated")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
