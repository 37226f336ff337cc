#!/usr/bin/env python3
# ------------------------------------------------------------------
# plots.py  datasheet curves from a signoff run folder
# ------------------------------------------------------------------
"""Every input is read and every figure drawn before the first PNG is
written, so a bad run folder leaves the output folder as it was."""

import argparse
import io
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path
from typing import NamedTuple

# one thread, as in the model benches
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
from matplotlib.figure import Figure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import floatcdc  # noqa: E402
from model.decimator import BadInput, check_bits  # noqa: E402
import density  # noqa: E402

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------

LIMITS            = ROOT / "signoff" / "thefloatcdc.limits.toml"
CORNERS           = ("typical", "slow_cold", "fast_hot")
COLOURS           = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
PIN_PF            = 1.0          # cpin of the modulator deck
MODEL_CORNER      = "typical"
MODEL_SEED        = 1
MODEL_CYCLES      = 2 ** 18      # as the dr_db figure
DR_AGREE_DB       = 0.01         # the bench prints dr_db to two decimals
OTA_CORNER        = "typical"
CALIBRATION_POINT = "typical_csig_0.6p_cstand_2.5p"
CODE_BITS         = 5
GROUPS_A_DECADE   = 40

FIGURE_INCHES     = (6.0, 4.0)
DPI               = 100
MAX_BYTES         = 60_000
CAPTION_WIDTH     = 100          # characters a line at 7 pt

NAMES = {
    "density":     "density.png",
    "spectrum":    "model_spectrum.png",
    "calibration": "calibration.png",
    "loop_gain":   "ota1_loop_gain.png",
}


class BadRun(Exception):
    pass


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path}: no such file")
    return path.read_text(errors="replace")


def read_figure(path, name):
    """Last 'name = number' line of a log."""
    try:
        return density.figure(read_text(path), name, str(path))
    except BadInput as error:
        raise BadRun(str(error)) from None


def read_columns(path, count):
    """x and the signals of a wrdata file (x and value columns for each signal)."""
    try:
        return density.read_signals(path, count)
    except BadInput as error:
        raise BadRun(str(error)) from None


def picofarads(text, where):
    found = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(p|f)", text)
    if not found:
        raise BadRun(f"{where}: capacitance {text!r} is not written in p or f")
    value = float(found.group(1))
    return value if found.group(2) == "p" else value / 1000


def parse_point(name):
    """Corner and conditions of a run folder named as signoff names it (fast_hot_code_10_csig_6p_cstand_2p)."""
    words = name.split("_")
    keys = ("code", "csig", "cstand", "cpin", "swaprnd")
    starts = [index for index, word in enumerate(words) if word in keys]
    if not starts or starts[0] == 0:
        raise BadRun(f"{name}: not a run folder of a corner and its conditions")
    corner, rest = "_".join(words[:starts[0]]), words[starts[0]:]
    if len(rest) % 2:
        raise BadRun(f"{name}: conditions do not come in name and value pairs")

    conditions = {}
    for key, value in zip(rest[0::2], rest[1::2]):
        if key not in keys or key in conditions:
            raise BadRun(f"{name}: condition {key!r} unknown or given twice")
        if key in ("code", "swaprnd"):
            if not value.isdigit():
                raise BadRun(f"{name}: {key} {value!r} is not a whole number")
            conditions[key] = int(value)
        else:
            conditions[key] = picofarads(value, name)
    return corner, conditions


def corner_vdd(corner, limits=LIMITS):
    try:
        table = tomllib.loads(read_text(limits))
    except tomllib.TOMLDecodeError as error:
        raise BadRun(f"{limits}: not TOML ({error})") from None
    for entry in table.get("corner", []):
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise BadRun(f"{limits}: no corner {corner}")


def bench_folder(run, bench, point):
    folder = Path(run) / "spec" / bench / point
    if not folder.is_dir():
        raise BadRun(f"{folder}: no such folder")
    return folder


