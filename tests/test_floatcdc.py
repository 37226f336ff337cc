# ------------------------------------------------------------------
# test_floatcdc.py  cycle model of the converter loop
# ------------------------------------------------------------------

import copy
import itertools
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import floatcdc  # noqa: E402
from model.decimator import BadInput, sinc3  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_params_typical.json"
BOLTZMANN = 1.380649e-23


def design():
    return json.loads(TYPICAL.read_text())


def ideal():
    """Design capacitances with an ideal OTA and comparator."""
    data = design()
    data["ota1"].update(gain_db=400, unity_mhz=1e9)
    data["ota2"].update(gain_db=400, unity_mhz=1e9)
    data["comparator"]["delay_ns"] = 0
    return data


def params(data):
    return floatcdc.params_from_dict(data)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "model.floatcdc", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# ------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------

@pytest.mark.parametrize("cx, code, mu", [(0.2, 31, -0.6), (0.6, 10, -0.14), (0.696, 0, 0.0696),
                                          (3.75, 0, 0.375), (9.5, 10, 0.75)])
def test_ideal_loop_reads_known_densities(cx, code, mu):
    bits, _ = floatcdc.run(params(ideal()), cx, code, 20000, seed=1, noise=False)
    outputs = sinc3(bits, floatcdc.DECIMATION)
    assert np.all(np.abs(outputs[1:] - mu) < 0.002)
    assert outputs.mean() == pytest.approx(mu, abs=1e-5)


def test_density_halves_with_twice_the_feedback_capacitor():
    data = ideal()
    data["cfb_pf"] = [20.0, 20.0]
    assert floatcdc.density(params(data), 5.0, 0, noise=False) == pytest.approx(0.25, abs=1e-4)
    assert floatcdc.density(params(ideal()), 5.0, 0, noise=False) == pytest.approx(0.5, abs=1e-4)


def test_expected_uses_side_averages():
    data = ideal()
    data["cfb_pf"] = [10.2, 9.8]
    data["zoom_pf"][0][1] = 0.5
    assert floatcdc.expected(params(data), [3.4, 3.2], 2) == pytest.approx((3.3 - 0.45) / 10.0)


def test_leakage_adds_like_sensor_charge():
    data = ideal()
    data["leak_fc"] = 12.0
    shift = floatcdc.density(params(data), 3.3, 10, noise=False) - floatcdc.density(params(ideal()), 3.3, 10,
                                                                                     noise=False)
    assert shift == pytest.approx(12e-15 / 12e-12, abs=2e-5)


def test_incomplete_settling_and_late_bit():
    data = ideal()
    data["ota1"]["unity_mhz"] = 0.5
    data["comparator"]["delay_ns"] = 100
    unity = 2 * math.pi * 0.5e6
    ratio = (1 - math.exp(-unity * 470e-9)) / (1 - math.exp(-unity * (485e-9 - 77e-9)))
    mu = floatcdc.density(params(data), 6.0, 10, noise=False)
    assert mu == pytest.approx(0.4 * ratio, abs=2e-5)
    assert ratio > 1.05


def test_finite_gain_reads_as_gain_error():
    data = ideal()
    data["ota1"]["gain_db"] = 40
    loss = (25 + 72) / (100 * 72)
    assert floatcdc.density(params(data), 6.0, 10, noise=False) == pytest.approx(0.4 * (1 - loss), abs=3e-5)


@pytest.mark.parametrize("swap", ["periodic", "paired"])
def test_offsets_are_chopped_or_shaped(swap):
    data = ideal()
    data["ota1"]["offset_mv"] = 2.0
    data["comparator"]["offset_mv"] = 20.0
    reference = floatcdc.density(params(ideal()), 3.3, 10, noise=False, swap=swap)
    assert floatcdc.density(params(data), 3.3, 10, noise=False, swap=swap) == pytest.approx(reference, abs=1e-4)


@pytest.mark.parametrize("swap", floatcdc.SWAPS)
def test_run_continues_from_its_state(swap):
    data = ideal()
    data["ota1"]["offset_mv"] = 3.0
    model = params(data)
    whole, end = floatcdc.run(model, 3.3, 10, 2001, seed=1, noise=False, swap=swap)
    first, middle = floatcdc.run(model, 3.3, 10, 1001, seed=1, noise=False, swap=swap)
    second, last = floatcdc.run(model, 3.3, 10, 1000, seed=1, noise=False, start=middle, swap=swap)
    assert middle.cycle == 1001
    assert np.array_equal(whole, np.concatenate([first, second]))
    assert last == end


