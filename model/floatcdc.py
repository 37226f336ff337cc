#!/usr/bin/env python3
# ------------------------------------------------------------------
# floatcdc.py  cycle model of the converter loop
# ------------------------------------------------------------------
"""Second-order loop of the converter, one cycle at a time, in charges
normalised to the feedback charge Q_fb = C_fb·VDD.

The noise of the clocked circuit is an estimate, because ngspice has no
periodic noise analysis. The OTA1 densities of a parameter file are taken
from .noise results of the OTA in ngspice, and their sampling and kT/C are
added here."""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model.decimator import BadInput, check_bits, sinc3

# ------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------

BOLTZMANN         = 1.380649e-23
PICO              = 1e-12
CLOCK_HZ          = 1e6
PERIOD_S          = 1 / CLOCK_HZ

P1_SETTLE_S       = 470e-9
P2_SETTLE_S       = 485e-9
COMPARATOR_SLOT_S = 23e-9      # PL at 482 ns to P2 at 505 ns
DRIVE_END_S       = 990e-9     # electrodes leave the drive at P2 falling
TRANSFER_END_S    = 480e-9     # and leave the summing nodes at P1 falling

ADDER_GAIN        = 1 / 3      # comparator input over 2·X1 + X2
INTEG2_GAIN       = 0.5        # b += 0.5·a
NOISE_BANDWIDTH   = math.pi / 2
KTC_EVENTS        = 2
NOISE_SOURCES     = ("ktc", "white", "flicker")

ZOOM_BITS         = 5
DECIMATION        = 43
BAND_HZ           = 1e3
FULL_SCALE_RMS    = 0.3536     # sine of peak-to-peak 1
DC_BINS           = 3          # DC and the two bins of its Hann leakage
DR_MU             = 0.375

SAR_STARTUP       = 24
SAR_RESET         = 4
SAR_COUNTED       = 24
SAR_THRESHOLD     = 161

INTERFERENCE_V    = 0.2
INTERFERENCE_HZ   = (50.0, 499.67e3, 500.21e3, 999.57e3, 1000.17e3)
INTERFERENCE_RUN  = 100_000    # 10 Hz bins, every tone on a bin

# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

SCHEMA = {
    "corner":     "text",
    "sample":     "count",
    "source":     "source",
    "vdd":        "positive",
    "temp_c":     "celsius",
    "cfb_pf":     "pair",
    "cint_pf":    "pair",
    "zoom_pf":    "zoom",
    "ota1": {
        "gain_db":                 "positive",
        "gm_ms":                   "positive",
        "offset_mv":               "number",
        "noise_white_nv":          "nonnegative",
        "noise_flicker_corner_hz": "nonnegative",
        "unity_mhz":               "positive",
    },
    "ota2": {
        "gain_db":   "positive",
        "unity_mhz": "positive",
    },
    "comparator": {
        "offset_mv": "number",
        "delay_ns":  "nonnegative",
    },
    "leak_fc":    "number",
    "summing_pf": "positive",
}


@dataclass(frozen=True)
class Ota1:
    gain_db: float
    gm_ms: float
    offset_mv: float
    noise_white_nv: float
    noise_flicker_corner_hz: float
    unity_mhz: float


@dataclass(frozen=True)
class Ota2:
    gain_db: float
    unity_mhz: float


@dataclass(frozen=True)
class Comparator:
    offset_mv: float
    delay_ns: float


