# ------------------------------------------------------------------
# test_model_bench.py  deck assembly and parameters of the model bench
# ------------------------------------------------------------------

import importlib.util
import json
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "scripts" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model import floatcdc  # noqa: E402
from model.decimator import BadInput  # noqa: E402

SAMPLE_HEADER = """* typical sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerCAP.lib cap_typ_mismatch
.lib /kit/cornerDIO.lib dio_tt
.option seed=3 method=gear reltol=3e-4
.temp 27
.param vdd=1.2
"""


# as signoff writes them at typical, nominal and for mismatch sample 7
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
CORNER_HEADER = f"""* typical
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=3e-4
.temp 27
.param vdd=1.2
"""
SEVENTH_SAMPLE = f"""* typical
.lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch
.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch
.lib {MODELS}/cornerRES.lib res_typ_mismatch
.lib {MODELS}/cornerCAP.lib cap_typ_mismatch
.lib {MODELS}/cornerHBT.lib hbt_typ_mismatch
.lib {MODELS}/cornerDIO.lib dio_tt
.include {MODELS}/sg13g2_bondpad.lib
.option seed=7 method=gear reltol=3e-4
.temp 27
.param vdd=1.2
"""


# ------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------

def test_sample_header_draws_as_signoff_does():
    assert bench.sample_header(CORNER_HEADER, 7) == SEVENTH_SAMPLE
    assert bench.sampled(bench.sample_header(CORNER_HEADER, 1))
    assert bench.nominal_header(SEVENTH_SAMPLE) == CORNER_HEADER.replace("seed=1", "seed=7")
    assert ".option seed=10 method" in bench.sample_header(CORNER_HEADER, 10)


@pytest.mark.parametrize("header, message", [
    (SEVENTH_SAMPLE, "already holds a mismatch draw"),
    (CORNER_HEADER.replace(".option seed=1 ", ".option "), "exactly one .option seed"),
    (CORNER_HEADER + ".option seed=2\n", "exactly one .option seed"),
    ("* typical\n.option seed=1\n.temp 27\n", "no MOS, resistor, capacitor or HBT section"),
    ("", "no MOS"),
])
def test_sample_header_fails_on_a_header_it_cannot_draw(header, message):
    with pytest.raises(BadInput, match=message):
        bench.sample_header(header, 3)


def test_nominal_header_drops_every_mismatch_section_and_nothing_else():
    nominal = bench.nominal_header(SAMPLE_HEADER)
    assert "_mismatch" not in nominal
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in nominal
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in nominal
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in nominal
    assert ".option seed=3" in nominal


def test_sample_is_told_from_the_header():
    assert bench.sampled(SAMPLE_HEADER)
    assert not bench.sampled(bench.nominal_header(SAMPLE_HEADER))


# ------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------

def test_compose_leaves_out_listed_cells_and_sets_parameters_ahead_of_control(tmp_path):
    (tmp_path / "inner.spice").write_text("RIN a b 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(
        "title line\n"
        f".include {ROOT}/circuits/bias.spice\n"
        ".include inner.spice\n"
        ".param vdd=1.2\n"
        ".control\nrun\n.endc\n.end\n"
    )
    text = bench.compose(deck, SAMPLE_HEADER, Path("/run/cells.spice"), {"vdd": 1.08, "code": 10})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert "bias.spice" not in text
    assert "RIN a b 1k" in lines
    assert ".include /run/cells.spice" in lines
    control = lines.index(".control")
    assert lines[control - 2:control] == [".param vdd=1.08", ".param code=10"]
    assert lines.index(".param vdd=1.2") < control - 2


