#!/usr/bin/env python3
# ------------------------------------------------------------------
# sar_totals.py  weighted counts of each SAR step of a calibration run
# ------------------------------------------------------------------
"""Reads calibration_bits.txt and run.log from a calibration run folder ($SIGNOFF_DIR), weighs the bits of each
SAR step as the logic does, and prints each step's total and the code that the totals give."""

import os
import sys
from pathlib import Path

import numpy as np

from density import BadInput, cycle_levels, figure, read_signals

COUNTED = 24
THRESHOLD = 161
STEPS = 5


def step_totals(time, bit, reset, vdd):
    """Totals of the released runs of cycles, each bit weighted COUNTED + 1 - k for the k-th counted cycle."""
    # the logic's outputs are unknown until its first clock edge in reset
    samples, bit_at, reset_at, asserted = cycle_levels(time, bit, reset, vdd)
    runs = []
    current = None
    for index in range(asserted, len(samples)):
        level, held = bit_at[index], reset_at[index]
        for name, value in (("BIT", level), ("RST", held)):
            if 0.2 * vdd < value < 0.8 * vdd:
                raise BadInput(f"{name} is between levels at {samples[index] * 1e6:.2f} us")
        if held < 0.5 * vdd:
            if current is None:
                current = []
                runs.append(current)
            current.append(int(level > 0.5 * vdd))
        else:
            current = None

    if len(runs) != STEPS:
        raise BadInput(f"{len(runs)} released runs of cycles, {STEPS} expected")

    # the integrators stay released after the last step, so its run goes on past DONE
    totals = []
    weights = np.arange(COUNTED, 0, -1)
    for number, bits in enumerate(runs, 1):
        if len(bits) < COUNTED or (number < STEPS and len(bits) != COUNTED):
            raise BadInput(f"step {number} released {len(bits)} cycles, {COUNTED} expected")
        totals.append(int(np.dot(weights, bits[:COUNTED])))
    return totals


def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if len(sys.argv) == 3:
        folder, vdd = sys.argv[1], sys.argv[2]
    if not folder or not vdd:
        sys.exit("sar_totals.py: SIGNOFF_DIR and SIGNOFF_VDD must be set, or give FOLDER VDD")
    try:
        log = Path(folder) / "run.log"
        if not log.is_file():
            raise BadInput(f"{log}: no such file")
        locked = figure(log.read_text(errors="replace"), "locked_code")
        time, (bit, reset, _) = read_signals(Path(folder) / "calibration_bits.txt", 3)
        totals = step_totals(time, bit, reset, float(vdd))
    except (BadInput, ValueError) as error:
        sys.exit(f"sar_totals.py: {error}")

    code = sum(16 >> number for number, total in enumerate(totals) if total >= THRESHOLD)
    for number, total in enumerate(totals, 1):
        print(f"step_total_{number} = {total}")
    print(f"code_from_totals = {code}")
    if code != round(locked):
        sys.exit(f"sar_totals.py: the totals give code {code}, the pins show {round(locked)}")


if __name__ == "__main__":
    main()
