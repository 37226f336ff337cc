#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_bench.py  block runs that feed the converter model
# ------------------------------------------------------------------
"""Simulates the blocks at the corner of a signoff run ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), writes the model
parameters they give to the run folder, and prints the model's figures.

    model_bench.py model         dr_db at the corner, or mismatch_shift_pct in a mismatch sample
    model_bench.py agreement     density_diff_pct, the model against the whole converter on transistors
    model_bench.py interference  rejection_db with the sensor pair 1% apart, paired and periodic swap
"""

import json
import os

# one thread a run: numpy's BLAS would start one a core
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from model import floatcdc  # noqa: E402
from model.decimator import BadInput  # noqa: E402
import density  # noqa: E402

BENCHES = ROOT / "benches"
CELLS = {"bias", "integ1", "integ2", "sensor", "cfb", "zoom", "adder", "comparator", "phases"}
COSIM = "cosim_sar.vvp"

# ------------------------------------------------------------------
# Block decks and the figures each must print
# ------------------------------------------------------------------

ZOOM_BITS = 5
FIGURES = {
    "capmatch": ["cfb_a_pf", "cfb_b_pf", "cint_a_pf", "cint_b_pf"]
    + [f"zoom{bit}_{side}_pf" for bit in range(ZOOM_BITS) for side in "ab"],
    "ota1_offset": ["gm_ms", "ota1_offset_mv"],
    "comparator_offset": ["comparator_offset_mv"],
    "ota1": ["dc_gain_db", "dc_gain_x1_pos_db", "dc_gain_x1_neg_db", "crossing_p1_mhz", "crossing_p2_mhz"],
    "ota1_noise": ["noise_white_nv", "noise_flicker_corner_hz"],
    "ota2": ["dc_gain_db", "dc_gain_swing_pos_db", "dc_gain_swing_neg_db", "crossing_k1_mhz", "crossing_k2_mhz"],
    "leakage": ["leak_signal_fc"],
    "comparator": ["delay_ns"],
}

# the pairs and offsets that a mismatch sample draws
DRAWN = ("capmatch", "ota1_offset", "comparator_offset")

# seeds of signoff's mismatch samples, and the kit sections that it draws
MISMATCH_SEEDS = range(1, 11)
MISMATCH_SECTIONS = ("mos", "res", "cap", "hbt")

# sensor as the modulator decks set it (pF), forced code
CPIN_PF = 1.0
CSTAND_PF = 2.0
SIGNALS_PF = (0.6, 3.3, 6.0)
CODE = 10

# OTA1 input pair and wiring on a summing node, an estimate from the
# input pair's size (about 4 pF of gate) and the schematic wire loads
OTA_INPUT_PF = 4.3