def test_noise_is_seeded():
    model = params(design())
    one, _ = floatcdc.run(model, 3.3, 10, 3000, seed=7)
    again, _ = floatcdc.run(model, 3.3, 10, 3000, seed=7)
    other, _ = floatcdc.run(model, 3.3, 10, 3000, seed=8)
    assert np.array_equal(one, again)
    assert not np.array_equal(one, other)


# ------------------------------------------------------------------
# Swap sequence
# ------------------------------------------------------------------

# worked by hand from the seed 101 1010 0011 1100
HAND_STATES = [0x5A3C, 0x3479, 0x68F3, 0x51E6, 0x23CD, 0x479B]
HAND_OUTPUTS = [1, 0, 1, 1, 0, 1]
HAND_RELEASE = [1, 1, 0, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0]


def test_lfsr_first_states_match_hand_values():
    assert floatcdc.lfsr_states(6) == HAND_STATES
    assert [state >> 14 for state in HAND_STATES] == HAND_OUTPUTS


def test_lfsr_is_maximal():
    state, seen = floatcdc.LFSR_SEED, set()
    while True:
        seen.add(state)
        state = floatcdc.lfsr_step(state)
        if state == floatcdc.LFSR_SEED:
            break
        assert state not in seen and 0 < state < 2 ** 15
    assert len(seen) == 32767


def test_zero_state_reloads_the_seed():
    assert floatcdc.lfsr_step(0) == HAND_STATES[1]
    assert floatcdc.lfsr_states(3, state=0) == HAND_STATES[:3]


def test_logic_sequence_after_release():
    states = list(itertools.islice(floatcdc.logic_swap_states(), 2 * 32767 + 1))
    assert states[:13] == HAND_RELEASE
    assert states[0] == 1
    pairs = np.array(states[1:]).reshape(-1, 2)
    assert np.all(pairs.sum(axis=1) == 1)
    assert list(pairs[:6, 0]) == HAND_OUTPUTS


def test_model_pairs_are_the_logic_pairs():
    cycles = 2 * 32767
    logic = np.array(list(itertools.islice(floatcdc.logic_swap_states(), cycles + 1)))[1:]
    paired = floatcdc.swap_states("paired", cycles)
    assert np.array_equal(paired, 2 * logic - 1)
    assert np.all(paired.reshape(-1, 2).sum(axis=1) == 0)
    assert np.array_equal(floatcdc.swap_states("paired", 10, start=cycles), paired[:10])


def test_free_and_periodic_sequences():
    assert list(floatcdc.swap_states("free", 6)) == [2 * bit - 1 for bit in HAND_OUTPUTS]
    assert np.array_equal(floatcdc.swap_states("free", 5, start=32767), floatcdc.swap_states("free", 5))
    assert list(floatcdc.swap_states("periodic", 5)) == [1, -1, 1, -1, 1]
    assert list(floatcdc.swap_states("periodic", 3, start=1)) == [-1, 1, -1]


@pytest.mark.parametrize("swap", floatcdc.SWAPS)
def test_swap_sequence_continues(swap):
    whole = floatcdc.swap_states(swap, 300)
    assert np.array_equal(floatcdc.swap_states(swap, 199, start=101), whole[101:])


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------

def reference_count(cx, cfb=10.0, unit=0.2):
    """The SystemVerilog testbench's reference: 24 counted bits a step, MSB first."""
    kept, totals = 0, []
    for step in range(5):
        trial = kept | (16 >> step)
        mu = (cx - unit * trial) / cfb
        a = b = 0.0
        total = 0
        for k in range(1, 25):
            a += mu
            decision = 2 * a + b > 0
            a -= 1 if decision else -1
            b += 0.5 * a
            if decision:
                total += 25 - k
        totals.append(total)
        if total >= 161:
            kept = trial
    return kept, totals


@pytest.mark.parametrize("cx, code", [(0.6, 0), (3.1, 12), (5.6, 24), (0.3, 0), (1.65, 4), (3.3, 13),
                                      (4.47, 19), (6.25, 27), (7.05, 31)])