def test_compose_points_the_logic_at_a_link_in_the_run_folder(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text('title\n.model sar d_cosim sim_args=["$ROOT/build/cal_sar.vvp"]\n.end\n')
    text = bench.compose(deck, "", Path("cells.spice"), {})
    assert f'sim_args=["./{bench.COSIM}"]' in text
    assert "$ROOT" not in text


def test_compose_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include nowhere.spice\n.end\n")
    with pytest.raises(BadInput, match="no such file"):
        bench.compose(deck, "", Path("cells.spice"), {})


def test_compose_fails_on_a_deck_without_control_or_end(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nR1 a 0 1k\n")
    with pytest.raises(BadInput, match="no .control or .end"):
        bench.compose(deck, "", Path("cells.spice"), {})


# ------------------------------------------------------------------
# Figures of a run log
# ------------------------------------------------------------------

def test_figure_takes_the_last_value_printed():
    text = "gm_ms = 1.0\nother = 2\ngm_ms = 1.25e+00\n"
    assert bench.density.figure(text, "gm_ms", "log") == pytest.approx(1.25)


@pytest.mark.parametrize("text", ["", "gm_ms = \n", "gm_ms = abc\n", "gm_ms = nan\n", "gm_msx = 1\n"])
def test_figure_fails_when_missing_or_garbled(text):
    with pytest.raises(BadInput):
        bench.density.figure(text, "gm_ms", "log")


# ------------------------------------------------------------------
# Parameters from block figures
# ------------------------------------------------------------------

def block_figures():
    capacitors = {"cfb_a_pf": 10.1, "cfb_b_pf": 9.9, "cint_a_pf": 72.0, "cint_b_pf": 72.2}
    for bit in range(5):
        capacitors[f"zoom{bit}_a_pf"] = 0.2 * 2 ** bit
        capacitors[f"zoom{bit}_b_pf"] = 0.2 * 2 ** bit * 1.01
    return {
        "capmatch": capacitors,
        "ota1_offset": {"gm_ms": 1.1, "ota1_offset_mv": -0.3},
        "comparator_offset": {"comparator_offset_mv": 2.0},
        "ota1": {"dc_gain_db": 77.0, "dc_gain_x1_pos_db": 75.0, "dc_gain_x1_neg_db": 74.0,
                 "crossing_p1_mhz": 6.5, "crossing_p2_mhz": 9.8},
        "ota1_noise": {"noise_white_nv": 10.5, "noise_flicker_corner_hz": 6e4},
        "ota2": {"dc_gain_db": 77.1, "dc_gain_swing_pos_db": 75.6, "dc_gain_swing_neg_db": 75.5,
                 "crossing_k1_mhz": 14.0, "crossing_k2_mhz": 11.0},
        "leakage": {"leak_signal_fc": 0.0013},
        "comparator": {"delay_ns": 1.3},
    }


def run_at(tmp_path, header):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* integ1, extracted by the project\n")
    return {"header": header, "netlist": netlist, "folder": tmp_path, "corner": "typical",
            "vdd": 1.2, "temp": 27.0, "seed": 3}


def test_parameters_take_the_worse_gain_and_lower_crossing_in_either_order(tmp_path):
    run = run_at(tmp_path, SAMPLE_HEADER)
    figures = block_figures()
    params = bench.parameters(run, figures, "test")
    assert params["ota1"]["gain_db"] == 74.0
    assert params["ota1"]["unity_mhz"] == 6.5
    assert params["ota2"]["unity_mhz"] == 11.0
    figures["ota1"].update(dc_gain_x1_pos_db=73.0, dc_gain_x1_neg_db=75.0, crossing_p1_mhz=9.8, crossing_p2_mhz=6.4)
    params = bench.parameters(run, figures, "test")
    assert params["ota1"]["gain_db"] == 73.0
    assert params["ota1"]["unity_mhz"] == 6.4


def test_parameters_keep_sides_apart_and_load_in_the_model(tmp_path):
    run = run_at(tmp_path, SAMPLE_HEADER)
    params = bench.parameters(run, block_figures(), "test")
    assert params["cfb_pf"] == [10.1, 9.9]
    assert params["zoom_pf"][0][3] == pytest.approx(1.6)
    assert params["zoom_pf"][1][3] == pytest.approx(1.616)
    assert params["sample"] == 3
    assert params["source"] == "extracted"
    assert params["comparator"]["delay_ns"] == 1.3
    assert params["leak_fc"] == 0.0013
    loaded = bench.write(run, "params.json", params)
    assert isinstance(loaded, type(floatcdc.load_params(tmp_path / "params.json")))
    assert json.loads((tmp_path / "params.json").read_text())["note"] == "test"


def test_a_sample_without_leakage_and_delay_runs_sets_them_to_zero(tmp_path):
    run = run_at(tmp_path, bench.nominal_header(SAMPLE_HEADER))
    figures = block_figures()
    del figures["leakage"], figures["comparator"]
    params = bench.parameters(run, figures, "test")
    assert params["leak_fc"] == 0.0
    assert params["comparator"]["delay_ns"] == 0.0
    assert params["sample"] == 0


def test_a_missing_block_figure_fails(tmp_path):
    figures = block_figures()
    del figures["capmatch"]["cfb_b_pf"]
    with pytest.raises(KeyError):
        bench.parameters(run_at(tmp_path, SAMPLE_HEADER), figures, "test")


def test_outside_a_signoff_run_the_bench_stops(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BadInput, match="not in a signoff run"):
        bench.environment()


# ------------------------------------------------------------------
# Model bench figures
# ------------------------------------------------------------------

# OTA1 offset of each mismatch seed, the largest in magnitude negative
SEED_OFFSETS = {1: 0.41, 2: -0.12, 3: 0.87, 4: -1.31, 5: 0.05, 6: 1.18, 7: -0.66, 8: 0.2, 9: -0.9, 10: 0.33}


@pytest.mark.parametrize("offsets, worst", [([0.3, -1.2, 0.8], -1.2), ([0.8, -1.2, 0.3], -1.2),
                                            ([1.2, -0.3], 1.2), ([-0.3, 1.2], 1.2)])
def test_worst_offset_keeps_the_sign_in_either_order(offsets, worst):
    assert bench.worst_offset(offsets) == worst


def test_worst_offset_of_nothing_fails():
    with pytest.raises(BadInput):
        bench.worst_offset([])


def fake_simulate(calls, failing_seed=None):
    def simulate(run, name, header, label, params=None):
        calls.append((name, label, header))
        if name == "ota1_offset" and label.startswith("seed"):
            seed = int(label[4:])
            assert header == bench.sample_header(CORNER_HEADER, seed)
            if seed == failing_seed:
                raise BadInput(f"blocks/{name}_{label}/run.log: ngspice stopped with status 1")
            return {"gm_ms": 1.1, "ota1_offset_mv": SEED_OFFSETS[seed]}, run["folder"]
        return block_figures()[name], run["folder"]
    return simulate


def figures_printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines()
                                                   if " = " in line and not line.startswith("#"))}