@dataclass(frozen=True)
class Params:
    corner: str
    sample: int
    source: str
    vdd: float
    temp_c: float
    cfb_pf: tuple
    cint_pf: tuple
    zoom_pf: tuple
    ota1: Ota1
    ota2: Ota2
    comparator: Comparator
    leak_fc: float
    summing_pf: float


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BadInput(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise BadInput(f"{name} must be finite, got {value!r}")
    return float(value)


def _positive_list(value, name, length):
    if not isinstance(value, list) or len(value) != length:
        raise BadInput(f"{name} must be a list of {length} numbers, got {value!r}")
    values = tuple(_number(item, f"{name}[{index}]") for index, item in enumerate(value))
    if min(values) <= 0:
        raise BadInput(f"{name} must hold capacitances above 0, got {value!r}")
    return values


def _check(value, rule, name):
    if isinstance(rule, dict):
        if not isinstance(value, dict):
            raise BadInput(f"{name} must be an object")
        unknown = sorted(set(value) - set(rule))
        if unknown:
            raise BadInput(f"{name}: unknown key {unknown[0]!r}")
        checked = {}
        for key, inner in rule.items():
            if key not in value:
                raise BadInput(f"{name}: missing key {key!r}")
            checked[key] = _check(value[key], inner, f"{name}.{key}")
        return checked

    if rule == "text":
        if not isinstance(value, str) or not value.strip():
            raise BadInput(f"{name} must be a non-empty string")
        return value
    if rule == "source":
        if value not in ("schematic", "extracted"):
            raise BadInput(f"{name} must be 'schematic' or 'extracted', got {value!r}")
        return value
    if rule == "count":
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BadInput(f"{name} must be a whole number of at least 0, got {value!r}")
        return value
    if rule == "pair":
        return _positive_list(value, name, 2)
    if rule == "zoom":
        if not isinstance(value, list) or len(value) != 2:
            raise BadInput(f"{name} must hold two lists, side A and side B")
        return tuple(_positive_list(side, f"{name}[{index}]", ZOOM_BITS) for index, side in enumerate(value))

    number = _number(value, name)
    if rule == "positive" and number <= 0:
        raise BadInput(f"{name} must be above 0, got {value!r}")
    if rule == "nonnegative" and number < 0:
        raise BadInput(f"{name} must not be negative, got {value!r}")
    if rule == "celsius" and number <= -273.15:
        raise BadInput(f"{name} must be above absolute zero, got {value!r}")
    return number


def params_from_dict(data, where="parameters"):
    if not isinstance(data, dict):
        raise BadInput(f"{where}: the top level must be an object")
    data = dict(data)
    data.pop("note", None)
    checked = _check(data, SCHEMA, where)
    return Params(
        corner=checked["corner"],
        sample=checked["sample"],
        source=checked["source"],
        vdd=checked["vdd"],
        temp_c=checked["temp_c"],
        cfb_pf=checked["cfb_pf"],
        cint_pf=checked["cint_pf"],
        zoom_pf=checked["zoom_pf"],
        ota1=Ota1(**checked["ota1"]),
        ota2=Ota2(**checked["ota2"]),
        comparator=Comparator(**checked["comparator"]),
        leak_fc=checked["leak_fc"],
        summing_pf=checked["summing_pf"],
    )


def load_params(path):
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BadInput(f"{path}: not valid JSON ({error})") from None
    return params_from_dict(data, str(path))


# ------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------

def mean(pair):
    return (pair[0] + pair[1]) / 2


def sensor_pair(cx_pf):
    """C_x of sides A and B from one value or a pair."""
    values = np.atleast_1d(np.asarray(cx_pf, dtype=float))
    if values.ndim != 1 or values.size not in (1, 2):
        raise BadInput(f"C_x must be one value or a pair, got {cx_pf!r}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BadInput(f"C_x must be finite and not negative, got {cx_pf!r}")
    return (float(values[0]), float(values[-1]))


def check_code(code):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code < 2 ** ZOOM_BITS:
        raise BadInput(f"zoom code must be a whole number from 0 to {2 ** ZOOM_BITS - 1}, got {code!r}")
    return int(code)


def zoom_pair(params, code):
    """Selected zoom capacitance of sides A and B."""
    code = check_code(code)
    return tuple(sum(side[bit] for bit in range(ZOOM_BITS) if code >> bit & 1) for side in params.zoom_pf)


def expected(params, cx_pf, code):
    """Ideal density (C_x − C_zoom)/C_fb from the side averages."""
    return (mean(sensor_pair(cx_pf)) - mean(zoom_pair(params, code))) / mean(params.cfb_pf)


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    a: float = 0.0
    b: float = 0.0
    swap: int = 1
    bit: int = 0


def _sources(noise):
    if noise is True:
        return set(NOISE_SOURCES)
    if noise is False or noise is None:
        return set()
    chosen = set(noise)
    unknown = chosen - set(NOISE_SOURCES)
    if unknown:
        raise BadInput(f"unknown noise source {sorted(unknown)[0]!r}, known: {', '.join(NOISE_SOURCES)}")
    return chosen


def _cycles(cycles, least=1):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < least:
        raise BadInput(f"cycle count must be a whole number of at least {least}, got {cycles!r}")
    return int(cycles)


def _draws(cycles, seed):
    """Unit normal sequences for every noise source, drawn in a fixed order."""
    rng = np.random.default_rng(seed)
    draws = {name: rng.standard_normal(cycles) for name in ("ktc1", "ktc2", "white1", "white2")}

    # unit 1/f sequence, 1 V²/Hz at 1 Hz
    frequency = np.fft.rfftfreq(cycles, d=PERIOD_S)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(CLOCK_HZ / 2 / frequency[1:])
    draws["flicker"] = np.fft.irfft(np.fft.rfft(rng.standard_normal(cycles)) * shape, n=cycles)
    return draws


def _coefficients(params):
    cfb = mean(params.cfb_pf)
    cint = mean(params.cint_pf)
    c_sum = params.summing_pf + cint
    q_fb = cfb * PICO * params.vdd

    # Settling residuals. A bit later than the 23 ns slot only shortens P2 here;
    # the charge that flows the wrong way before it arrives is not modelled.
    late = max(params.comparator.delay_ns * 1e-9 - COMPARATOR_SLOT_S, 0.0)
    unity1 = 2 * math.pi * params.ota1.unity_mhz * 1e6
    unity2 = 2 * math.pi * params.ota2.unity_mhz * 1e6
    residual1 = math.exp(-unity1 * P1_SETTLE_S)
    residual2 = math.exp(-unity1 * max(P2_SETTLE_S - late, 0.0))
    residual3 = math.exp(-unity2 * P1_SETTLE_S)

    # The summing node sits at X1/A, so each phase holds back X1·C_sum/A.
    gain1 = 10 ** (params.ota1.gain_db / 20)
    gain2 = 10 ** (params.ota2.gain_db / 20)
    keep1 = 1 - c_sum / (gain1 * cint)
    keep2 = 1 - (1 + INTEG2_GAIN) / gain2

    # comparator offset in units of a
    x1_scale = cfb * params.vdd / cint
    threshold = params.comparator.offset_mv * 1e-3 / (ADDER_GAIN * x1_scale)

    return dict(cfb=cfb, c_sum=c_sum * PICO, q_fb=q_fb, settle1=1 - residual1, settle2=1 - residual2,
                step2=INTEG2_GAIN * (1 - residual3), keep1=keep1, keep2=keep2, threshold=threshold)


def _phase_charges(params, cx, codes, swap, draws, sources, target_step=None):
    """Charge of P1 and P2 in each cycle, in units of Q_fb, after settling."""
    coefficients = _coefficients(params)
    q_fb, c_sum = coefficients["q_fb"], coefficients["c_sum"]
    cycles = len(codes)
    chop = swap * (1 - 2 * (np.arange(cycles) % 2))
    zoom = np.array([zoom_pair(params, code) for code in range(2 ** ZOOM_BITS)])[codes]

    # signal, leakage and OTA1 offset, the offset chopped once a cycle
    first = (mean(cx) - zoom.mean(axis=1)) / coefficients["cfb"]
    first = first + params.leak_fc * 1e-15 / q_fb
    second = np.zeros(cycles)

    # target motion through the pair difference
    if target_step is not None:
        first = first + chop * (cx[0] - cx[1]) * PICO * target_step / q_fb

    # Noise enters through the capacitors that are switched off the summing
    # nodes at the end of each phase: sensor and zoom in P1, C_fb in P2. A
    # capacitor that stays on the node only sees the difference of two
    # samples. Each side draws its own noise, and the differential charge is
    # half the difference of the two sides, in the units of the signal.
    switched1 = (mean(cx) + zoom.mean(axis=1)) * PICO
    switched2 = coefficients["cfb"] * PICO

    # kT/C, two switching events a cycle on each side
    kt = BOLTZMANN * (params.temp_c + 273.15)
    if "ktc" in sources:
        first = first + np.sqrt(KTC_EVENTS * kt * switched1 / 2) / q_fb * draws["ktc1"]
        second = second + math.sqrt(KTC_EVENTS * kt * switched2 / 2) / q_fb * draws["ktc2"]

    # OTA1 white noise, differential at its input, sampled at each phase end
    white = params.ota1.noise_white_nv * 1e-9
    if "white" in sources:
        sampled = white * math.sqrt(params.ota1.unity_mhz * 1e6 * NOISE_BANDWIDTH) / 2 / q_fb
        first = first + sampled * switched1 * draws["white1"]
        second = second + sampled * switched2 * draws["white2"]

    # OTA1 flicker, chopped by the swap
    if "flicker" in sources:
        flicker = white * math.sqrt(params.ota1.noise_flicker_corner_hz) * draws["flicker"]
        first = first + chop * flicker * (switched1 + switched2) / 2 / q_fb

    # OTA1 offset, held by the switched capacitors and chopped once a cycle
    first = first + chop * params.ota1.offset_mv * 1e-3 * (switched1 + switched2) / 2 / q_fb

    return first * coefficients["settle1"], second * coefficients["settle2"], coefficients


def _loop(first, second, held, coefficients, state):
    a, b, bit = state.a, state.b, state.bit
    feedback = coefficients["settle2"]
    keep1, keep2 = coefficients["keep1"], coefficients["keep2"]
    step2, threshold = coefficients["step2"], coefficients["threshold"]
    bits = bytearray(len(first))

    for n, (charge1, charge2, hold) in enumerate(zip(first.tolist(), second.tolist(), held)):
        # Reset clears both integrators and the bit latch holds.
        if hold:
            a = b = 0.0
            bits[n] = bit
            continue
        a = (a + charge1) * keep1
        bit = 1 if 2.0 * a + b > threshold else 0
        a = (a + charge2 + (-feedback if bit else feedback)) * keep1
        b = (b + step2 * a) * keep2
        bits[n] = bit

    swap = state.swap if len(first) % 2 == 0 else -state.swap
    return np.frombuffer(bytes(bits), dtype=np.uint8), State(a=a, b=b, swap=swap, bit=bit)


def _simulate(params, cx, codes, held, draws, sources, start, target_step=None):
    start = start or State()
    first, second, coefficients = _phase_charges(params, cx, codes, start.swap, draws, sources, target_step)
    return _loop(first, second, held if held is not None else [False] * len(codes), coefficients, start)


def run(params, cx_pf, code, cycles, seed, noise=True, start=None, target_step=None):
    """Bits (0/1) of `cycles` cycles at one zoom code, and the final state."""
    cycles = _cycles(cycles)
    codes = np.full(cycles, check_code(code))
    sources = _sources(noise)
    if target_step is not None and np.shape(target_step) != (cycles,):
        raise BadInput(f"target motion must hold one value for each of the {cycles} cycles")
    return _simulate(params, sensor_pair(cx_pf), codes, None, _draws(cycles, seed), sources, start, target_step)


def density(params, cx_pf, code, cycles=2 ** 16, seed=1, noise=True):
    """Mean of the sinc3 outputs (ratio 43) of one long run."""
    bits, _ = run(params, cx_pf, code, _cycles(cycles, 3 * DECIMATION - 2), seed, noise)
    return float(sinc3(bits, DECIMATION).mean())


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------

class Calibration(NamedTuple):
    code: int
    totals: list
    done_cycle: int


def calibrate(params, cx_pf, seed, noise=True):
    """Zoom code of the SAR, counted exactly as the calibration logic counts."""
    cx = sensor_pair(cx_pf)
    sources = _sources(noise)
    step_cycles = SAR_RESET + SAR_COUNTED
    total = SAR_STARTUP + ZOOM_BITS * step_cycles
    draws = _draws(total, seed)

    # start-up in reset, two cycles of it in the release synchronizer
    window = {name: values[:SAR_STARTUP] for name, values in draws.items()}
    _, state = _simulate(params, cx, np.zeros(SAR_STARTUP, dtype=int), [True] * SAR_STARTUP, window, sources, None)

    code, totals, cycle = 0, [], SAR_STARTUP
    held = [True] * SAR_RESET + [False] * SAR_COUNTED
    for step in range(ZOOM_BITS):
        trial = code | (1 << (ZOOM_BITS - 1 - step))
        window = {name: values[cycle:cycle + step_cycles] for name, values in draws.items()}
        bits, state = _simulate(params, cx, np.full(step_cycles, trial), held, window, sources, state)

        # incremental second-order count
        first = second = 0
        for bit in bits[SAR_RESET:]:
            first += int(bit)
            second += first
        totals.append(second)
        if second >= SAR_THRESHOLD:
            code = trial
        cycle += step_cycles

    return Calibration(code, totals, cycle)


# ------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------

def _spectrum(bits):
    levels = 2 * check_bits(bits) - 1
    levels = levels - levels.mean()
    window = np.hanning(levels.size + 1)[:-1]
    return np.fft.rfft(levels * window), window


def inband_sigma(bits, band_hz=BAND_HZ):
    """In-band rms of a bitstream, bins 0 to 2 left out and filled at the mean of the rest."""
    spectrum, window = _spectrum(bits)
    top = int(band_hz * window.size / CLOCK_HZ)
    if top < 4 * DC_BINS:
        raise BadInput(f"{window.size} bits resolve the {band_hz:g} Hz band into only {top} bins")
    power = 2 * np.abs(spectrum[DC_BINS:top + 1]) ** 2 / (window.size * np.sum(window ** 2))
    return math.sqrt(power.mean() * top)


def tone_amplitudes(bits, lobe=2):
    """Amplitude of a tone near each bin, from the power of the bins within its Hann main lobe."""
    spectrum, window = _spectrum(bits)
    power = 2 * np.abs(spectrum) ** 2 / (window.size * np.sum(window ** 2))
    lobes = np.convolve(power, np.ones(2 * lobe + 1), mode="same")
    return np.sqrt(2 * lobes)


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def dynamic_range_db(params, seed=1, cycles=2 ** 18, noise=True):
    """DR = 20·log10(0.3536/sigma_n) at mu = 0.375, code 0."""
    cx = DR_MU * mean(params.cfb_pf) + mean(zoom_pair(params, 0))
    bits, _ = run(params, cx, 0, _cycles(cycles, 2 ** 14), seed, noise)
    return 20 * math.log10(FULL_SCALE_RMS / inband_sigma(bits))


def mismatch_shift_pct(sampled, nominal, cx_list, code, cycles=2 ** 16):
    """Worst |density(sampled) − density(nominal)| over cx_list, in % FS."""
    # Noise is off and both runs have the same length, so the difference holds
    # no noise and no bit-pattern term beyond that of a long average.
    if len(cx_list) == 0:
        raise BadInput("no C_x values given")
    shifts = [abs(density(sampled, cx, code, cycles, seed=0, noise=False)
                  - density(nominal, cx, code, cycles, seed=0, noise=False)) for cx in cx_list]
    return 100 * max(shifts)


class Tone(NamedTuple):
    frequency_hz: float
    landing_hz: float
    seen: float
    rejection_db: float


def interference_tones(params, cx_pf=None, pair_mismatch=0.01, seed=1, noise=True, cycles=INTERFERENCE_RUN,
                       frequencies=INTERFERENCE_HZ, amplitude_v=INTERFERENCE_V):
    """In-band response to a sine on the target node, one tone at a time."""
    cycles = _cycles(cycles, 2 ** 14)
    if not math.isfinite(pair_mismatch) or not 0 < pair_mismatch < 1:
        raise BadInput(f"pair mismatch must lie between 0 and 1, got {pair_mismatch!r}")
    if cx_pf is None:
        cx_pf = DR_MU * mean(params.cfb_pf) + mean(zoom_pair(params, 0))
    cx = mean(sensor_pair(cx_pf))
    pair = (cx * (1 + pair_mismatch / 2), cx * (1 - pair_mismatch / 2))
    single = amplitude_v * cx / (mean(params.cfb_pf) * params.vdd)

    bin_hz = CLOCK_HZ / cycles
    top = int(BAND_HZ / bin_hz)
    start = np.arange(cycles) * PERIOD_S
    tones = []
    for frequency in frequencies:
        # target motion from the drive sample to the transfer sample
        omega = 2 * math.pi * frequency
        step = amplitude_v * (np.sin(omega * (start + TRANSFER_END_S))
                              - np.sin(omega * (start - PERIOD_S + DRIVE_END_S)))
        bits, _ = run(params, pair, 0, cycles, seed, noise, target_step=step)
        amplitudes = tone_amplitudes(bits)

        # sampled at the clock, then moved by half the clock by the swap
        alias = frequency % CLOCK_HZ
        alias = min(alias, CLOCK_HZ - alias)
        landing = abs(CLOCK_HZ / 2 - alias)
        index = int(round(landing / bin_hz))
        if DC_BINS + 2 <= index <= top:
            seen = amplitudes[index]
        else:
            seen = amplitudes[DC_BINS + 2:top + 1].max()
        tones.append(Tone(frequency, landing, float(seen), 20 * math.log10(single / seen)))
    return tones


def interference_rejection_db(params, pair_mismatch=0.01, seed=1, **options):
    return min(tone.rejection_db for tone in interference_tones(params, pair_mismatch=pair_mismatch, seed=seed,
                                                                **options))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def _cx_values(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"C_x list {text!r} is not numbers in pF") from None
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise argparse.ArgumentTypeError(f"C_x list {text!r} must hold finite values of at least 0")
    return values


def _one_cx(text):
    values = _cx_values(text)
    if len(values) != 1:
        raise argparse.ArgumentTypeError(f"expected one C_x value, got {text!r}")
    return values[0]


def _parser():
    cx_help = "C_x in pF of one electrode: signal, standoff and pin, as the decks count it"
    parser = argparse.ArgumentParser(prog="python3 -m model.floatcdc", description="converter loop model")
    parser.add_argument("params", help="parameter file (JSON)")
    commands = parser.add_subparsers(dest="command", required=True)

    dr = commands.add_parser("dr", help="dynamic range in 1 kHz")
    dr.add_argument("--cycles", type=int, default=2 ** 18)
    dr.add_argument("--seed", type=int, default=1)
    dr.add_argument("--noise", default="all", help="all, none or a list of " + ",".join(NOISE_SOURCES))

    shift = commands.add_parser("shift", help="mismatch shift against a nominal parameter file")
    shift.add_argument("nominal")
    shift.add_argument("--code", type=int, required=True)
    shift.add_argument("--cx", type=_cx_values, required=True, help=cx_help + ", comma-separated")
    shift.add_argument("--cycles", type=int, default=2 ** 16)

    decimated = commands.add_parser("density", help="decimated density")
    decimated.add_argument("--cx", type=_one_cx, required=True, help=cx_help)
    decimated.add_argument("--code", type=int, required=True)
    decimated.add_argument("--cycles", type=int, default=2 ** 16)
    decimated.add_argument("--seed", type=int, default=1)

    interference = commands.add_parser("interference", help="target-node interference rejection")
    interference.add_argument("--cx", type=_one_cx, help=cx_help)
    interference.add_argument("--mismatch", type=float, default=0.01)
    interference.add_argument("--seed", type=int, default=1)

    calibration = commands.add_parser("calibrate", help="SAR calibration")
    calibration.add_argument("--cx", type=_one_cx, required=True, help=cx_help)
    calibration.add_argument("--seed", type=int, default=1)
    return parser


def _noise_option(text):
    if text == "all":
        return True
    if text == "none":
        return False
    return _sources(text.split(","))


def main(argv):
    args = _parser().parse_args(argv)
    try:
        params = load_params(args.params)
        lines = []
        if args.command == "dr":
            lines.append(f"dr_db = {dynamic_range_db(params, args.seed, args.cycles, _noise_option(args.noise)):.2f}")
        elif args.command == "shift":
            shift = mismatch_shift_pct(params, load_params(args.nominal), args.cx, args.code, args.cycles)
            lines.append(f"mismatch_shift_pct = {shift:.4f}")
        elif args.command == "density":
            value = density(params, args.cx, args.code, args.cycles, args.seed)
            lines.append(f"density = {value:.6f}")
            lines.append(f"expected = {expected(params, args.cx, args.code):.6f}")
        elif args.command == "interference":
            tones = interference_tones(params, args.cx, args.mismatch, args.seed)
            for tone in tones:
                lines.append(f"# tone {tone.frequency_hz:.0f} Hz lands at {tone.landing_hz:.0f} Hz, "
                             f"seen {tone.seen:.3e}, rejection {tone.rejection_db:.1f} dB")
            lines.append(f"rejection_db = {min(tone.rejection_db for tone in tones):.2f}")
        else:
            result = calibrate(params, args.cx, args.seed)
            lines.append(f"code = {result.code}")
            lines.append("totals = " + " ".join(str(total) for total in result.totals))
            lines.append(f"done_cycle = {result.done_cycle}")
    except BadInput as error:
        print(f"floatcdc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