# whole-converter point of the agreement bench
AGREEMENT_SIGNAL_PF = 3.3
AGREEMENT_CYCLES = 24


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BadInput("not in a signoff run: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BadInput(f"{path}: no such file")
    return {
        "header": header.read_text(),
        "netlist": netlist,
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def nominal_header(header):
    """The same corner without the kit's mismatch draws."""
    return re.sub(r"(?m)^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", r"\1", header)


def sampled(header):
    return re.search(r"(?m)^\.lib\s+\S+\s+\S+_mismatch\s*$", header) is not None


def sample_header(header, seed):
    """A nominal header drawn as signoff draws mismatch sample `seed`."""
    if sampled(header):
        raise BadInput("the header already holds a mismatch draw")
    sections = "|".join(MISMATCH_SECTIONS)
    text, drawn = re.subn(rf"(?m)^(\.lib\s+\S+\s+(?:{sections})_\w+?)[ \t]*$", r"\1_mismatch", header)
    if drawn == 0:
        raise BadInput("the header loads no MOS, resistor, capacitor or HBT section to draw")
    text, seeded = re.subn(r"(?m)^(\.option\s+seed=)\d+\b", rf"\g<1>{seed}", text)
    if seeded != 1:
        raise BadInput(f"the header must hold exactly one .option seed line, found {seeded}")
    return text


def worst_offset(offsets):
    """The offset of largest magnitude, with its sign."""
    if len(offsets) == 0:
        raise BadInput("no OTA1 offsets given")
    return max(offsets, key=abs)


# ------------------------------------------------------------------
# Deck assembly and runs
# ------------------------------------------------------------------

def expand(path, seen=()):
    """Deck text with its includes read in, leaving out the listed cells, which the netlist holds."""
    path = path.resolve()
    if path in seen:
        raise BadInput(f"{path}: included from itself")
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if found:
            target = (path.parent / found.group(1).strip("'\"")).resolve()
            if target.parent == ROOT / "circuits" and target.stem in CELLS:
                continue
            lines.extend(expand(target, seen + (path,)))
            continue
        lines.append(line.replace("$ROOT/build/cal_sar.vvp", f"./{COSIM}"))
    return lines


def compose(deck, header, netlist, params):
    """Title, corner header, the cells' netlist, the deck, and the corner's parameters ahead of .control."""
    body = expand(deck)
    title, body = body[0], body[1:]
    settings = [f".param {name}={value}" for name, value in params.items()]
    for index, line in enumerate(body):
        if line.strip().lower().startswith((".control", ".end")):
            body[index:index] = settings
            break
    else:
        raise BadInput(f"{deck}: no .control or .end line")
    return "\n".join([title, header, f".include {netlist}", *body, ""])


def simulate(run, name, header, label, params=None):
    """One block deck in its own folder, returning the figures it must print."""
    folder = run["folder"] / "blocks" / f"{name}_{label}"
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(BENCHES / f"{name}.sp", header, run["netlist"], {"vdd": run["vdd"], **(params or {})})
    (folder / "run.sp").write_text(text)
    if "d_cosim" in text:
        link = folder / COSIM
        if not link.exists():
            link.symlink_to(ROOT / "build" / "cal_sar.vvp")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if status.returncode != 0:
        raise BadInput(f"{folder}/run.log: ngspice stopped with status {status.returncode}")
    values = {key: density.figure(text, key, f"{folder}/run.log") for key in FIGURES.get(name, [])}
    print(f"{name} ({label}): " + ", ".join(f"{key} {value:.6g}" for key, value in values.items()), file=sys.stderr)
    return values, folder


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------

def parameters(run, figures, note):
    cap, drift, comparator = figures["capmatch"], figures["ota1_offset"], figures["comparator_offset"]
    ota1, noise, ota2 = figures["ota1"], figures["ota1_noise"], figures["ota2"]
    zoom = [[cap[f"zoom{bit}_{side}_pf"] for bit in range(ZOOM_BITS)] for side in "ab"]
    cfb = [cap["cfb_a_pf"], cap["cfb_b_pf"]]
    largest_sensor = max(SIGNALS_PF) + CSTAND_PF + CPIN_PF
    return {
        "corner": run["corner"],
        "sample": run["seed"] if sampled(run["header"]) else 0,
        "source": "extracted" if "extracted by the project" in run["netlist"].read_text()[:400] else "schematic",
        "vdd": run["vdd"],
        "temp_c": run["temp"],
        "cfb_pf": cfb,
        "cint_pf": [cap["cint_a_pf"], cap["cint_b_pf"]],
        "zoom_pf": zoom,
        "ota1": {
            "gain_db": min(ota1["dc_gain_db"], ota1["dc_gain_x1_pos_db"], ota1["dc_gain_x1_neg_db"]),
            "gm_ms": drift["gm_ms"],
            "offset_mv": drift["ota1_offset_mv"],
            "noise_white_nv": noise["noise_white_nv"],
            "noise_flicker_corner_hz": noise["noise_flicker_corner_hz"],
            "unity_mhz": min(ota1["crossing_p1_mhz"], ota1["crossing_p2_mhz"]),
        },
        "ota2": {
            "gain_db": min(ota2["dc_gain_db"], ota2["dc_gain_swing_pos_db"], ota2["dc_gain_swing_neg_db"]),
            "unity_mhz": min(ota2["crossing_k1_mhz"], ota2["crossing_k2_mhz"]),
        },
        "comparator": {
            "offset_mv": comparator["comparator_offset_mv"],
            "delay_ns": figures["comparator"]["delay_ns"] if "comparator" in figures else 0.0,
        },
        "leak_fc": figures["leakage"]["leak_signal_fc"] if "leakage" in figures else 0.0,
        "summing_pf": sum(cfb) / 2 + sum(zoom[0]) + largest_sensor + OTA_INPUT_PF,
        "note": note,
    }


def write(run, name, params):
    path = run["folder"] / name
    path.write_text(json.dumps(params, indent=2) + "\n")
    return floatcdc.load_params(path)


def corner_parameters(run, header, label, full):
    """Every block at the corner, or without the leakage and delay decks for a mismatch sample."""
    names = list(FIGURES) if full else [name for name in FIGURES if name not in ("leakage", "comparator")]
    figures = {name: simulate(run, name, header, label)[0] for name in names}
    return figures


def sensor(signal_pf):
    return signal_pf + CSTAND_PF + CPIN_PF


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def sample_offsets(run):
    """OTA1 offset of every mismatch seed, simulated from the nominal header."""
    offsets = []
    for seed in MISMATCH_SEEDS:
        values, _ = simulate(run, "ota1_offset", sample_header(run["header"], seed), f"seed{seed}")
        offsets.append(values["ota1_offset_mv"])
    return offsets


def model_bench(run):
    if not sampled(run["header"]):
        figures = corner_parameters(run, run["header"], "corner", full=True)
        note = f"block runs at {run['corner']} with no mismatch draw"
        params = write(run, "params.json", parameters(run, figures, note))

        # dynamic range with the OTA1 offset of the worst mismatch sample
        offset = worst_offset(sample_offsets(run))
        points = floatcdc.dynamic_range_table(params, offset_mv=offset, seed=run["seed"])
        for point in points:
            print(f"# {point.swap} swap, mu {point.density:.4f}: {point.dr_db:.2f} dB")
        worst = floatcdc.worst_point(points)
        print(f"# worst: {worst.swap} swap at mu {worst.density:.4f}")
        print(f"dr_db = {worst.dr_db:.2f}")
        for swap in floatcdc.DR_SWAPS:
            print(f"dr_{swap}_db = {floatcdc.worst_point([point for point in points if point.swap == swap]).dr_db:.2f}")
        print(f"dr_worst_density = {worst.density:.4f}")
        print(f"worst_offset_mv = {offset:.4f}")
        return

    # A sample simulates the drawn pairs and offsets twice, with and without
    # the draw, and the OTA decks once; leakage and comparator delay are left
    # at zero on both sides, because they enter both alike.
    figures = corner_parameters(run, run["header"], "sample", full=False)
    reference = {name: simulate(run, name, nominal_header(run["header"]), "nominal")[0] for name in DRAWN}
    note = "leakage and comparator delay not simulated in a mismatch sample and set to zero on both sides"
    drawn = write(run, "params_sample.json", parameters(run, figures, "mismatch draw, " + note))
    nominal = write(run, "params_nominal.json", parameters(run, {**figures, **reference},
                                                           "no mismatch draw, " + note))
    shift = floatcdc.mismatch_shift_pct(drawn, nominal, [sensor(signal) for signal in SIGNALS_PF], CODE)
    print(f"mismatch_shift_pct = {shift:.4f}")


def agreement_bench(run):
    figures = corner_parameters(run, run["header"], "corner", full=True)
    note = f"block runs at {run['corner']} with no mismatch draw"
    params = write(run, "params.json", parameters(run, figures, note))

    # the whole converter on transistors, density from the C_int charge balance
    point = {"csig": f"{AGREEMENT_SIGNAL_PF}p", "cstand": f"{CSTAND_PF}p", "cpin": f"{CPIN_PF}p",
             "code": CODE, "cycles": AGREEMENT_CYCLES}
    _, folder = simulate(run, "balance", run["header"], "converter", point)
    time, (bit, reset, *plates) = density.read_signals(folder / "balance.txt", 6)
    transistors = density.balance_density(time, bit, reset, plates, run["vdd"], AGREEMENT_CYCLES)

    modelled = floatcdc.density(params, sensor(AGREEMENT_SIGNAL_PF), CODE, seed=run["seed"])
    print(f"density_transistors = {transistors:.6f}")
    print(f"density_model = {modelled:.6f}")
    print(f"density_diff_pct = {abs(modelled - transistors) * 100:.4f}")


def interference_bench(run):
    figures = corner_parameters(run, run["header"], "corner", full=False)
    note = f"block runs at {run['corner']}, leakage and comparator delay not simulated"
    params = write(run, "params.json", parameters(run, figures, note))
    for swap, name in (("paired", "rejection"), ("periodic", "rejection_periodic")):
        tones = floatcdc.interference_tones(params, pair_mismatch=0.01, seed=run["seed"], swap=swap)
        for tone in tones:
            print(f"# {swap} swap, tone {tone.frequency_hz:.0f} Hz: error {tone.error:.3e}, "
                  f"rejection {tone.rejection_db:.2f} dB")
        worst = floatcdc.worst_tone(tones)
        print(f"{name}_db = {worst.rejection_db:.2f}")
        print(f"{name}_tone_hz = {worst.frequency_hz:.0f}")


def main(argv):
    benches = {"model": model_bench, "agreement": agreement_bench, "interference": interference_bench}
    if len(argv) != 2 or argv[1] not in benches:
        sys.exit("usage: model_bench.py model|agreement|interference   (in a signoff command bench)")
    try:
        benches[argv[1]](environment())
    except KeyError as error:
        sys.exit(f"model_bench.py: no figure {error} among the block results")
    except (BadInput, ValueError, OSError) as error:
        sys.exit(f"model_bench.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
