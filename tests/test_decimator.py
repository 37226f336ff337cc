# ------------------------------------------------------------------
# test_decimator.py  sinc3 decimator of the converter model
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import decimator  # noqa: E402

CASES = ROOT / "tests" / "cases"


def first_order(mu, count):
    """Bits of an ideal first-order loop holding density mu."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else 0
        state += mu - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


# ------------------------------------------------------------------
# Known densities
# ------------------------------------------------------------------

def test_periodic_pattern_gives_its_density_exactly():
    bits = np.tile([1, 1, 1, 0], 300)
    outputs = decimator.sinc3(bits, 40)
    assert outputs == pytest.approx(0.5, abs=1e-12)


def test_sign_follows_the_ones():
    assert decimator.sinc3(np.tile([0, 0, 0, 1], 300), 40) == pytest.approx(-0.5, abs=1e-12)


@pytest.mark.parametrize("mu", [0.0696, 0.3, -0.45, 0.75])
def test_first_order_loop_is_read_within_a_bit(mu):
    outputs = decimator.sinc3(first_order(mu, 6000), 100)
    assert np.all(np.abs(outputs[1:] - mu) < 2 / 100)
    assert abs(outputs.mean() - mu) < 1e-3


def test_output_count_and_spacing():
    bits = np.tile([1, 0], 500)
    ratio = 10
    outputs = decimator.sinc3(bits, ratio)
    assert outputs.size == (1000 - (3 * ratio - 2)) // ratio + 1


def test_step_is_seen_after_the_kernel():
    ratio = 20
    bits = np.concatenate([np.tile([1, 0], 200), np.ones(200, dtype=int)])
    outputs = decimator.sinc3(bits, ratio)
    assert outputs[0] == pytest.approx(0.0, abs=1e-12)
    assert outputs[-1] == pytest.approx(1.0, abs=1e-12)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

@pytest.mark.parametrize("bits", [[], [0, 1, 2, 1], [[0, 1], [1, 0]]])
def test_bad_bits_fail(bits):
    with pytest.raises(decimator.BadInput):
        decimator.sinc3(np.array(bits), 1)


@pytest.mark.parametrize("ratio", [0, -3, 2.5])
def test_bad_ratio_fails(ratio):
    with pytest.raises(decimator.BadInput):
        decimator.sinc3(np.ones(100, dtype=int), ratio)


def test_too_short_stream_fails():
    with pytest.raises(decimator.BadInput):
        decimator.sinc3(np.ones(20, dtype=int), 8)


@pytest.mark.parametrize("name", ["empty_bits.txt", "garbled_bits.txt", "no_such_file.txt"])
def test_bad_file_fails_and_prints_no_figure(name):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "decimator.py"), str(CASES / name), "4"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "density" not in result.stdout


def test_good_file(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1110" * 100 + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "decimator.py"), str(path), "8"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "density_mean = 0.500000" in result.stdout
