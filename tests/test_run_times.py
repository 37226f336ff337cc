# ------------------------------------------------------------------
# test_run_times.py  wall times and core use from run folder times
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402


def run_folder(root, relative, start, end):
    """A run folder whose command file is written at start and whose log at end."""
    folder = root / relative
    folder.mkdir(parents=True)
    command, log = folder / "run.log.cmd", folder / "run.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))
    return folder


def test_benches_and_core_use(tmp_path, capsys):
    base = 1_800_000_000
    run_folder(tmp_path, "thefloatcdc/spec/modulator/typical", base, base + 100)
    run_folder(tmp_path, "thefloatcdc/spec/modulator/fast_hot", base, base + 300)
    run_folder(tmp_path, "thefloatcdc/faults/sides/run/spec/agreement/typical", base + 300, base + 400)
    run_folder(tmp_path, "pairs/spec/modulator/typical", base + 50, base + 250)
    run_times.main(["run_times.py", str(tmp_path), "2"])
    out = capsys.readouterr().out
    assert "thefloatcdc    modulator                        2        300         400" in out
    assert "thefloatcdc    agreement (faults)               1        100         100" in out
    assert "pairs          modulator                        1        200         200" in out
    # three runs from 50 s to 100 s and two cores: 150 run-seconds, 100 core-seconds there
    assert "span 400 s from the first start to the last end, at most 3 runs at once" in out
    assert "run-seconds 700, core-seconds used 650 of 800 (325 s of 2 cores), idle 150" in out


def test_folder_without_command_fails(tmp_path):
    folder = tmp_path / "thefloatcdc/spec/ota1/typical"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("no command file\n")
    with pytest.raises(SystemExit, match="holds no .cmd file"):
        run_times.main(["run_times.py", str(tmp_path), "8"])


def test_empty_build_fails(tmp_path):
    (tmp_path / "thefloatcdc").mkdir()
    with pytest.raises(SystemExit, match="no run folder"):
        run_times.main(["run_times.py", str(tmp_path), "8"])
