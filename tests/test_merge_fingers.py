# ------------------------------------------------------------------
# test_merge_fingers.py  finger merge of the extracted integ1
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout/merge_fingers.py"

NETLIST = """* integ1, extracted by Magic
.subckt integ1 A B G VDD VSS
X0 A G B VDD sg13_lv_pmos ad=2p pd=10u as=1p ps=5u w=10u l=0.5u pre_layout=0
X1 B G A VDD sg13_lv_pmos ad=3p pd=12u as=4p ps=14u w=10u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=2u pre_layout=0
X3 B B B VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X4 VSS VSS cap_cmim l=20u w=20u
X5 A VSS cap_cmim l=7u w=7u
Cw0 A B 1.5e-16
.ends integ1
"""


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    return done, target


def devices(target):
    return [line.split() for line in target.read_text().splitlines() if line.startswith("X")]


def test_fingers_in_both_orders_merge(tmp_path):
    done, target = run(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    pmos = [fields for fields in devices(target) if "sg13_lv_pmos" in fields]
    assert len(pmos) == 1
    params = dict(item.split("=") for item in pmos[0][6:])
    assert params["w"] == "20u" and params["ng"] == "2"
    # the swapped finger's drain area joins the other's source side
    drain, source = pmos[0][1], pmos[0][3]
    assert (drain, source) == ("A", "B")
    assert params["ad"] == "6p" and params["as"] == "4p"
    assert params["pre_layout"] == "0"


def test_other_devices_kept_and_dummies_dropped(tmp_path):
    done, target = run(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    text = target.read_text()
    assert "sg13_lv_nmos w=3u l=2u ng=1" in text
    assert "X5 A VSS cap_cmim" in text
    assert "X4 " not in text and "X3 " not in text
    assert "Cw0 A B 1.5e-16" in text


def test_garbled_value_fails(tmp_path):
    done, target = run(tmp_path, NETLIST.replace("w=3u", "w=3x"))
    assert done.returncode != 0 and "unreadable" in done.stderr
    assert not target.exists()


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr


def test_netlist_without_mos_fails(tmp_path):
    done, _ = run(tmp_path, ".subckt integ1 A B\nX5 A B cap_cmim l=7u w=7u\n.ends integ1\n")
    assert done.returncode != 0 and "no MOS" in done.stderr