# ------------------------------------------------------------------
# Density against C_x
# ------------------------------------------------------------------

class DensityPoint(NamedTuple):
    corner: str
    code: int
    cx_pf: float
    measured: float
    expected: float


def density_points(run):
    """Measured and expected density of every modulator run of the folder."""
    bench = Path(run) / "spec" / "modulator"
    if not bench.is_dir():
        raise BadRun(f"{bench}: no such folder")
    folders = sorted(path for path in bench.iterdir() if path.is_dir())
    if not folders:
        raise BadRun(f"{bench}: no modulator run")

    points = []
    for folder in folders:
        corner, conditions = parse_point(folder.name)
        if not {"code", "csig", "cstand"} <= set(conditions):
            raise BadRun(f"{folder}: code, csig or cstand missing from the folder name")
        cx = conditions["csig"] + conditions["cstand"] + conditions.get("cpin", PIN_PF)
        points.append(DensityPoint(corner, conditions["code"], cx, read_figure(folder / "post.log", "density"),
                                   read_figure(folder / "run.log", "density_expected")))
    return points


def density_figure(points, run_name):
    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
    top, bottom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    corners = [corner for corner in CORNERS if any(point.corner == corner for point in points)]
    corners += sorted({point.corner for point in points} - set(corners))

    for corner in corners:
        chosen = sorted((point for point in points if point.corner == corner), key=lambda point: point.cx_pf)
        cx = [point.cx_pf for point in chosen]
        colour = COLOURS.get(corner, "tab:gray")
        top.plot(cx, [point.expected for point in chosen], "x--", color=colour, linewidth=0.8, markersize=5)
        top.plot(cx, [point.measured for point in chosen], "o", color=colour, markersize=4, label=corner)
        bottom.plot(cx, [100 * (point.measured - point.expected) for point in chosen], "o-", color=colour,
                    markersize=4, linewidth=0.8)

    top.set_ylabel("density")
    top.legend(fontsize=7, title="measured (dots), expected (crosses)", title_fontsize=7)
    bottom.axhline(0, color="black", linewidth=0.5)
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("C_x = csig + cstand + cpin (pF)")
    codes = ", ".join(str(code) for code in sorted({point.code for point in points}))
    top.set_title(f"Decimated density over 128 cycles, zoom code {codes} forced, transistors", fontsize=9)
    return finish(figure, run_name, "spec/modulator")


# ------------------------------------------------------------------
# Model spectrum
# ------------------------------------------------------------------

class Spectrum(NamedTuple):
    frequency_hz: np.ndarray
    power_dbfs: np.ndarray
    bin_hz: float
    dr_db: float
    density: float
    swap: str


def grouped(frequency, power, per_decade=GROUPS_A_DECADE):
    """Mean power in log-spaced groups of bins, to keep the plot small."""
    edges = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                        int(per_decade * math.log10(frequency[-1] / frequency[0])) + 1)
    index = np.clip(np.searchsorted(edges, frequency, side="right") - 1, 0, len(edges) - 2)
    counts = np.bincount(index, minlength=len(edges) - 1)
    used = counts > 0
    centres = np.bincount(index, weights=frequency, minlength=len(edges) - 1)[used] / counts[used]
    means = np.bincount(index, weights=power, minlength=len(edges) - 1)[used] / counts[used]
    return centres, means


def bit_power(bits):
    """One-sided power in each bin of a Hann-windowed bitstream taken as +-1, summing to its variance."""
    try:
        levels = 2.0 * check_bits(bits) - 1
    except BadInput as error:
        raise BadRun(str(error)) from None
    levels = levels - levels.mean()
    window = np.hanning(levels.size + 1)[:-1]
    power = 2 * np.abs(np.fft.rfft(levels * window)) ** 2 / (levels.size * np.sum(window ** 2))
    return np.arange(power.size) * floatcdc.CLOCK_HZ / levels.size, power


