# ------------------------------------------------------------------
# test_datasheet_table.py  specification table of the datasheet
# ------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table as table  # noqa: E402
from datasheet_table import BadTable, Value  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMITS = table.CONFIGURATIONS["thefloatcdc"][1]


def run_folder(folder, case="datasheet_values.csv"):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / case, folder / "spec" / "values.csv")
    return folder


def by_name(items):
    return {item.row.name: item for item in items}


def values(*numbers):
    return [Value(number, f"point {index}", "schematic") for index, number in enumerate(numbers)]


# ------------------------------------------------------------------
# Limits and values
# ------------------------------------------------------------------

def test_rows_of_a_limits_file():
    rows = table.load_rows(CASES / "datasheet_limits.toml")
    assert [row.name for row in rows] == ["error", "gain", "window", "rejection"]
    assert (rows[0].least, rows[0].most, rows[0].unit) == (None, 1.0, "% FS")
    assert (rows[1].least, rows[1].most) == (60.0, None)
    assert (rows[2].least, rows[2].most, rows[2].unit) == (0.02, 0.14, "")
    assert rows[3].stretch and not rows[0].stretch
    assert rows[3].about == "rejection"


def test_garbled_or_missing_limits_fail(tmp_path):
    with pytest.raises(BadTable, match="has no limit"):
        table.load_rows(CASES / "datasheet_limits_garbled.toml")
    with pytest.raises(BadTable, match="no such file"):
        table.load_rows(tmp_path / "none.toml")
    (tmp_path / "broken.toml").write_text("[[spec]\nname = 'x'\n")
    with pytest.raises(BadTable, match="not TOML"):
        table.load_rows(tmp_path / "broken.toml")


def test_values_of_a_run():
    found = table.read_values(CASES / "datasheet_values.csv")
    assert [value.value for value in found["density"]] == [0.0218, 0.1145, 0.0619]
    assert found["density"][1].where == "fast_hot code=10 csig=6p cstand=2p"
    assert found["loop_stability"][0].netlist == "configured"


@pytest.mark.parametrize("text, match", [
    ("row,where,value\n", "header"),
    ("", "header"),
    ("row,where,value,unit,netlist\ndensity,typical,0.1,% FS\n", "4 fields"),
    ("row,where,value,unit,netlist\ndensity,typical,nan,% FS,schematic\n", "not finite"),
    ("row,where,value,unit,netlist\ndensity,typical,0.1,% FS,drawn\n", "netlist 'drawn'"),
])
def test_garbled_values_fail(tmp_path, text, match):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(BadTable, match=match):
        table.read_values(tmp_path / "values.csv")


def test_garbled_or_missing_values_file_fails(tmp_path):
    with pytest.raises(BadTable, match="not a number"):
        table.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(BadTable, match="no such file"):
        table.read_values(tmp_path / "values.csv")


# ------------------------------------------------------------------
# Worst value, margin, source
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, numbers, expected, margin", [
    ("error", (0.5, 0.9), 0.9, 0.1),
    ("gain", (70.0, 65.0), 65.0, 5.0),
    ("window", (0.03, 0.135, 0.08), 0.135, 0.005),
    ("window", (0.06, 0.025, 0.12), 0.025, 0.005),
])
def test_worst_in_both_orders(name, numbers, expected, margin):
    row = by_name(table.entries(table.load_rows(CASES / "datasheet_limits.toml"), {}))[name].row
    for order in (numbers, tuple(reversed(numbers))):
        item = table.entry(row, values(*order))
        assert item.worst.value == expected
        assert item.margin == pytest.approx(margin)
        assert item.status == "met"


def test_unmet_row_has_a_negative_margin():
    rows = by_name(table.entries(table.load_rows(CASES / "datasheet_limits.toml"), {}))
    assert table.entry(rows["error"].row, values(0.4, 1.5)).margin == pytest.approx(-0.5)
    assert table.entry(rows["error"].row, values(0.4, 1.5)).status == "unmet"
    assert table.entry(rows["gain"].row, values(58.0, 61.0)).margin == pytest.approx(-2.0)
    assert table.entry(rows["window"].row, values(0.15)).status == "unmet"
    assert table.entry(rows["rejection"].row, values(55.0)).status == "unmet (stretch)"


