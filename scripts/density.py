#!/usr/bin/env python3
# ------------------------------------------------------------------
# density.py  decimated bit density of a modulator run
# ------------------------------------------------------------------
"""Reads bits.txt and run.log from a modulator run folder ($SIGNOFF_DIR) and
prints the decimated density and its error against the expected density."""

import os
import re
import sys
from pathlib import Path

import numpy as np

PERIOD = 1e-6
SAMPLE_AT = 0.95e-6
STATE_AT = 0.995e-6
P1_END = 0.475e-6
P2_END = 0.985e-6
BOXCAR = 43
COUNTED = 128
BALANCED = 24


# one sinc3 kernel and bit check for the benches and the model
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.decimator import BadInput, check_bits, kernel  # noqa: E402


def sinc3_weights(length=BOXCAR):
    return kernel(length)


def decimate(bits, length=BOXCAR):
    """Density 2p - 1 of a 0/1 sequence through one sinc3 output over its last taps."""
    levels = 2 * check_bits(bits) - 1
    weights = kernel(length)
    if levels.size < weights.size:
        raise BadInput(f"need at least {weights.size} bits, got {levels.size}")
    return float(np.dot(weights, levels[-weights.size:]))


def read_signals(path, count):
    """Signals of a wrdata file, each written as a time column and a value column."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BadInput(f"{path}: not a table of numbers ({error})") from None
    if data.size == 0:
        raise BadInput(f"{path}: empty")
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: expected {2 * count} finite columns, found {data.shape[1]}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BadInput(f"{path}: time does not increase")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_waves(path):
    """Time, BIT and RST of a modulator run."""
    time, (bit, reset) = read_signals(path, 2)
    return time, bit, reset


def cycle_levels(time, bit, reset, vdd):
    """BIT and RST sampled late in every cycle, and the first cycle that holds the integrators in reset."""
    samples = np.arange(SAMPLE_AT, time[-1], PERIOD)
    bit_at = np.interp(samples, time, bit)
    reset_at = np.interp(samples, time, reset)
    asserted = np.nonzero(reset_at > 0.8 * vdd)[0]
    if len(asserted) == 0:
        raise BadInput("the integrators were never held in reset")
    return samples, bit_at, reset_at, asserted[0]


def first_counted(time, bit, reset, vdd):
    """Index of the first cycle after the power-up reset, with BIT and RST at clean levels from there on."""
    samples, bit_at, reset_at, asserted = cycle_levels(time, bit, reset, vdd)
    released = asserted + np.nonzero(reset_at[asserted:] < 0.5 * vdd)[0]
    if len(released) == 0:
        raise BadInput("the integrators were never released from reset")
    first = released[0]
    for name, level in (("BIT", bit_at[first:]), ("RST", reset_at[first:])):
        unsettled = (level > 0.2 * vdd) & (level < 0.8 * vdd)
        if np.any(unsettled):
            when = samples[first:][unsettled][0]
            raise BadInput(f"{name} is between levels at {when * 1e6:.2f} us")
    if np.any(reset_at[first:] > 0.5 * vdd):
        raise BadInput("reset rose again during the counted cycles")
    return first, (bit_at > 0.5 * vdd).astype(int)


def counted_bits(time, bit, reset, vdd, count=COUNTED):
    """BIT sampled late in each cycle once the integrators leave their power-up reset."""
    first, bits = first_counted(time, bit, reset, vdd)
    bits = bits[first:first + count]
    if len(bits) < count:
        raise BadInput(f"only {len(bits)} counted cycles, {count} needed")
    return bits


def balance_density(time, bit, reset, plates, vdd, count):
    """Density from the first integrator's charge: each cycle's change is fitted as a - f*s + g*c.

    s is the bit as +-1 and c the swap state, which alternates. The C_int difference is read after P2 and before
    the swap, and the first cycle after the release is left out because it carries the reset switch's charge.
    """
    first, bits = first_counted(time, bit, reset, vdd)
    if len(bits) - first < count:
        raise BadInput(f"only {len(bits) - first} counted cycles, {count} needed")
    ends = (np.arange(first, first + count) + STATE_AT / PERIOD) * PERIOD
    side_a = np.interp(ends, time, plates[0]) - np.interp(ends, time, plates[1])
    side_b = np.interp(ends, time, plates[2]) - np.interp(ends, time, plates[3])
    steps = np.diff(side_a - side_b)
    signs = 2.0 * bits[first + 1:first + count] - 1
    if np.all(signs == signs[0]):
        raise BadInput("every counted bit is the same, so the feedback step can't be told from the input")
    swap = np.where(np.arange(len(steps)) % 2 == 0, 1.0, -1.0)
    design = np.column_stack([np.ones_like(steps), -signs, swap])
    (charge, feedback, _), *_ = np.linalg.lstsq(design, steps, rcond=None)
    if feedback == 0:
        raise BadInput("no feedback step in the integrator charge")
    return charge / feedback


def figure(text, name, where="run.log"):
    """Last finite value printed as 'name = value' in a log."""
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise BadInput(f"{where} holds no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BadInput(f"{where}: {name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise BadInput(f"{where}: {name} is not finite")
    return value


def modulator(folder, vdd):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BadInput(f"{log}: no such file")
    expected = figure(log.read_text(errors="replace"), "density_expected")
    bits = counted_bits(*read_waves(Path(folder) / "bits.txt"), vdd)
    measured = decimate(bits)
    print(f"density = {measured:.6f}")
    print(f"ones_fraction = {bits.mean():.6f}")
    print(f"density_error_pct = {abs(measured - expected) * 100:.4f}")


def settled_peak(time, plus, minus, count):
    """Largest OTA1 output at the ends of P1 and P2, read across the C_int output plates, which carry X1 whatever
    the swap state."""
    cycles = np.arange(int(time[-1] / PERIOD) - count, int(time[-1] / PERIOD))
    ends = np.concatenate([cycles * PERIOD + P1_END, cycles * PERIOD + P2_END])
    return float(np.max(np.abs(np.interp(ends, time, plus) - np.interp(ends, time, minus))))


def balance(folder, vdd, count):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BadInput(f"{log}: no such file")
    expected = figure(log.read_text(errors="replace"), "density_expected")
    time, (bit, reset, *plates) = read_signals(Path(folder) / "balance.txt", 6)
    measured = balance_density(time, bit, reset, plates, vdd, count)
    print(f"density_balance = {measured:.6f}")
    print(f"peak_x1_v = {settled_peak(time, plates[1], plates[3], count):.4f}")
    print(f"balance_error_pct = {(measured - expected) * 100:.4f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("modulator", "balance"):
        sys.exit("usage: density.py modulator|balance   (in a signoff run, with SIGNOFF_DIR and SIGNOFF_VDD set)")
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        sys.exit("density.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        if argv[1] == "modulator":
            modulator(folder, float(vdd))
        else:
            balance(folder, float(vdd), int(os.environ.get("SIGNOFF_CYCLES", BALANCED)))
    except (BadInput, ValueError) as error:
        sys.exit(f"density.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
