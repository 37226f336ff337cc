#!/usr/bin/env python3
# ------------------------------------------------------------------
# decimator.py  sinc3 decimation of a one-bit stream
# ------------------------------------------------------------------
"""Each output is the density 2p - 1 of the bits seen through a sinc3
kernel of three boxcars of `ratio` bits, taken every `ratio` bits."""

import sys
from pathlib import Path

import numpy as np


class BadInput(Exception):
    pass


def kernel(ratio):
    if not isinstance(ratio, (int, np.integer)) or ratio < 1:
        raise BadInput(f"decimation ratio must be a whole number of at least 1, got {ratio!r}")
    box = np.ones(int(ratio))
    taps = np.convolve(np.convolve(box, box), box)
    return taps / taps.sum()


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise BadInput("the bitstream is empty or not one-dimensional")
    if not np.all((bits == 0) | (bits == 1)):
        raise BadInput("the bitstream holds values other than 0 and 1")
    return bits.astype(float)


def sinc3(bits, ratio):
    """Decimated densities, the first when the kernel is full."""
    levels = 2 * check_bits(bits) - 1
    weights = kernel(ratio)
    if levels.size < weights.size:
        raise BadInput(f"need at least {weights.size} bits for ratio {ratio}, got {levels.size}")
    full = np.convolve(levels, weights[::-1], mode="valid")
    return full[::ratio]


def read_bitstream(path):
    """Bits of a text file, one character each, whitespace ignored."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    text = "".join(path.read_text().split())
    if not text:
        raise BadInput(f"{path}: empty")
    if set(text) - {"0", "1"}:
        raise BadInput(f"{path}: holds characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def main(argv):
    if len(argv) != 3:
        print("usage: decimator.py BITS_FILE RATIO", file=sys.stderr)
        return 2
    try:
        ratio = int(argv[2])
    except ValueError:
        print(f"decimator: ratio {argv[2]!r} is not a whole number", file=sys.stderr)
        return 2
    try:
        outputs = sinc3(read_bitstream(argv[1]), ratio)
    except BadInput as error:
        print(f"decimator: {error}", file=sys.stderr)
        return 1
    print(f"outputs = {outputs.size}")
    print(f"density_mean = {outputs.mean():.6f}")
    print(f"density_last = {outputs[-1]:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
