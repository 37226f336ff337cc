# ------------------------------------------------------------------
# test_floatcdc.py  cycle model of the converter loop
# ------------------------------------------------------------------

import copy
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


def test_offsets_are_chopped_or_shaped():
    data = ideal()
    data["ota1"]["offset_mv"] = 2.0
    data["comparator"]["offset_mv"] = 20.0
    reference = floatcdc.density(params(ideal()), 3.3, 10, noise=False)
    assert floatcdc.density(params(data), 3.3, 10, noise=False) == pytest.approx(reference, abs=1e-4)


def test_run_continues_from_its_state():
    data = ideal()
    data["ota1"]["offset_mv"] = 3.0
    model = params(data)
    whole, end = floatcdc.run(model, 3.3, 10, 2001, seed=1, noise=False)
    first, middle = floatcdc.run(model, 3.3, 10, 1001, seed=1, noise=False)
    second, last = floatcdc.run(model, 3.3, 10, 1000, seed=1, noise=False, start=middle)
    assert middle.swap == -1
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


def test_noise_free_range_is_far_above_the_noisy_one():
    quiet = floatcdc.dynamic_range_db(params(loud()), seed=1, cycles=2 ** 16, noise=False)
    noisy = floatcdc.dynamic_range_db(params(loud()), seed=1, cycles=2 ** 16)
    assert quiet > noisy + 10


def test_white_noise_against_its_equation():
    # sensor 3.75 pF at code 0 in P1 and C_fb in P2, half the differential charge a side
    q_fb = 10e-12 * 1.2
    rms = 100e-9 * math.sqrt(5e6 * math.pi / 2)
    per_cycle = (rms * 3.75e-12 / 2 / q_fb) ** 2 + (rms * 10e-12 / 2 / q_fb) ** 2
    sigma = math.sqrt(per_cycle * 2 * 1e3 / 1e6)
    dr = floatcdc.dynamic_range_db(params(loud()), seed=1, cycles=2 ** 16, noise=["white"])
    assert dr == pytest.approx(20 * math.log10(0.3536 / sigma), abs=0.6)


def test_doubled_white_noise_costs_six_db():
    data = loud()
    data["ota1"]["noise_white_nv"] = 200
    once = floatcdc.dynamic_range_db(params(loud()), seed=3, cycles=2 ** 16)
    twice = floatcdc.dynamic_range_db(params(data), seed=3, cycles=2 ** 16)
    assert once - twice == pytest.approx(6.0, abs=0.6)


def test_ktc_against_its_equation():
    # a hundred times the kelvin lifts kT/C well above the quantization floor
    data = design()
    data["temp_c"] = 30000 - 273.15
    variance = 2 * BOLTZMANN * 30000 * (3.75 + 10) / 2 * 1e-12 / (10e-12 * 1.2) ** 2
    sigma = math.sqrt(variance * 2 * 1e3 / 1e6)
    dr = floatcdc.dynamic_range_db(params(data), seed=1, cycles=2 ** 16, noise=["ktc"])
    assert dr == pytest.approx(20 * math.log10(0.3536 / sigma), abs=1.0)


def test_inband_sigma_of_a_known_tone():
    cycles = 2 ** 16
    # bin 100, 1526 Hz
    tone = 0.01 * np.sin(2 * np.pi * 100 * np.arange(cycles) / cycles)
    bits = np.zeros(cycles, dtype=int)
    a = b = 0.0
    for n in range(cycles):
        a += tone[n]
        bits[n] = 1 if 2 * a + b > 0 else 0
        a -= 2 * bits[n] - 1
        b += 0.5 * a
    assert floatcdc.inband_sigma(bits, band_hz=5e3) == pytest.approx(0.01 / math.sqrt(2), rel=0.02)
    assert floatcdc.tone_amplitudes(bits)[100] == pytest.approx(0.01, rel=0.01)
    assert floatcdc.tone_amplitudes(bits)[30] < 1e-4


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

def test_interference_near_the_swap_frequency():
    frequency = 500.22e3
    expected = -20 * math.log10(0.01 * 2 * abs(math.sin(math.pi * frequency * 490e-9)))
    model = params(design())
    tones = floatcdc.interference_tones(model, frequencies=(frequency,), cycles=50_000)
    assert tones[0].landing_hz == pytest.approx(220, abs=1e-6)
    assert tones[0].rejection_db == pytest.approx(expected, abs=0.3)
    doubled = floatcdc.interference_tones(model, pair_mismatch=0.02, frequencies=(frequency,), cycles=50_000)
    assert tones[0].rejection_db - doubled[0].rejection_db == pytest.approx(6.02, abs=0.3)


def test_mains_interference_is_rejected_far_better():
    model = params(design())
    tones = floatcdc.interference_tones(model, frequencies=(50.0, 500.22e3), cycles=50_000)
    assert tones[0].rejection_db > tones[1].rejection_db + 30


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