def test_known_table_of_a_run():
    items = by_name(table.entries(table.load_rows(LIMITS), table.read_values(CASES / "datasheet_values.csv")))

    density = items["density"]
    assert density.worst == Value(0.1145, "fast_hot code=10 csig=6p cstand=2p", "schematic")
    assert density.margin == pytest.approx(0.8855)
    assert (density.source, density.status) == ("schematic", "met")

    assert items["ota1_gain"].worst.value == 74.129
    assert items["ota1_gain"].margin == pytest.approx(14.129)
    assert items["calibration_density"].worst.value == 0.1116
    assert items["calibration_density"].margin == pytest.approx(0.0284)

    assert items["dynamic_range"].worst.value == 77.5
    assert items["dynamic_range"].margin == pytest.approx(-0.5)
    assert (items["dynamic_range"].source, items["dynamic_range"].status) == ("model", "unmet")
    assert items["dynamic_range_stretch"].status == "unmet (stretch)"
    assert items["model_agreement"].source == "model and transistors"
    assert items["logic_bench"].source == "RTL in Icarus"
    assert items["loop_stability"].source == "configured netlists"

    assert items["comparator_delay"].worst is None
    assert items["comparator_delay"].status == "not measured"
    assert items["interference_rejection"].status == "not measured (stretch)"
    assert len(items) == len(table.load_rows(LIMITS))


def test_row_that_the_limits_do_not_list_fails():
    with pytest.raises(BadTable, match="does not list: logic_bench"):
        table.entries(table.load_rows(CASES / "datasheet_limits.toml"),
                      {"logic_bench": values(0)})


# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------

def test_document_names_its_script_and_run(tmp_path):
    run = run_folder(tmp_path / "thefloatcdc")
    integ1 = run_folder(tmp_path / "integ1", "datasheet_values_integ1.csv")
    text = table.build("CI run of commit abc1234", run, integ1)
    lines = text.splitlines()
    assert lines[1] == ".. datasheet_table.rst  specification table, generated"
    assert lines[3].startswith(".. Generated by scripts/datasheet_table.py from the CI run of commit abc1234.")

    for row in table.load_rows(LIMITS) + table.load_rows(table.CONFIGURATIONS["integ1"][1]):
        assert f"   * - {row.about}" in lines
    assert "     - not measured" in lines
    assert "     - unmet" in lines
    assert "     - -0.5 dB" in lines
    assert "     - extracted layout" in lines


def test_rows_of_a_configuration_not_run_are_printed(tmp_path):
    text = table.build("CI run of commit abc1234", run_folder(tmp_path / "thefloatcdc"))
    assert "No run of the drawn first integrator" in text
    assert "   * - First-integrator OTA DC gain, integ1 extracted" in text.splitlines()


def test_own_rows_and_the_pairs_configuration_are_printed(tmp_path):
    run = run_folder(tmp_path / "thefloatcdc")
    with open(run / "spec" / "values.csv", "a") as values:
        values.write("swap_window,slow_cold,8.723,ns,schematic\n")
    text = table.build("CI run of commit abc1234", run)
    lines = text.splitlines()
    for row in table.load_rows(table.OWN_ROWS["thefloatcdc"]):
        assert f"   * - {row.about}" in lines
    assert "     - 8.723 ns" in lines
    assert "and the own rows of signoff/thefloatcdc.toml" in " ".join(lines)
    assert "No run of the sensor, C_fb and zoom pairs" in text


def test_missing_or_garbled_run_writes_nothing(tmp_path, capsys):
    out = tmp_path / "table.rst"
    assert table.main([str(tmp_path / "none"), "--run-name", "test run", "--out", str(out)]) == 1
    assert "no such folder" in capsys.readouterr().err
    (tmp_path / "empty").mkdir()
    assert table.main([str(tmp_path / "empty"), "--run-name", "test run", "--out", str(out)]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    run = run_folder(tmp_path / "garbled", "datasheet_values_garbled.csv")
    assert table.main([str(run), "--run-name", "test run", "--out", str(out)]) == 1
    assert not out.exists()
