# ------------------------------------------------------------------
# test_sar_totals.py  weighted SAR step totals from calibration bits
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import sar_totals  # noqa: E402
from density import BadInput  # noqa: E402

VDD = 1.2


def calibration(steps, startup=24, reset=4, tail=6, sample=10e-9):
    """BIT and RST of a calibration run: reset cycles, then for each step its reset cycles and its counted bits."""
    held, bits = [1] * startup, [0] * startup
    for number, step in enumerate(steps):
        if number > 0:
            held += [1] * reset
            bits += [0] * reset
        held += [0] * len(step)
        bits += list(step)
    held += [0] * tail
    bits += [0] * tail
    time = np.arange(0, len(held) * 1e-6, sample)
    cycle = np.floor(time / 1e-6).astype(int)
    bit = np.array(bits)[cycle] * VDD
    reset_level = np.array(held)[cycle] * VDD
    reset_level[time < 0.5e-6] = 0.0  # supply ramp
    return time, bit, reset_level


def ones_at(*positions):
    step = np.zeros(24, dtype=int)
    step[list(positions)] = 1
    return step


def test_weights_fall_from_24_to_1():
    steps = [np.ones(24, dtype=int), ones_at(0), ones_at(23), ones_at(0, 23), np.zeros(24, dtype=int)]
    assert sar_totals.step_totals(*calibration(steps), VDD) == [300, 24, 1, 25, 0]


def test_steps_in_order():
    steps = [ones_at(23), ones_at(0), np.zeros(24, dtype=int), np.zeros(24, dtype=int), np.ones(24, dtype=int)]
    assert sar_totals.step_totals(*calibration(steps), VDD) == [1, 24, 0, 0, 300]


def test_wrong_step_count_or_length_fails():
    with pytest.raises(BadInput, match="released runs"):
        sar_totals.step_totals(*calibration([np.ones(24, dtype=int)] * 4), VDD)
    short = [np.ones(24, dtype=int)] * 2 + [np.ones(23, dtype=int)] + [np.ones(24, dtype=int)] * 2
    with pytest.raises(BadInput, match="step 3"):
        sar_totals.step_totals(*calibration(short), VDD)


def test_bit_between_levels_fails():
    time, bit, reset = calibration([np.ones(24, dtype=int)] * 5)
    bit[(time > 40.5e-6) & (time < 41e-6)] = 0.5 * VDD
    with pytest.raises(BadInput, match="between levels"):
        sar_totals.step_totals(time, bit, reset, VDD)


def test_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["sar_totals.py", str(tmp_path), "1.2"])
    with pytest.raises(SystemExit, match="no such file"):
        sar_totals.main()
