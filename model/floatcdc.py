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
import functools
import json
import math
import sys
from dataclasses import dataclass, replace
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
DR_CYCLES         = 2 ** 18
DR_SWAPS          = ("periodic", "paired")
DR_DENSITIES      = (0.02, 0.05, 0.1, 0.2, 0.25, 1 / 3, DR_MU, 0.5, 0.6, 2 / 3, 0.75, 0.8, 0.9)

SWAPS             = ("periodic", "paired", "free")
LFSR_BITS         = 15
LFSR_SEED         = 0x5A3C
LFSR_PERIOD       = 2 ** LFSR_BITS - 1

SAR_STARTUP       = 24
SAR_RESET         = 4
SAR_COUNTED       = 24
SAR_THRESHOLD     = 161

INTERFERENCE_V    = 0.2
INTERFERENCE_RUN  = 200_000    # 5 Hz bins, every tone on a bin
INTERFERENCE_HZ   = (50.0,
                     499.67e3, 500.21e3,
                     999.57e3, 1000.17e3,
                     1019.62e3, 1020.29e3,
                     1499.74e3, 1500.41e3)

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
# Swap sequence
# ------------------------------------------------------------------

def lfsr_step(state):
    """Next state of the logic's LFSR, x^15 + x^14 + 1, new bit shifted in at the bottom."""
    if state == 0:
        state = LFSR_SEED
    feedback = (state >> 14 ^ state >> 13) & 1
    return (state << 1 | feedback) & LFSR_PERIOD


def lfsr_states(count, state=LFSR_SEED):
    """`count` LFSR states from `state`, a zero state read as the seed."""
    states = []
    for _ in range(count):
        state = state or LFSR_SEED
        states.append(state)
        state = lfsr_step(state)
    return states


@functools.lru_cache(maxsize=1)
def _lfsr_signs():
    """One period of the output bit lfsr[14] from the seed, as +1 (state A) and -1."""
    bits = np.array(lfsr_states(LFSR_PERIOD), dtype=np.int64) >> 14
    signs = 2 * bits - 1
    signs.flags.writeable = False
    return signs


def logic_swap_states():
    """Swap states of the logic after its release from reset, 1 for state A.

    The first state closes the pair that began in reset, and every later
    pair is (r, not r) with r the LFSR's output bit, one step a pair."""
    yield 1
    state = LFSR_SEED
    while True:
        bit = state >> 14 & 1
        yield bit
        yield 1 - bit
        state = lfsr_step(state)


def check_swap(swap):
    if swap not in SWAPS:
        raise BadInput(f"swap must be one of {', '.join(SWAPS)}, got {swap!r}")
    return swap