def test_calibration_matches_the_testbench_cases(cx, code):
    result = floatcdc.calibrate(params(ideal()), cx, seed=1, noise=False)
    assert result.code == code
    assert (result.code, result.totals) == reference_count(cx)
    assert result.done_cycle == 164


@pytest.mark.parametrize("sensor", [0.6, 3.3, 6.0])
def test_calibration_with_pin_and_standoff(sensor):
    cx = sensor + 2.0 + 1.0
    result = floatcdc.calibrate(params(ideal()), cx, seed=1, noise=False)
    assert (result.code, result.totals) == reference_count(cx)


def test_calibration_counts_no_reset_bit():
    # A comparator offset of this sign decides 1 on a reset integrator, so any
    # counted reset bit would raise the totals.
    data = ideal()
    data["comparator"]["offset_mv"] = -30.0
    result = floatcdc.calibrate(params(data), 0.3, seed=1, noise=False)
    assert max(result.totals) < 161
    assert result.code == 0


# ------------------------------------------------------------------
# Dynamic range
# ------------------------------------------------------------------

def loud():
    """Design values with ten times the OTA1 white noise, which then dominates."""
    data = design()
    data["ota1"]["noise_white_nv"] = 100
    return data


def range_at(data, **options):
    return floatcdc.dynamic_range_at(params(data), floatcdc.DR_MU, seed=options.pop("seed", 1), cycles=2 ** 16,
                                     **options)


def test_noise_free_range_is_far_above_the_noisy_one():
    assert range_at(loud(), noise=False) > range_at(loud()) + 10


def test_white_noise_against_its_equation():
    # sensor 3.75 pF at code 0 in P1 and C_fb in P2, half the differential charge a side
    q_fb = 10e-12 * 1.2
    rms = 100e-9 * math.sqrt(5e6 * math.pi / 2)
    per_cycle = (rms * 3.75e-12 / 2 / q_fb) ** 2 + (rms * 10e-12 / 2 / q_fb) ** 2
    sigma = math.sqrt(per_cycle * 2 * 1e3 / 1e6)
    assert range_at(loud(), noise=["white"]) == pytest.approx(20 * math.log10(0.3536 / sigma), abs=0.6)


def test_doubled_white_noise_costs_six_db():
    data = loud()
    data["ota1"]["noise_white_nv"] = 200
    assert range_at(loud(), seed=3) - range_at(data, seed=3) == pytest.approx(6.0, abs=0.6)


def test_ktc_against_its_equation():
    # a hundred times the kelvin lifts kT/C well above the quantization floor
    data = design()
    data["temp_c"] = 30000 - 273.15
    variance = 2 * BOLTZMANN * 30000 * (3.75 + 10) / 2 * 1e-12 / (10e-12 * 1.2) ** 2
    sigma = math.sqrt(variance * 2 * 1e3 / 1e6)
    assert range_at(data, noise=["ktc"]) == pytest.approx(20 * math.log10(0.3536 / sigma), abs=1.0)


def test_free_swap_spreads_the_offset_into_the_band():
    # 1.5 mV on C_x + C_zoom + C_fb = 13.75 pF, half a side, flat over the half-clock band
    step = 1.5e-3 * 13.75e-12 / 2 / 12e-12
    sigma = step * math.sqrt(2 * 1e3 / 1e6)
    free = range_at(design(), swap="free", offset_mv=1.5)
    assert free == pytest.approx(20 * math.log10(0.3536 / sigma), abs=0.5)
    assert range_at(design(), swap="free", offset_mv=0.0) > free + 10


@pytest.mark.parametrize("swap", ["paired", "periodic"])
def test_paired_and_periodic_swaps_cancel_the_offset(swap):
    loss = range_at(design(), swap=swap, offset_mv=0.0) - range_at(design(), swap=swap, offset_mv=1.5)
    assert abs(loss) < 2


def test_offset_argument_replaces_the_file_value():
    data = design()
    data["ota1"]["offset_mv"] = 1.5
    assert range_at(data, swap="free", offset_mv=0.0) == range_at(design(), swap="free")
    assert range_at(data, swap="free") == range_at(design(), swap="free", offset_mv=1.5)


