# ------------------------------------------------------------------
# test_density.py  sinc3 decimator and bit extraction
# ------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import density  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def waves(bits, reset_cycles=8, step=10e-9):
    """BIT and RST as a modulator run writes them, BIT moving at 0.49 us of each cycle."""
    cycles = reset_cycles + len(bits)
    time = np.arange(0, cycles * 1e-6, step)
    cycle = np.floor(time / 1e-6).astype(int)
    level = np.zeros_like(time)
    for index, value in enumerate(bits):
        level[(cycle == reset_cycles + index) & (time % 1e-6 > 0.49e-6)] = value
        level[(cycle == reset_cycles + index + 1) & (time % 1e-6 <= 0.49e-6)] = value
    reset = np.where(cycle < reset_cycles, VDD, 0.0)
    reset[time < 0.5e-6] = 0.0  # supply ramp: reset not yet up
    return time, level * VDD, reset


def write_waves(path, time, bit, reset):
    np.savetxt(path, np.column_stack([time, bit, time, reset]))


# ------------------------------------------------------------------
# Decimator
# ------------------------------------------------------------------

def test_weights_are_a_normalised_sinc3():
    weights = density.sinc3_weights()
    assert len(weights) == 3 * 43 - 2
    assert weights.sum() == pytest.approx(1.0)
    assert np.allclose(weights, weights[::-1])
    assert weights.argmax() == 63


@pytest.mark.parametrize("pattern, expected", [([1], 1.0), ([0], -1.0), ([1, 1, 1, 0], 0.5), ([1, 0, 0, 0], -0.5),
                                               ([1, 0], 0.0)])
def test_known_densities(pattern, expected):
    bits = np.resize(pattern, 128)
    assert density.decimate(bits) == pytest.approx(expected, abs=0.004)