@pytest.mark.parametrize("reverse", [False, True])
def test_nominal_model_run_takes_the_worst_point_at_the_worst_offset(tmp_path, monkeypatch, capsys, reverse):
    calls, offsets = [], []
    points = [floatcdc.RangePoint("periodic", 0.02, 104.1), floatcdc.RangePoint("periodic", 0.5, 101.9),
              floatcdc.RangePoint("paired", 1 / 3, 100.4), floatcdc.RangePoint("paired", 0.9, 103.0)]
    if reverse:
        points = points[::-1]

    def table(params, offset_mv=None, seed=1, **options):
        offsets.append(offset_mv)
        return points

    monkeypatch.setattr(bench, "simulate", fake_simulate(calls))
    monkeypatch.setattr(bench.floatcdc, "dynamic_range_table", table)
    bench.model_bench(run_at(tmp_path, CORNER_HEADER))

    figures = figures_printed(capsys.readouterr().out)
    assert offsets == [-1.31]
    assert figures == {"dr_db": 100.4, "dr_periodic_db": 101.9, "dr_paired_db": 100.4,
                       "dr_worst_density": pytest.approx(1 / 3, abs=1e-4), "worst_offset_mv": -1.31}
    assert [label for name, label, _ in calls if name == "ota1_offset"] == ["corner"] + [f"seed{seed}"
                                                                                          for seed in range(1, 11)]


def test_nominal_model_run_with_a_failed_seed_prints_no_range(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "simulate", fake_simulate([], failing_seed=4))
    with pytest.raises(BadInput, match="ota1_offset_seed4"):
        bench.model_bench(run_at(tmp_path, CORNER_HEADER))
    assert "dr_db" not in capsys.readouterr().out


def test_nominal_model_run_at_a_known_offset(tmp_path, monkeypatch, capsys):
    # The real table, shortened: a free swap at 1.31 mV gives the known in-band offset.
    monkeypatch.setattr(bench, "simulate", fake_simulate([]))
    table = bench.floatcdc.dynamic_range_table

    def short(params, offset_mv=None, seed=1, **options):
        return table(params, offset_mv, seed, cycles=2 ** 16, swaps=("free", "paired"), densities=(0.375,))

    monkeypatch.setattr(bench.floatcdc, "dynamic_range_table", short)
    monkeypatch.setattr(bench.floatcdc, "DR_SWAPS", ("free", "paired"))
    bench.model_bench(run_at(tmp_path, CORNER_HEADER))
    output = capsys.readouterr().out
    figures = figures_printed(output)

    # C_x + C_fb of the block figures at mu 0.375 and code 0, half a side, flat over the half-clock band
    step = 1.31e-3 * (0.375 * 10.0 + 10.0) / 2 / (10.0 * 1.2)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(0.3536 / (step * math.sqrt(2e-3))), abs=0.5)
    assert figures["dr_free_db"] == figures["dr_db"]
    assert figures["dr_paired_db"] > figures["dr_db"] + 10
    assert figures["worst_offset_mv"] == -1.31
    assert "# free swap, mu 0.3750" in output


# ------------------------------------------------------------------
# Interference bench figures
# ------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_interference_bench_prints_the_worst_tone_of_each_mode(tmp_path, monkeypatch, capsys, reverse):
    tones = {
        "paired": [floatcdc.Tone(499.67e3, 499.67e3, 5.3e-5, 61.4), floatcdc.Tone(1500.41e3, 499.59e3, 5.7e-5, 60.8),
                   floatcdc.Tone(50.0, 50.0, 0.0, math.inf)],
        "periodic": [floatcdc.Tone(500.21e3, 499.79e3, 8.7e-4, 37.1), floatcdc.Tone(1499.74e3, 499.74e3, 9.2e-4, 36.6),
                     floatcdc.Tone(999.57e3, 430.0, 2.3e-6, 88.5)],
    }
    swaps = []

    def interference_tones(params, pair_mismatch, seed, swap):
        swaps.append((swap, pair_mismatch))
        return tones[swap][::-1] if reverse else tones[swap]

    monkeypatch.setattr(bench, "simulate", fake_simulate([]))
    monkeypatch.setattr(bench.floatcdc, "interference_tones", interference_tones)
    bench.interference_bench(run_at(tmp_path, CORNER_HEADER))
    assert sorted(swaps) == [("paired", 0.01), ("periodic", 0.01)]
    assert figures_printed(capsys.readouterr().out) == {"rejection_db": 60.8, "rejection_tone_hz": 1500410,
                                                        "rejection_periodic_db": 36.6,
                                                        "rejection_periodic_tone_hz": 1499740}
