# ------------------------------------------------------------------
# test_model_bench.py  deck assembly and parameters of the model bench
# ------------------------------------------------------------------

import importlib.util
import json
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


# ------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------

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