def model_spectrum(folder, cycles=MODEL_CYCLES, seed=MODEL_SEED):
    """Bitstream PSD of the model at the worst point of its dynamic range table, from the bench's parameter file."""
    folder = Path(folder)
    try:
        params = floatcdc.load_params(folder / "params.json")
    except BadInput as error:
        raise BadRun(str(error)) from None
    recorded = read_figure(folder / "command.log", "dr_db")
    offset_mv = read_figure(folder / "command.log", "worst_offset_mv")

    table = floatcdc.dynamic_range_table(params, offset_mv=offset_mv, seed=seed, cycles=cycles)
    worst = floatcdc.worst_point(table)
    if abs(worst.dr_db - recorded) > DR_AGREE_DB:
        raise BadRun(f"{folder}: the model gives dr_db = {worst.dr_db:.2f}, the run recorded {recorded:.2f}, "
                     "so the model is not the one that the run used")

    bits = floatcdc.range_bits(params, worst.density, worst.swap, offset_mv, seed, cycles)
    frequency, power = bit_power(bits)

    # bins 0 to 2 hold the Hann leakage of DC and are left out, as in dr_db
    start = floatcdc.DC_BINS
    centres, means = grouped(frequency[start:], power[start:])
    return Spectrum(centres, 10 * np.log10(means / floatcdc.FULL_SCALE_RMS ** 2), frequency[1], recorded,
                    worst.density, worst.swap)