def test_density_list_holds_the_idle_tone_fractions():
    densities = floatcdc.DR_DENSITIES
    assert {1 / 2, 1 / 3, 2 / 3, 4 / 5} <= set(densities)
    assert min(densities) == 0.02 and max(densities) == 0.9
    assert 10 <= len(densities) <= 15
    assert floatcdc.DR_SWAPS == ("periodic", "paired")


def test_table_covers_every_mode_and_density_and_the_figure_is_its_worst():
    model = params(design())
    table = floatcdc.dynamic_range_table(model, offset_mv=0.3, cycles=2 ** 14, densities=(0.5, 0.375))
    assert [(point.swap, point.density) for point in table] == [("periodic", 0.5), ("periodic", 0.375),
                                                                 ("paired", 0.5), ("paired", 0.375)]
    assert table[3].dr_db == floatcdc.dynamic_range_at(model, 0.375, "paired", 0.3, cycles=2 ** 14)
    figure = floatcdc.dynamic_range_db(model, cycles=2 ** 14, offset_mv=0.3, densities=(0.5, 0.375))
    assert figure == min(point.dr_db for point in table)


def test_worst_point_in_either_order():
    points = [floatcdc.RangePoint("periodic", 0.5, 101.5), floatcdc.RangePoint("paired", 1 / 3, 99.8),
              floatcdc.RangePoint("paired", 0.9, 104.2)]
    for order in (points, points[::-1]):
        assert floatcdc.worst_point(order) == points[1]


def modulate(signal):
    bits = np.zeros(signal.size, dtype=int)
    a = b = 0.0
    for n, value in enumerate(signal):
        a += value
        bits[n] = 1 if 2 * a + b > 0 else 0
        a -= 2 * bits[n] - 1
        b += 0.5 * a
    return bits


def test_inband_sigma_of_a_known_tone():
    cycles = 2 ** 16
    # bin 100, 1526 Hz
    bits = modulate(0.01 * np.sin(2 * np.pi * 100 * np.arange(cycles) / cycles))
    assert floatcdc.inband_sigma(bits, band_hz=5e3) == pytest.approx(0.01 / math.sqrt(2), rel=0.02)


def test_inband_error_reads_a_tone_as_its_amplitude():
    cycles = 2 ** 16
    time = np.arange(cycles)
    base = np.full(cycles, 0.2)
    # bin 40, 610 Hz, in the band; bin 120, 1831 Hz, out of it
    inside = modulate(base + 0.003 * np.sin(2 * np.pi * 40 * time / cycles))
    outside = modulate(base + 0.003 * np.sin(2 * np.pi * 120 * time / cycles))
    shifted = modulate(base + 0.002)
    reference = modulate(base)
    assert floatcdc.inband_error(inside, reference) == pytest.approx(0.003, rel=0.02)
    assert floatcdc.inband_error(outside, reference) < 3e-4
    assert floatcdc.inband_error(shifted, reference) == pytest.approx(0.002 * math.sqrt(2), rel=0.03)
    assert floatcdc.inband_error(reference, reference) == 0


# ------------------------------------------------------------------
# Mismatch shift
# ------------------------------------------------------------------

CX_LIST = [0.6, 3.3, 6.0]


def test_identical_files_do_not_shift():
    model = params(design())
    assert floatcdc.mismatch_shift_pct(model, params(design()), CX_LIST, 10, cycles=2 ** 14) == 0.0


def test_one_percent_feedback_pair_shift():
    data = design()
    data["cfb_pf"] = [10.1, 10.0]
    sampled, nominal = params(data), params(design())
    cycles = 2 ** 14

    # larger C_fb reads low for positive mu and high for negative mu
    high = floatcdc.density(sampled, 6.0, 10, cycles, noise=False) - floatcdc.density(nominal, 6.0, 10, cycles,
                                                                                       noise=False)
    low = floatcdc.density(sampled, 0.6, 10, cycles, noise=False) - floatcdc.density(nominal, 0.6, 10, cycles,
                                                                                      noise=False)
    assert high == pytest.approx(-0.4 * (1 - 10 / 10.05), abs=5e-5)
    assert low == pytest.approx(0.14 * (1 - 10 / 10.05), abs=5e-5)

    worst = 100 * 0.4 * (1 - 10 / 10.05)
    for order in (CX_LIST, CX_LIST[::-1]):
        assert floatcdc.mismatch_shift_pct(sampled, nominal, order, 10, cycles) == pytest.approx(worst, abs=0.005)
        assert floatcdc.mismatch_shift_pct(nominal, sampled, order, 10, cycles) == pytest.approx(worst, abs=0.005)


