# ------------------------------------------------------------------
# test_plots.py  readers of the datasheet curves
# ------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import plots  # noqa: E402
from plots import BadRun  # noqa: E402

from model import floatcdc  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def place(folder, files):
    """A run folder made from case files, {name in the folder: case file}."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in files.items():
        shutil.copy(CASES / case, folder / name)
    return folder


def modulator_run(run, point, post="plots_modulator_post.log"):
    return place(run / "spec" / "modulator" / point, {"run.log": "plots_modulator_run.log", "post.log": post})


# ------------------------------------------------------------------
# Logs and folder names
# ------------------------------------------------------------------

def test_figure_read_from_a_log():
    assert plots.read_figure(CASES / "plots_modulator_run.log", "density_expected") == pytest.approx(0.16)
    assert plots.read_figure(CASES / "plots_modulator_post.log", "density") == pytest.approx(0.161)


def test_figure_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BadRun, match="no such file"):
        plots.read_figure(tmp_path / "run.log", "density")
    with pytest.raises(BadRun, match="no ones"):
        plots.read_figure(CASES / "plots_modulator_post.log", "ones")
    with pytest.raises(BadRun, match="not a number"):
        plots.read_figure(CASES / "plots_modulator_post_garbled.log", "density")


def test_point_of_a_folder_name():
    assert plots.parse_point("slow_cold_code_10_csig_0.6p_cstand_2.5p") == \
        ("slow_cold", {"code": 10, "csig": 0.6, "cstand": 2.5})
    assert plots.parse_point("typical_csig_600f_cstand_0p") == ("typical", {"csig": 0.6, "cstand": 0.0})
    assert plots.parse_point("typical_code_10_csig_6p_cstand_2p_swaprnd_1") == \
        ("typical", {"code": 10, "csig": 6.0, "cstand": 2.0, "swaprnd": 1})


@pytest.mark.parametrize("name", ["code_10_csig_6p", "typical_csig_6p_cstand", "typical_csig_6n",
                                  "typical_code_ten_csig_6p", "typical_csig_6p_csig_5p", "typical"])
def test_garbled_folder_name_fails(name):
    with pytest.raises(BadRun):
        plots.parse_point(name)


# ------------------------------------------------------------------
# Density
# ------------------------------------------------------------------

def test_density_points_of_a_run(tmp_path):
    modulator_run(tmp_path, "typical_code_10_csig_0.6p_cstand_2p")
    modulator_run(tmp_path, "fast_hot_code_10_csig_6p_cstand_0p")
    points = sorted(plots.density_points(tmp_path))
    assert [point.corner for point in points] == ["fast_hot", "typical"]
    assert points[0].cx_pf == pytest.approx(7.0)
    assert points[1].cx_pf == pytest.approx(3.6)
    assert points[1].code == 10
    assert points[1].measured == pytest.approx(0.161)
    assert points[1].expected == pytest.approx(0.16)


def test_density_run_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BadRun, match="no such folder"):
        plots.density_points(tmp_path)
    (tmp_path / "spec" / "modulator").mkdir(parents=True)
    with pytest.raises(BadRun, match="no modulator run"):
        plots.density_points(tmp_path)

    folder = modulator_run(tmp_path, "typical_code_10_csig_0.6p_cstand_2p")
    (folder / "post.log").unlink()
    with pytest.raises(BadRun, match="post.log: no such file"):
        plots.density_points(tmp_path)

    modulator_run(tmp_path, "typical_code_10_csig_0.6p_cstand_2p", post="plots_modulator_post_garbled.log")
    with pytest.raises(BadRun, match="not a number"):
        plots.density_points(tmp_path)


# ------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------

def test_code_decoded_with_bit_zero_first():
    pins = [[VDD, 0], [VDD, 0], [0, 0], [0, 0], [VDD, VDD]]
    assert list(plots.decode(pins, VDD)) == [19, 16]


def test_code_between_levels_is_unknown():
    pins = [[VDD / 2, VDD], [0, 0], [0, 0], [0, 0], [0, 0]]
    code = plots.decode(pins, VDD)
    assert math.isnan(code[0]) and code[1] == 1


def test_calibration_trace_of_a_run(tmp_path):
    folder = place(tmp_path / "typical_csig_0.6p_cstand_2.5p",
                   {"calibration_code.txt": "plots_calibration_code.txt", "run.log": "plots_calibration_run.log"})
    trace = plots.calibration_trace(folder, VDD)
    assert trace.corner == "typical" and trace.conditions == {"csig": 0.6, "cstand": 2.5}
    assert trace.time_us == pytest.approx(np.arange(8) * 10.0)
    assert math.isnan(trace.code[0])
    assert list(trace.code[1:]) == [16, 24, 20, 18, 19, 19, 19]
    assert list(trace.done_v) == pytest.approx([0] * 6 + [VDD] * 2)
    assert trace.locked_code == 19 and trace.lock_time_us == pytest.approx(163.99)


def test_calibration_trace_missing_or_disagreeing_fails(tmp_path):
    folder = place(tmp_path / "typical_csig_0.6p_cstand_2.5p", {"run.log": "plots_calibration_run.log"})
    with pytest.raises(BadRun, match="calibration_code.txt: no such file"):
        plots.calibration_trace(folder, VDD)

    shutil.copy(CASES / "plots_loop_gain.txt", folder / "calibration_code.txt")
    with pytest.raises(BadRun, match="columns"):
        plots.calibration_trace(folder, VDD)

    shutil.copy(CASES / "plots_calibration_code.txt", folder / "calibration_code.txt")
    (folder / "run.log").write_text("locked_code = 3\nlock_time_us = 163.99\n")
    with pytest.raises(BadRun, match="pins end at 19"):
        plots.calibration_trace(folder, VDD)


def test_corner_supply_from_the_limits():
    assert plots.corner_vdd("slow_cold") == pytest.approx(1.08)
    assert plots.corner_vdd("fast_hot") == pytest.approx(1.32)
    with pytest.raises(BadRun, match="no corner"):
        plots.corner_vdd("slow_hot")


# ------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------

def test_loop_gain_of_a_run(tmp_path):
    folder = place(tmp_path, {"loop_gain.txt": "plots_loop_gain.txt", "run.log": "plots_ota1_run.log"})
    gain = plots.loop_gain(folder)
    assert list(gain.frequency_hz) == pytest.approx([1, 10, 100, 1e3, 1e4])
    assert list(gain.magnitude_db) == pytest.approx([80, 60, 40, 0, -20])
    assert list(gain.phase_deg) == pytest.approx([-90, -90, -95, -110, -150])
    assert gain.crossing_mhz == pytest.approx(1e-3) and gain.margin_deg == pytest.approx(70)


def test_loop_gain_missing_or_garbled_fails(tmp_path):
    folder = place(tmp_path, {"run.log": "plots_ota1_run.log"})
    with pytest.raises(BadRun, match="no such file"):
        plots.loop_gain(folder)
    shutil.copy(CASES / "plots_loop_gain_garbled.txt", folder / "loop_gain.txt")
    with pytest.raises(BadRun, match="loop_gain.txt"):
        plots.loop_gain(folder)


# ------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------

def test_bit_power_of_a_square_wave():
    # 4 ones, 4 zeros: variance 1, the sampled fundamental at fs/8 holds 1/(8 sin^2(pi/8)) of it
    bits = np.tile([1, 1, 1, 1, 0, 0, 0, 0], 1024)
    frequency, power = plots.bit_power(bits)
    assert frequency[1] == pytest.approx(1e6 / bits.size)
    assert power.sum() == pytest.approx(1.0, rel=0.01)
    fundamental = bits.size // 8
    assert power[fundamental - 2:fundamental + 3].sum() == pytest.approx(1 / (8 * math.sin(math.pi / 8) ** 2), rel=0.01)
    assert np.argmax(power) == fundamental


def test_bit_power_of_garbled_bits_fails():
    with pytest.raises(BadRun):
        plots.bit_power([0, 1, 2])


def test_groups_keep_the_mean_power():
    frequency = np.arange(1, 10001, dtype=float)
    centres, means = plots.grouped(frequency, np.full(frequency.size, 3.0))
    assert means == pytest.approx(np.full(means.size, 3.0))
    assert centres[0] >= 1 and centres[-1] <= 10000 and np.all(np.diff(centres) > 0)


def test_model_spectrum_agrees_with_the_recorded_figure(tmp_path):
    folder = place(tmp_path, {"params.json": "model_params_typical.json"})
    params = floatcdc.load_params(folder / "params.json")
    worst = floatcdc.worst_point(floatcdc.dynamic_range_table(params, offset_mv=0.6, seed=1, cycles=2 ** 14))
    (folder / "command.log").write_text(f"dr_db = {worst.dr_db:.2f}\nworst_offset_mv = 0.6\n")
    spectrum = plots.model_spectrum(folder, cycles=2 ** 14)
    assert spectrum.dr_db == pytest.approx(round(worst.dr_db, 2))
    assert (spectrum.density, spectrum.swap) == (worst.density, worst.swap)
    assert spectrum.bin_hz == pytest.approx(1e6 / 2 ** 14)

    (folder / "command.log").write_text(f"dr_db = {worst.dr_db + 1:.2f}\nworst_offset_mv = 0.6\n")
    with pytest.raises(BadRun, match="not the one"):
        plots.model_spectrum(folder, cycles=2 ** 14)

    (folder / "command.log").write_text(f"dr_db = {worst.dr_db:.2f}\n")
    with pytest.raises(BadRun, match="worst_offset_mv"):
        plots.model_spectrum(folder, cycles=2 ** 14)


def test_model_spectrum_garbled_parameters_fail(tmp_path):
    (tmp_path / "params.json").write_text('{"corner": "typical",')
    (tmp_path / "command.log").write_text("dr_db = 90.00\n")
    with pytest.raises(BadRun, match="not valid JSON"):
        plots.model_spectrum(tmp_path, cycles=2 ** 14)


# ------------------------------------------------------------------
# Command
# ------------------------------------------------------------------

def test_bad_run_writes_nothing(tmp_path, capsys):
    modulator_run(tmp_path / "run", "typical_code_10_csig_0.6p_cstand_2p")
    out = tmp_path / "plots"
    assert plots.main([str(tmp_path / "run"), str(out), "--run-name", "test run"]) == 1
    assert "no such folder" in capsys.readouterr().err
    assert not out.exists()

    assert plots.main([str(tmp_path / "none"), str(out), "--run-name", "test run"]) == 1
    assert not out.exists()