def spectrum_figure(spectrum, run_name, corner=MODEL_CORNER):
    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
    axes = figure.subplots()
    axes.semilogx(spectrum.frequency_hz, spectrum.power_dbfs, color="tab:blue", linewidth=0.8)
    axes.axvspan(spectrum.frequency_hz[0], floatcdc.BAND_HZ, color="tab:orange", alpha=0.2, label="1 kHz band")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"power in a {spectrum.bin_hz:.2f} Hz bin (dBFS)")
    axes.set_title(f"Model bitstream, {corner}, mu = {spectrum.density:.4g}, {spectrum.swap} swap, seed {MODEL_SEED}: "
                   f"dr_db = {spectrum.dr_db:.2f}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(True, which="major", linewidth=0.3)
    return finish(figure, run_name, f"spec/model/{corner}, {MODEL_CYCLES} cycles, Hann window")


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------

class Calibration(NamedTuple):
    corner: str
    conditions: dict
    time_us: np.ndarray
    code: np.ndarray
    done_v: np.ndarray
    locked_code: int
    lock_time_us: float


def decode(pins, vdd):
    """Zoom code from the five pins, NaN where a pin sits between levels."""
    pins = np.asarray(pins)
    between = np.any((pins > 0.2 * vdd) & (pins < 0.8 * vdd), axis=0)
    code = np.sum([(pins[bit] > 0.5 * vdd) * 2 ** bit for bit in range(CODE_BITS)], axis=0).astype(float)
    code[between] = np.nan
    return code


def calibration_trace(folder, vdd):
    folder = Path(folder)
    corner, conditions = parse_point(folder.name)
    time, signals = read_columns(folder / "calibration_code.txt", CODE_BITS + 1)
    locked = read_figure(folder / "run.log", "locked_code")
    lock_time = read_figure(folder / "run.log", "lock_time_us")

    code = decode(signals[:CODE_BITS], vdd)
    if not math.isfinite(code[-1]) or code[-1] != round(locked):
        raise BadRun(f"{folder}: the code pins end at {code[-1]:g}, run.log gives locked_code = {locked:g}")
    return Calibration(corner, conditions, time * 1e6, code, signals[CODE_BITS], int(round(locked)), lock_time)


def calibration_figure(calibration, run_name):
    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
    top, bottom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(calibration.time_us, calibration.code, color="tab:blue", linewidth=1.0, drawstyle="steps-post")
    top.set_ylabel("zoom code")
    top.set_ylim(-1, 2 ** CODE_BITS)
    bottom.plot(calibration.time_us, calibration.done_v, color="tab:red", linewidth=1.0)
    bottom.set_ylabel("DONE (V)")
    bottom.set_xlabel("time from the start of the supply ramp (us)")
    conditions = ", ".join(f"{key} {value:g} pF" for key, value in calibration.conditions.items())
    top.set_title(f"Calibration, {calibration.corner}, {conditions}: code {calibration.locked_code}, "
                  f"{calibration.lock_time_us:.2f} us after RSTN", fontsize=9)
    return finish(figure, run_name, "spec/calibration, transistors with the logic")


# ------------------------------------------------------------------
# OTA1 loop gain
# ------------------------------------------------------------------

class LoopGain(NamedTuple):
    frequency_hz: np.ndarray
    magnitude_db: np.ndarray
    phase_deg: np.ndarray
    crossing_mhz: float
    margin_deg: float


def loop_gain(folder):
    folder = Path(folder)
    frequency, (magnitude, phase) = read_columns(folder / "loop_gain.txt", 2)
    if frequency[0] <= 0:
        raise BadRun(f"{folder / 'loop_gain.txt'}: frequency does not start above 0")
    return LoopGain(frequency, magnitude, phase, read_figure(folder / "run.log", "crossing_p1_mhz"),
                    read_figure(folder / "run.log", "phase_margin_p1_deg"))


def loop_gain_figure(gain, run_name, corner=OTA_CORNER):
    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
    top, bottom = figure.subplots(2, 1, sharex=True)
    top.semilogx(gain.frequency_hz, gain.magnitude_db, color="tab:blue", linewidth=1.0)
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.semilogx(gain.frequency_hz, gain.phase_deg, color="tab:red", linewidth=1.0)
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.axvline(gain.crossing_mhz * 1e6, color="gray", linestyle="--", linewidth=0.8)
        axes.grid(True, which="major", linewidth=0.3)
    top.set_title(f"OTA1 loop gain, P1 loads, {corner}: crossing {gain.crossing_mhz:.2f} MHz, "
                  f"phase margin {gain.margin_deg:.1f} deg", fontsize=9)
    return finish(figure, run_name, f"spec/ota1/{corner}")


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

def finish(figure, run_name, source):
    lines = textwrap.wrap(f"{run_name}, {source}", CAPTION_WIDTH)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    return figure


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    return buffer.getvalue()


def figures(run, run_name, calibration_point=CALIBRATION_POINT):
    run = Path(run)
    if not run.is_dir():
        raise BadRun(f"{run}: no such folder")
    if not run_name.strip():
        raise BadRun("the run name is empty")

    calibration = bench_folder(run, "calibration", calibration_point)
    corner, _ = parse_point(calibration.name)
    return {
        "density": density_figure(density_points(run), run_name),
        "spectrum": spectrum_figure(model_spectrum(bench_folder(run, "model", MODEL_CORNER)), run_name),
        "calibration": calibration_figure(calibration_trace(calibration, corner_vdd(corner)), run_name),
        "loop_gain": loop_gain_figure(loop_gain(bench_folder(run, "ota1", OTA_CORNER)), run_name),
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="datasheet curves from a signoff run folder")
    parser.add_argument("run", help="signoff run folder, for example build/signoff/thefloatcdc")
    parser.add_argument("out", help="folder for the PNGs, for example doc/plots")
    parser.add_argument("--run-name", required=True, help='source written into every figure, '
                        'for example "CI run of commit abc1234"')
    parser.add_argument("--calibration", default=CALIBRATION_POINT, help="calibration run folder to plot")
    args = parser.parse_args(argv)

    try:
        images = {name: render(figure) for name, figure in figures(args.run, args.run_name, args.calibration).items()}
        large = [f"{NAMES[name]} ({len(data)} bytes)" for name, data in images.items() if len(data) > MAX_BYTES]
        if large:
            raise BadRun(f"over {MAX_BYTES} bytes: {', '.join(large)}")
    except BadRun as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, data in images.items():
        (out / NAMES[name]).write_bytes(data)
        print(f"{out / NAMES[name]}  {len(data)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
