# ------------------------------------------------------------------
# test_flow_figures.py  slack and routing figures of a flow run
# ------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_figures  # noqa: E402
from flow_figures import BadReport  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def slack_table(rows):
    return "\n".join(["corner check slack_ns"] + [f"{corner} {check} {value}" for corner, check, value in rows]) + "\n"


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def test_known_corner_report():
    slacks = flow_figures.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(598.8993, abs=1e-4)
    assert slacks[("fast", "hold")] == pytest.approx(0.0981, abs=1e-4)

    worst = flow_figures.worst_slacks(slacks)
    assert worst["setup"] == pytest.approx(598.8993, abs=1e-4)
    assert worst["hold"] == pytest.approx(0.0981, abs=1e-4)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_unequal_slacks_in_both_orders(first, second):
    rows = [(first, "setup", "12.5000"), (first, "hold", "0.4000"),
            (second, "setup", "3.2500"), (second, "hold", "-0.0500")]
    worst = flow_figures.worst_slacks(flow_figures.corner_slacks(slack_table(rows)))
    assert worst["setup"] == pytest.approx(3.25, abs=1e-4)
    assert worst["hold"] == pytest.approx(-0.05, abs=1e-4)

    swapped = [(corner, check, value) for corner, check, value in reversed(rows)]
    assert flow_figures.worst_slacks(flow_figures.corner_slacks(slack_table(swapped))) == worst


def test_setup_and_hold_are_not_mixed():
    rows = [("slow", "setup", "0.9000"), ("slow", "hold", "5.0000"),
            ("fast", "setup", "4.0000"), ("fast", "hold", "0.2000")]
    worst = flow_figures.worst_slacks(flow_figures.corner_slacks(slack_table(rows)))
    assert worst == {"setup": pytest.approx(0.9), "hold": pytest.approx(0.2)}


def test_garbled_corner_report_fails():
    with pytest.raises(BadReport, match="no number"):
        flow_figures.corner_slacks(case("flow_corner_slack_garbled.rpt"))


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\n",
    slack_table([("slow", "setup", "1.0"), ("slow", "hold", "0.1"), ("fast", "setup", "1.0")]),
    slack_table([("slow", "setup", "1.0"), ("slow", "hold", "0.1"),
                 ("fast", "setup", "1.0"), ("fast", "hold", "0.1"), ("fast", "hold", "0.2")]),
    slack_table([("slow", "setup", "1.0"), ("slow", "hold", "0.1"),
                 ("typical", "setup", "1.0"), ("fast", "hold", "0.1")]),
    slack_table([("slow", "setup", "1.0"), ("slow", "hold", "0.1"),
                 ("fast", "setup", "1.0"), ("fast", "hold", "1e30")]),
    slack_table([("slow", "setup", "1.0"), ("slow", "hold", "0.1"),
                 ("fast", "setup", "nan"), ("fast", "hold", "0.1")]),
])
def test_incomplete_corner_report_fails(text):
    with pytest.raises(BadReport):
        flow_figures.corner_slacks(text)


def test_stock_metrics_agree():
    metrics = flow_figures.read_metrics(case("flow_report.json"))
    worst = flow_figures.worst_slacks(flow_figures.corner_slacks(case("flow_corner_slack.rpt")))
    flow_figures.check_stock_metrics(worst, metrics)


@pytest.mark.parametrize("check, value", [("hold", 0.1962), ("hold", -0.0981), ("setup", 299.4497)])
def test_stock_metrics_disagree(check, value):
    metrics = flow_figures.read_metrics(case("flow_report.json"))
    worst = flow_figures.worst_slacks(flow_figures.corner_slacks(case("flow_corner_slack.rpt")))
    worst[check] = value
    with pytest.raises(BadReport, match="corner report"):
        flow_figures.check_stock_metrics(worst, metrics)


def test_stock_metric_missing_fails():
    metrics = flow_figures.read_metrics(case("flow_report.json"))
    del metrics["finish__timing__hold__ws"]
    worst = flow_figures.worst_slacks(flow_figures.corner_slacks(case("flow_corner_slack.rpt")))
    with pytest.raises(BadReport, match="no finish__timing__hold__ws"):
        flow_figures.check_stock_metrics(worst, metrics)


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

def test_clean_route():
    metrics = flow_figures.read_metrics(case("flow_route_clean.json"))
    assert flow_figures.route_violations(metrics, "") == 0


def test_known_violations():
    assert flow_figures.drc_count(case("flow_route_drc.rpt")) == 3
    metrics = flow_figures.read_metrics(case("flow_route_three.json"))
    assert flow_figures.route_violations(metrics, case("flow_route_drc.rpt")) == 3


def test_metric_and_report_disagree():
    metrics = flow_figures.read_metrics(case("flow_route_clean.json"))
    with pytest.raises(BadReport, match="lists 3"):
        flow_figures.route_violations(metrics, case("flow_route_drc.rpt"))


@pytest.mark.parametrize("text", [
    "bbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2\n",
    "\tsrcs: net:a net:b\n",
    "violation type: Short\nsomething else\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(BadReport, match="unread"):
        flow_figures.drc_count(text)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": 1.5}',
                                  '{"detailedroute__route__drc_errors": true}'])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(BadReport):
        flow_figures.route_violations(flow_figures.read_metrics(text), "")


# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

def run_folder(root, skip=()):
    """A run folder laid out as the flow writes it, from the cases."""
    reports = root / "reports" / "ihp-sg13g2" / "cal_sar" / "base"
    logs = root / "logs" / "ihp-sg13g2" / "cal_sar" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        "flow_corner_slack.rpt": reports / "6_corner_slack.rpt",
        "flow_report.json": logs / "6_report.json",
        "flow_route_three.json": logs / "5_2_route.json",
        "flow_route_drc.rpt": reports / "5_route_drc.rpt",
    }
    for name, target in files.items():
        if name not in skip:
            shutil.copy(CASES / name, target)
    return root


def test_main_prints_three_figures(tmp_path, capsys):
    assert flow_figures.main(["flow_figures.py", str(run_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 598.8993",
        "hold_slack_ns = 0.0981",
        "violations = 3",
    ]


@pytest.mark.parametrize("missing", ["flow_corner_slack.rpt", "flow_report.json",
                                     "flow_route_three.json", "flow_route_drc.rpt"])
def test_main_missing_report_prints_nothing(tmp_path, capsys, missing):
    assert flow_figures.main(["flow_figures.py", str(run_folder(tmp_path, skip=(missing,)))]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_figures.main(["flow_figures.py"]) == 1
    assert capsys.readouterr().out == ""