def swap_states(swap, cycles, start=0):
    """Swap state c(n) of cycles start to start + cycles - 1, +1 for state A.

    A paired sequence starts on a pair from the seed at cycle 0, and a free
    one steps the LFSR every cycle."""
    check_swap(swap)
    position = start + np.arange(cycles)
    alternate = 1 - 2 * (position % 2)
    if swap == "periodic":
        return alternate
    if swap == "free":
        return _lfsr_signs()[position % LFSR_PERIOD]
    return _lfsr_signs()[position // 2 % LFSR_PERIOD] * alternate


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

@dataclass(frozen=True)
class State:
    a: float = 0.0
    b: float = 0.0
    cycle: int = 0     # position in the swap sequence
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


def _phase_charges(params, cx, codes, chop, draws, sources, target_step=None):
    """Charge of P1 and P2 in each cycle, in units of Q_fb, after settling."""
    coefficients = _coefficients(params)
    q_fb = coefficients["q_fb"]
    cycles = len(codes)
    zoom = np.array([zoom_pair(params, code) for code in range(2 ** ZOOM_BITS)])[codes]

    # signal and leakage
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

    # OTA1 offset, held by the switched capacitors and chopped by the swap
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

    end = State(a=a, b=b, cycle=state.cycle + len(first), bit=bit)
    return np.frombuffer(bytes(bits), dtype=np.uint8), end


def _simulate(params, cx, codes, held, draws, sources, start, swap, target_step=None):
    start = start or State()
    chop = swap_states(swap, len(codes), start.cycle)
    first, second, coefficients = _phase_charges(params, cx, codes, chop, draws, sources, target_step)
    return _loop(first, second, held if held is not None else [False] * len(codes), coefficients, start)


def run(params, cx_pf, code, cycles, seed, noise=True, start=None, target_step=None, swap="periodic"):
    """Bits (0/1) of `cycles` cycles at one zoom code, and the final state."""
    cycles = _cycles(cycles)
    codes = np.full(cycles, check_code(code))
    sources = _sources(noise)
    check_swap(swap)
    if target_step is not None and np.shape(target_step) != (cycles,):
        raise BadInput(f"target motion must hold one value for each of the {cycles} cycles")
    return _simulate(params, sensor_pair(cx_pf), codes, None, _draws(cycles, seed), sources, start, swap,
                     target_step)


def density(params, cx_pf, code, cycles=2 ** 16, seed=1, noise=True, swap="periodic"):
    """Mean of the sinc3 outputs (ratio 43) of one long run."""
    bits, _ = run(params, cx_pf, code, _cycles(cycles, 3 * DECIMATION - 2), seed, noise, swap=swap)
    return float(sinc3(bits, DECIMATION).mean())


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------

class Calibration(NamedTuple):
    code: int
    totals: list
    done_cycle: int


def calibrate(params, cx_pf, seed, noise=True, swap="periodic"):
    """Zoom code of the SAR, counted exactly as the calibration logic counts."""
    cx = sensor_pair(cx_pf)
    sources = _sources(noise)
    check_swap(swap)
    step_cycles = SAR_RESET + SAR_COUNTED
    total = SAR_STARTUP + ZOOM_BITS * step_cycles
    draws = _draws(total, seed)

    # start-up in reset, two cycles of it in the release synchronizer
    window = {name: values[:SAR_STARTUP] for name, values in draws.items()}
    _, state = _simulate(params, cx, np.zeros(SAR_STARTUP, dtype=int), [True] * SAR_STARTUP, window, sources, None,
                         swap)

    code, totals, cycle = 0, [], SAR_STARTUP
    held = [True] * SAR_RESET + [False] * SAR_COUNTED
    for step in range(ZOOM_BITS):
        trial = code | (1 << (ZOOM_BITS - 1 - step))
        window = {name: values[cycle:cycle + step_cycles] for name, values in draws.items()}
        bits, state = _simulate(params, cx, np.full(step_cycles, trial), held, window, sources, state, swap)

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

def _spectrum(levels):
    window = np.hanning(levels.size + 1)[:-1]
    return 2 * np.abs(np.fft.rfft(levels * window)) ** 2 / (levels.size * np.sum(window ** 2))


def _band_top(size, band_hz):
    top = int(band_hz * size / CLOCK_HZ)
    if top < 4 * DC_BINS:
        raise BadInput(f"{size} bits resolve the {band_hz:g} Hz band into only {top} bins")
    return top


def inband_sigma(bits, band_hz=BAND_HZ):
    """In-band rms of a bitstream, bins 0 to 2 left out and filled at the mean of the rest."""
    levels = 2 * check_bits(bits) - 1
    top = _band_top(levels.size, band_hz)
    power = _spectrum(levels - levels.mean())
    return math.sqrt(power[DC_BINS:top + 1].mean() * top)


def inband_error(bits, reference, band_hz=BAND_HZ):
    """In-band rms of the difference of two bitstreams, DC included, times √2.

    A tone in the band reads as its amplitude."""
    bits, reference = check_bits(bits), check_bits(reference)
    if bits.size != reference.size:
        raise BadInput(f"bitstreams of {bits.size} and {reference.size} bits can't be compared")
    top = _band_top(bits.size, band_hz)
    power = _spectrum(2 * (bits - reference))

    # The DC bin is not doubled in a one-sided spectrum.
    power[0] /= 2
    return math.sqrt(2 * power[:top + 1].sum())


# ------------------------------------------------------------------
# Dynamic range
# ------------------------------------------------------------------

class RangePoint(NamedTuple):
    swap: str
    density: float
    dr_db: float


def _with_offset(params, offset_mv):
    if offset_mv is None:
        return params
    return replace(params, ota1=replace(params.ota1, offset_mv=_number(offset_mv, "OTA1 offset")))


def range_bits(params, mu, swap="periodic", offset_mv=None, seed=1, cycles=DR_CYCLES, noise=True):
    """Bitstream of a dynamic range run at one density, code 0, with the OTA1 offset of `params` or `offset_mv`."""
    mu = _number(mu, "density")
    if not -1 < mu < 1:
        raise BadInput(f"density must lie between -1 and 1, got {mu!r}")
    params = _with_offset(params, offset_mv)
    cx = mu * mean(params.cfb_pf) + mean(zoom_pair(params, 0))
    bits, _ = run(params, cx, 0, _cycles(cycles, 2 ** 14), seed, noise, swap=swap)
    return bits


def dynamic_range_at(params, mu, swap="periodic", offset_mv=None, seed=1, cycles=DR_CYCLES, noise=True):
    """DR = 20·log10(0.3536/sigma_n) at one density."""
    bits = range_bits(params, mu, swap, offset_mv, seed, cycles, noise)
    return 20 * math.log10(FULL_SCALE_RMS / inband_sigma(bits))


def dynamic_range_table(params, offset_mv=None, seed=1, cycles=DR_CYCLES, noise=True, swaps=DR_SWAPS,
                        densities=DR_DENSITIES):
    """Dynamic range at every swap mode and density, one long run each with the same noise draws."""
    if len(swaps) == 0 or len(densities) == 0:
        raise BadInput("dynamic range needs at least one swap mode and one density")
    return [RangePoint(check_swap(swap), _number(mu, "density"),
                       dynamic_range_at(params, mu, swap, offset_mv, seed, cycles, noise))
            for swap in swaps for mu in densities]


def worst_point(points):
    if len(points) == 0:
        raise BadInput("no dynamic range points given")
    return min(points, key=lambda point: point.dr_db)


def dynamic_range_db(params, seed=1, cycles=DR_CYCLES, noise=True, offset_mv=None, swaps=DR_SWAPS,
                     densities=DR_DENSITIES):
    """Worst dynamic range of the table."""
    return worst_point(dynamic_range_table(params, offset_mv, seed, cycles, noise, swaps, densities)).dr_db


# ------------------------------------------------------------------
# Mismatch shift
# ------------------------------------------------------------------

def mismatch_shift_pct(sampled, nominal, cx_list, code, cycles=2 ** 16):
    """Worst |density(sampled) − density(nominal)| over cx_list, in % FS."""
    # Noise is off and both runs have the same length, so the difference holds
    # no noise and no bit-pattern term beyond that of a long average.
    if len(cx_list) == 0:
        raise BadInput("no C_x values given")
    shifts = [abs(density(sampled, cx, code, cycles, seed=0, noise=False)
                  - density(nominal, cx, code, cycles, seed=0, noise=False)) for cx in cx_list]
    return 100 * max(shifts)


# ------------------------------------------------------------------
# Interference
# ------------------------------------------------------------------

class Tone(NamedTuple):
    frequency_hz: float
    alias_hz: float       # after sampling at the clock, 0 to half the clock
    error: float          # in-band error of the pair, rms times √2
    rejection_db: float


def interference_tones(params, cx_pf=None, pair_mismatch=0.01, seed=1, noise=True, cycles=INTERFERENCE_RUN,
                       frequencies=INTERFERENCE_HZ, amplitude_v=INTERFERENCE_V, swap="periodic"):
    """Rejection of a sine on the target node, one tone at a time.

    The error is the in-band difference between a run with the tone and the
    same run without it, so the noise of both cancels. The reference is the
    in-band amplitude that the tone gives through one electrode alone."""
    cycles = _cycles(cycles, 2 ** 14)
    check_swap(swap)
    if not math.isfinite(pair_mismatch) or not 0 < pair_mismatch < 1:
        raise BadInput(f"pair mismatch must lie between 0 and 1, got {pair_mismatch!r}")
    if len(frequencies) == 0:
        raise BadInput("no interference tone given")
    if cx_pf is None:
        cx_pf = DR_MU * mean(params.cfb_pf) + mean(zoom_pair(params, 0))
    cx = mean(sensor_pair(cx_pf))
    pair = (cx * (1 + pair_mismatch / 2), cx * (1 - pair_mismatch / 2))
    single = amplitude_v * cx / (mean(params.cfb_pf) * params.vdd)

    quiet, _ = run(params, pair, 0, cycles, seed, noise, swap=swap)
    start = np.arange(cycles) * PERIOD_S
    tones = []
    for frequency in frequencies:
        frequency = _number(frequency, "tone frequency")

        # target motion from the drive sample to the transfer sample
        omega = 2 * math.pi * frequency
        step = amplitude_v * (np.sin(omega * (start + TRANSFER_END_S))
                              - np.sin(omega * (start - PERIOD_S + DRIVE_END_S)))
        bits, _ = run(params, pair, 0, cycles, seed, noise, target_step=step, swap=swap)

        # A tone too weak to change any bit reads as an infinite rejection.
        error = inband_error(bits, quiet)
        rejection = 20 * math.log10(single / error) if error > 0 else math.inf
        alias = frequency % CLOCK_HZ
        tones.append(Tone(frequency, min(alias, CLOCK_HZ - alias), error, rejection))
    return tones


def worst_tone(tones):
    if len(tones) == 0:
        raise BadInput("no interference tones given")
    worst = min(tones, key=lambda tone: tone.rejection_db)
    if not math.isfinite(worst.rejection_db):
        raise BadInput("no tone changed a bit, so the rejection can't be read")
    return worst


def interference_rejection_db(params, swap="periodic", pair_mismatch=0.01, seed=1, **options):
    """Worst rejection over the tone list with one swap mode."""
    return worst_tone(interference_tones(params, pair_mismatch=pair_mismatch, seed=seed, swap=swap,
                                         **options)).rejection_db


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

    dr = commands.add_parser("dr", help="worst dynamic range in 1 kHz over the densities and swap modes")
    dr.add_argument("--cycles", type=int, default=DR_CYCLES)
    dr.add_argument("--seed", type=int, default=1)
    dr.add_argument("--noise", default="all", help="all, none or a list of " + ",".join(NOISE_SOURCES))
    dr.add_argument("--offset-mv", type=float, help="OTA1 offset in place of the file's")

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
    decimated.add_argument("--swap", default="periodic", help="/".join(SWAPS))

    interference = commands.add_parser("interference", help="target-node interference rejection")
    interference.add_argument("--cx", type=_one_cx, help=cx_help)
    interference.add_argument("--mismatch", type=float, default=0.01)
    interference.add_argument("--seed", type=int, default=1)
    interference.add_argument("--swap", default="periodic", help="/".join(SWAPS))

    calibration = commands.add_parser("calibrate", help="SAR calibration")
    calibration.add_argument("--cx", type=_one_cx, required=True, help=cx_help)
    calibration.add_argument("--seed", type=int, default=1)
    calibration.add_argument("--swap", default="periodic", help="/".join(SWAPS))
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
            points = dynamic_range_table(params, args.offset_mv, args.seed, args.cycles, _noise_option(args.noise))
            for point in points:
                lines.append(f"# {point.swap} swap, mu {point.density:.4f}: {point.dr_db:.2f} dB")
            worst = worst_point(points)
            lines.append(f"dr_db = {worst.dr_db:.2f}")
            lines.append(f"dr_worst_density = {worst.density:.4f}")
        elif args.command == "shift":
            shift = mismatch_shift_pct(params, load_params(args.nominal), args.cx, args.code, args.cycles)
            lines.append(f"mismatch_shift_pct = {shift:.4f}")
        elif args.command == "density":
            value = density(params, args.cx, args.code, args.cycles, args.seed, swap=args.swap)
            lines.append(f"density = {value:.6f}")
            lines.append(f"expected = {expected(params, args.cx, args.code):.6f}")
        elif args.command == "interference":
            tones = interference_tones(params, args.cx, args.mismatch, args.seed, swap=args.swap)
            for tone in tones:
                lines.append(f"# tone {tone.frequency_hz:.0f} Hz, alias {tone.alias_hz:.0f} Hz, "
                             f"error {tone.error:.3e}, rejection {tone.rejection_db:.1f} dB")
            worst = worst_tone(tones)
            lines.append(f"rejection_db = {worst.rejection_db:.2f}")
            lines.append(f"rejection_tone_hz = {worst.frequency_hz:.0f}")
        else:
            result = calibrate(params, args.cx, args.seed, swap=args.swap)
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
