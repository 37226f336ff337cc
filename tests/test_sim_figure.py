# ------------------------------------------------------------------
# test_sim_figure.py  figures read from signoff sim output
# ------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "sim_figure.py"

spec = importlib.util.spec_from_file_location("sim_figure", SCRIPT)
sim_figure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sim_figure)


def text(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------

def test_figures_of_a_recorded_calibration_run():
    output = text("sim_calibration.txt")
    assert sim_figure.figure(output, "calibration", "locked_code") == 12
    assert sim_figure.figure(output, "calibration", "min_density") == pytest.approx(0.075943)
    assert sim_figure.figure(output, "calibration", "lock_time_us") == pytest.approx(163.99)
    assert sim_figure.figure(output, "calibration", "izu") == pytest.approx(-1.8043e-07)


def test_stopped_run_has_no_figure():
    # its one line carries the simulator's message in place of the figures
    with pytest.raises(sim_figure.BadOutput, match="printed no locked_code"):
        sim_figure.figure(text("sim_calibration_stopped.txt"), "calibration", "locked_code")


def test_garbled_or_missing_figures_fail():
    output = text("sim_calibration_garbled.txt")
    with pytest.raises(sim_figure.BadOutput, match="is not a number"):
        sim_figure.figure(output, "calibration", "locked_code")
    with pytest.raises(sim_figure.BadOutput, match="printed no min_density"):
        sim_figure.figure(output, "calibration", "min_density")
    with pytest.raises(sim_figure.BadOutput, match="no result line of bench modulator"):
        sim_figure.figure(output, "modulator", "density")


# ------------------------------------------------------------------
# Ambiguous output
# ------------------------------------------------------------------

def test_two_runs_or_a_range_are_refused():
    two = "modulator typical code=10: density=0.1, density_expected=0.2\n" \
          "modulator typical code=11: density=0.3, density_expected=0.4\n"
    with pytest.raises(sim_figure.BadOutput, match="2 result lines"):
        sim_figure.figure(two, "modulator", "density")
    ranged = "comparator typical: dstr=1.3e-09..1.4e-09, delay_ns=1.4\n"
    with pytest.raises(sim_figure.BadOutput, match="is not a number"):
        sim_figure.figure(ranged, "comparator", "dstr")
    assert sim_figure.figure(ranged, "comparator", "delay_ns") == pytest.approx(1.4)
    infinite = "modulator typical: density=inf\n"
    with pytest.raises(sim_figure.BadOutput, match="not finite"):
        sim_figure.figure(infinite, "modulator", "density")


def test_names_match_whole():
    output = "modulator typical: density_expected=0.2, density_error_pct=0.05\n"
    with pytest.raises(sim_figure.BadOutput, match="printed no density"):
        sim_figure.figure(output, "modulator", "density")
    assert sim_figure.figure(output, "modulator", "density_expected") == pytest.approx(0.2)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_prints_the_value_or_fails(tmp_path):
    good = run(CASES / "sim_calibration.txt", "calibration", "locked_code")
    assert good.returncode == 0 and good.stdout.strip() == "12"
    stopped = run(CASES / "sim_calibration_stopped.txt", "calibration", "locked_code")
    assert stopped.returncode != 0 and stopped.stdout == ""
    missing = run(tmp_path / "none.txt", "calibration", "locked_code")
    assert missing.returncode != 0 and "no such file" in missing.stderr
    assert run(CASES / "sim_calibration.txt").returncode != 0