def test_symmetric_pair_split_does_not_shift():
    data = design()
    data["cfb_pf"] = [10.05, 9.95]
    assert floatcdc.mismatch_shift_pct(params(data), params(design()), CX_LIST, 10, cycles=2 ** 14) < 1e-3


# ------------------------------------------------------------------
# Interference
# ------------------------------------------------------------------

# a 0.2 V tone through one 3.75 pF electrode against 12 pC of C_fb charge
SINGLE = 0.2 * 3.75 / (10 * 1.2)


def target_step(frequency, cycles):
    start = np.arange(cycles) * 1e-6
    omega = 2 * math.pi * frequency
    return 0.2 * (np.sin(omega * (start + 480e-9)) - np.sin(omega * (start - 1e-6 + 990e-9)))


def hann_error(charge):
    """In-band amplitude of a charge sequence, computed apart from the model."""
    window = np.hanning(charge.size + 1)[:-1]
    spectrum = np.abs(np.fft.rfft(charge * window)) ** 2 / (charge.size * np.sum(window ** 2))
    top = int(1e3 * charge.size / 1e6)
    return math.sqrt(2 * (spectrum[0] + 2 * spectrum[1:top + 1].sum()))


def test_periodic_swap_moves_a_half_clock_tone_into_the_band():
    frequency = 500.21e3
    step = 2 * abs(math.sin(math.pi * frequency * 490e-9))
    model = params(design())
    tone, = floatcdc.interference_tones(model, frequencies=(frequency,), cycles=50_000)
    assert tone.alias_hz == pytest.approx(499.79e3)
    assert tone.error == pytest.approx(SINGLE * 0.01 * step, rel=0.01)
    assert tone.rejection_db == pytest.approx(-20 * math.log10(0.01 * step), abs=0.1)
    doubled, = floatcdc.interference_tones(model, pair_mismatch=0.02, frequencies=(frequency,), cycles=50_000)
    assert tone.rejection_db - doubled.rejection_db == pytest.approx(6.02, abs=0.1)