def test_density_of_a_slow_ramp_follows_the_window_centre():
    # one more one every 16 bits: the filter reads its centre, not an end
    bits = np.array([1 if (index % 16) < 8 + index // 16 else 0 for index in range(128)])
    centre = density.decimate(bits)
    assert centre == pytest.approx(2 * np.mean(bits[1:]) - 1, abs=0.05)
    assert centre != pytest.approx(2 * np.mean(bits[-16:]) - 1, abs=0.05)


def test_too_few_or_bad_bits_fail():
    with pytest.raises(density.BadInput):
        density.decimate(np.ones(100))
    with pytest.raises(density.BadInput):
        density.decimate(np.full(128, 2))


# ------------------------------------------------------------------
# Bits from waveforms
# ------------------------------------------------------------------

def test_counted_bits_start_after_reset_and_keep_order():
    pattern = np.resize([1, 1, 0, 1, 0, 0, 0, 1], 128)
    got = density.counted_bits(*waves(pattern), VDD)
    assert np.array_equal(got, pattern)


def test_counted_bits_need_128_cycles():
    with pytest.raises(density.BadInput, match="counted cycles"):
        density.counted_bits(*waves(np.ones(100, dtype=int)), VDD)


def test_bit_between_levels_fails():
    time, bit, reset = waves(np.resize([1, 0], 128))
    bit[(time > 20.5e-6) & (time < 21e-6)] = 0.5 * VDD
    with pytest.raises(density.BadInput, match="between levels"):
        density.counted_bits(time, bit, reset, VDD)


def test_reset_never_released_fails():
    time, bit, reset = waves(np.ones(128, dtype=int))
    with pytest.raises(density.BadInput, match="never released"):
        density.counted_bits(time, bit, np.full_like(reset, VDD), VDD)


def test_reset_never_asserted_fails():
    time, bit, reset = waves(np.ones(128, dtype=int))
    with pytest.raises(density.BadInput, match="never held"):
        density.counted_bits(time, bit, np.zeros_like(reset), VDD)


def test_low_reset_during_the_supply_ramp_is_not_a_release():
    pattern = np.resize([1, 0, 0], 128)
    time, bit, reset = waves(pattern)
    reset[time < 2e-6] = 0.3 * VDD
    assert np.array_equal(density.counted_bits(time, bit, reset, VDD), pattern)


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled_bits.txt", "empty_bits.txt", "absent_bits.txt"])
def test_bad_wave_files_fail(name):
    with pytest.raises(density.BadInput):
        density.read_waves(CASES / name)


def test_modulator_prints_error_against_expected(tmp_path, capsys):
    write_waves(tmp_path / "bits.txt", *waves(np.resize([1, 1, 1, 0], 128)))
    shutil.copy(CASES / "run_log_half.txt", tmp_path / "run.log")
    density.modulator(tmp_path, VDD)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["density"]) == pytest.approx(0.5, abs=0.004)
    assert float(lines["density_error_pct"]) < 0.4


def test_modulator_error_grows_with_the_miss(tmp_path, capsys):
    write_waves(tmp_path / "bits.txt", *waves(np.resize([1, 0], 128)))
    shutil.copy(CASES / "run_log_half.txt", tmp_path / "run.log")
    density.modulator(tmp_path, VDD)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(lines["density_error_pct"]) == pytest.approx(50, abs=0.4)


def test_modulator_without_expected_density_fails(tmp_path):
    write_waves(tmp_path / "bits.txt", *waves(np.ones(128, dtype=int)))
    shutil.copy(CASES / "run_log_no_expected.txt", tmp_path / "run.log")
    with pytest.raises(density.BadInput, match="density_expected"):
        density.modulator(tmp_path, VDD)


# ------------------------------------------------------------------
# Charge balance
# ------------------------------------------------------------------

def integrator(mu, cycles, step=0.05, offset=0.0, reset_cycles=8, sample=10e-9):
    """A first-order loop as the C_int plates show it: each cycle adds (mu - s) steps, and an offset that
    follows the swap state adds +-offset, split over the two sides."""
    charge, bits, states = 0.0, [], [0.0] * reset_cycles
    for index in range(cycles):
        sign = 1 if charge + mu > 0 else -1
        charge += (mu - sign) * step + offset * (1 if index % 2 == 0 else -1)
        bits.append(1 if sign > 0 else 0)
        states.append(charge)
    time, bit, reset = waves(bits, reset_cycles, sample)
    cycle = np.floor((time - 0.99e-6) / 1e-6 + 1e-9).astype(int)  # P2 ends at 0.99 us
    level = np.array(states)[np.clip(cycle, 0, len(states) - 1)]
    plates = [0.6 + level / 4, 0.6 - level / 4, 0.6 - level / 4, 0.6 + level / 4]
    return time, bit, reset, plates


@pytest.mark.parametrize("mu", [0.3, -0.2, 0.05])
def test_balance_recovers_a_known_density(mu):
    time, bit, reset, plates = integrator(mu, 24)
    assert density.balance_density(time, bit, reset, plates, VDD, 24) == pytest.approx(mu, abs=1e-6)


def test_balance_is_blind_to_a_charge_that_follows_the_swap():
    time, bit, reset, plates = integrator(0.3, 24, offset=0.004)
    assert density.balance_density(time, bit, reset, plates, VDD, 24) == pytest.approx(0.3, abs=1e-6)


def test_balance_turns_sign_with_the_bit_and_not_with_the_sides():
    time, bit, reset, plates = integrator(0.3, 24)
    swapped = [plates[2], plates[3], plates[0], plates[1]]
    assert density.balance_density(time, bit, reset, swapped, VDD, 24) == pytest.approx(0.3, abs=1e-6)
    assert density.balance_density(time, VDD - bit, reset, plates, VDD, 24) == pytest.approx(-0.3, abs=1e-6)


def test_balance_needs_its_cycles_and_both_bits():
    time, bit, reset, plates = integrator(0.3, 16)
    with pytest.raises(density.BadInput, match="counted cycles"):
        density.balance_density(time, bit, reset, plates, VDD, 24)
    time, bit, reset, plates = integrator(1.5, 24)
    with pytest.raises(density.BadInput, match="every counted bit"):
        density.balance_density(time, bit, reset, plates, VDD, 24)


@pytest.mark.parametrize("name", ["garbled_bits.txt", "empty_bits.txt", "absent_bits.txt", "run_log_half.txt"])
def test_bad_balance_files_fail(name):
    with pytest.raises(density.BadInput):
        density.read_signals(CASES / name, 6)


def test_settled_peak_reads_phase_ends_and_not_the_edges():
    time = np.arange(0, 32e-6, 5e-9)
    phase = time % 1e-6
    level = np.where(phase < 0.5e-6, 0.2, -0.3) * np.where(time > 20e-6, 1.0, 0.5)
    level[(phase > 0.505e-6) & (phase < 0.52e-6)] = 0.9  # P2 edge transient
    plus, minus = 0.6 + level / 2, 0.6 - level / 2
    assert density.settled_peak(time, plus, minus, 24) == pytest.approx(0.3, abs=1e-9)
    assert density.settled_peak(time, minus, plus, 24) == pytest.approx(0.3, abs=1e-9)
    assert density.settled_peak(time, plus, minus, 8) == pytest.approx(0.3, abs=1e-9)