def test_paired_swap_spreads_a_half_clock_tone():
    # The pair sequence times the alternating tone is a random sign held for
    # two cycles, whose density at DC is twice its power: in-band power
    # a²·2·1 kHz/1 MHz for a tone of amplitude a.
    frequency, cycles = 500.21e3, 200_000
    amplitude = SINGLE * 0.01 * 2 * abs(math.sin(math.pi * frequency * 490e-9))
    model = params(design())
    tone, = floatcdc.interference_tones(model, frequencies=(frequency,), cycles=cycles, swap="paired")
    assert tone.rejection_db == pytest.approx(20 * math.log10(SINGLE / (amplitude * math.sqrt(4e-3))), abs=1.0)

    # the same sequence from the hand-checked LFSR, straight from the pair difference
    signs = np.array([2 * (state >> 14) - 1 for state in floatcdc.lfsr_states(cycles // 2)])
    swap = np.repeat(signs, 2) * np.tile([1, -1], cycles // 2)
    charge = swap * 0.0375e-12 * target_step(frequency, cycles) / 12e-12
    assert tone.error == pytest.approx(hann_error(charge), rel=0.02)


def test_paired_swap_beats_periodic_by_over_20_db_near_half_the_clock():
    model = params(design())
    frequencies = (499.67e3, 1500.41e3)
    periodic = floatcdc.interference_rejection_db(model, "periodic", frequencies=frequencies, cycles=50_000)
    paired = floatcdc.interference_rejection_db(model, "paired", frequencies=frequencies, cycles=50_000)
    assert periodic == pytest.approx(-20 * math.log10(0.01 * 2 * abs(math.sin(math.pi * 1500.41e3 * 490e-9))),
                                     abs=0.1)
    assert paired > periodic + 20


def test_tone_list_covers_every_band():
    frequencies = np.array(floatcdc.INTERFERENCE_HZ)
    for centre, count in ((0, 1), (500e3, 2), (1e6, 2), (1.02e6, 2), (1.5e6, 2)):
        near = frequencies[np.abs(frequencies - centre) < 1e3]
        assert len(near) == count
        # on the bin grid, never on the centre, and the two not mirrored about it
        assert np.all(near % (1e6 / floatcdc.INTERFERENCE_RUN) == 0)
        assert np.all(near != centre)
        if count == 2:
            assert abs(near - centre).min() != abs(near - centre).max()


def test_a_tone_that_changes_no_bit_reads_as_unbounded():
    tone, = floatcdc.interference_tones(params(design()), frequencies=(0.0,), cycles=2 ** 14)
    assert tone.error == 0 and tone.rejection_db == math.inf
    with pytest.raises(BadInput, match="no tone changed a bit"):
        floatcdc.worst_tone([tone])


def test_worst_tone_in_either_order():
    tones = [floatcdc.Tone(50.0, 50.0, 1e-7, 95.0), floatcdc.Tone(500.21e3, 499.79e3, 5e-5, 61.3),
             floatcdc.Tone(0.0, 0.0, 0.0, math.inf), floatcdc.Tone(1.5e6, 500e3 - 410, 6e-5, 60.8)]
    for order in (tones, tones[::-1]):
        assert floatcdc.worst_tone(order) == tones[3]


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

def set_key(data, path, value):
    target = data
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value


def drop_key(data, path):
    target = data
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]


BAD_VALUES = [
    (("cfb_pf",), [10.0, 0.0]),
    (("cint_pf",), [-72.0, 72.0]),
    (("zoom_pf",), [[0.2, 0.4, 0.8, 1.6, 0.0], [0.2, 0.4, 0.8, 1.6, 3.2]]),
    (("summing_pf",), 0),
    (("cfb_pf",), [10.0]),
    (("ota1", "gain_db"), 0),
    (("ota2", "gain_db"), -6),
    (("vdd",), 0),
    (("vdd",), -1.2),
    (("comparator", "delay_ns"), -1),
    (("ota1", "unity_mhz"), 0),
    (("vdd",), "1.2"),
    (("vdd",), True),
    (("source",), "measured"),
    (("sample",), 1.5),
]


@pytest.mark.parametrize("path, value", BAD_VALUES)
def test_bad_value_fails(path, value):
    data = design()
    set_key(data, path, value)
    with pytest.raises(BadInput):
        params(data)


@pytest.mark.parametrize("path", [("vdd",), ("zoom_pf",), ("ota1", "noise_white_nv"), ("comparator",),
                                  ("ota2", "unity_mhz"), ("leak_fc",)])
def test_missing_key_fails(path):
    data = design()
    drop_key(data, path)
    with pytest.raises(BadInput, match="missing key"):
        params(data)


def test_unknown_key_fails():
    data = design()
    data["ota1"]["gain"] = 75
    with pytest.raises(BadInput, match="unknown key"):
        params(data)


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity", "1e999"])
def test_non_finite_number_fails(tmp_path, text):
    path = tmp_path / "params.json"
    path.write_text(TYPICAL.read_text().replace('"leak_fc": 0', f'"leak_fc": {text}'))
    with pytest.raises(BadInput, match="finite"):
        floatcdc.load_params(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(BadInput, match="no such file"):
        floatcdc.load_params(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(TYPICAL.read_text()[:-40])
    with pytest.raises(BadInput, match="JSON"):
        floatcdc.load_params(garbled)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(BadInput):
        floatcdc.load_params(listed)


@pytest.mark.parametrize("call", [
    lambda model: floatcdc.run(model, 3.3, 32, 100, 1),
    lambda model: floatcdc.run(model, -0.1, 10, 100, 1),
    lambda model: floatcdc.run(model, [3.3, 3.3, 3.3], 10, 100, 1),
    lambda model: floatcdc.run(model, 3.3, 10, 0, 1),
    lambda model: floatcdc.run(model, 3.3, 10, 100, 1, noise=["shot"]),
    lambda model: floatcdc.density(model, 3.3, 10, cycles=100),
    lambda model: floatcdc.dynamic_range_db(model, cycles=1000),
    lambda model: floatcdc.mismatch_shift_pct(model, model, [], 10),
    lambda model: floatcdc.interference_tones(model, pair_mismatch=0.0),
    lambda model: floatcdc.interference_tones(model, frequencies=()),
    lambda model: floatcdc.interference_tones(model, frequencies=(float("nan"),)),
    lambda model: floatcdc.interference_tones(model, swap="random"),
    lambda model: floatcdc.run(model, 3.3, 10, 100, 1, swap="random"),
    lambda model: floatcdc.swap_states("chopped", 10),
    lambda model: floatcdc.calibrate(model, 3.3, 1, swap=None),
    lambda model: floatcdc.dynamic_range_at(model, 1.0),
    lambda model: floatcdc.dynamic_range_at(model, float("nan")),
    lambda model: floatcdc.dynamic_range_at(model, 0.5, offset_mv=float("inf")),
    lambda model: floatcdc.dynamic_range_at(model, 0.5, offset_mv="1.5"),
    lambda model: floatcdc.dynamic_range_table(model, densities=()),
    lambda model: floatcdc.dynamic_range_table(model, swaps=()),
    lambda model: floatcdc.dynamic_range_table(model, swaps=("free", "chopped"), cycles=2 ** 14),
    lambda model: floatcdc.worst_point([]),
    lambda model: floatcdc.worst_tone([]),
    lambda model: floatcdc.inband_error(np.zeros(2 ** 14), np.zeros(2 ** 14 + 1)),
    lambda model: floatcdc.inband_error(np.full(2 ** 14, 2), np.zeros(2 ** 14)),
    lambda model: floatcdc.inband_error(np.zeros(1000), np.zeros(1000)),
])
def test_bad_arguments_fail(call):
    with pytest.raises(BadInput):
        call(params(design()))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_density_and_calibration():
    result = command(TYPICAL, "density", "--cx", 3.3, "--code", 10, "--cycles", 8192)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["density"]) == pytest.approx(0.13, abs=0.002)
    assert float(figures["expected"]) == pytest.approx(0.13, abs=1e-9)

    result = command(TYPICAL, "calibrate", "--cx", 3.1)
    assert result.returncode == 0, result.stderr
    assert "code = " in result.stdout and len(result.stdout.split("totals = ")[1].split("\n")[0].split()) == 5


def test_command_dynamic_range_prints_the_worst_of_its_table():
    result = command(TYPICAL, "dr", "--cycles", 2 ** 14, "--offset-mv", 1.5)
    assert result.returncode == 0, result.stderr
    rows = [line for line in result.stdout.splitlines() if line.startswith("# ")]
    assert len(rows) == 2 * len(floatcdc.DR_DENSITIES)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    worst = min(float(row.split(": ")[1].split()[0]) for row in rows)
    assert float(figures["dr_db"]) == pytest.approx(worst, abs=0.006)
    assert float(figures["dr_worst_density"]) in [pytest.approx(mu, abs=1e-4) for mu in floatcdc.DR_DENSITIES]


def test_command_interference_in_both_modes():
    for swap, low, high in (("periodic", 35, 39), ("paired", 58, 64)):
        result = command(TYPICAL, "interference", "--swap", swap)
        assert result.returncode == 0, result.stderr
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
        assert low < float(figures["rejection_db"]) < high
        assert float(figures["rejection_tone_hz"]) in floatcdc.INTERFERENCE_HZ


def test_command_shift_of_identical_files():
    result = command(TYPICAL, "shift", TYPICAL, "--code", 10, "--cx", "0.6,3.3,6", "--cycles", 4096)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "mismatch_shift_pct = 0.0000"


@pytest.mark.parametrize("arguments", [
    ["no_such.json", "dr"],
    [TYPICAL, "density", "--cx", "3.3", "--code", "40"],
    [TYPICAL, "density", "--cx", "abc", "--code", "10"],
    [TYPICAL, "density", "--cx", "-1", "--code", "10"],
    [TYPICAL, "shift", "no_such.json", "--code", "10", "--cx", "0.6,3.3"],
    [TYPICAL, "dr", "--cycles", "100"],
    [TYPICAL, "dr", "--noise", "shot"],
    [TYPICAL, "calibrate"],
    [TYPICAL, "spectrum"],
    [TYPICAL, "density", "--cx", "3.3", "--code", "10", "--swap", "random"],
    [TYPICAL, "interference", "--swap", "chopped"],
    [TYPICAL, "dr", "--offset-mv", "abc"],
])
def test_command_bad_input_prints_no_figure(arguments):
    result = command(*arguments)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.strip()


def test_command_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    data = copy.deepcopy(design())
    del data["ota1"]
    path.write_text(json.dumps(data))
    result = command(path, "dr")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ota1" in result.stderr
