import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lay_out(work, slack=None, report=None, route=None, drc=""):
    """A flow's work folder with the four files that flow.figures reads; None copies the case."""
    logs, reports = work / "logs" / flow.DESIGN, work / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    files = {
        reports / "6_corner_slack.rpt": slack,
        logs / "6_report.json": report,
        logs / "5_2_route.json": route,
    }
    cases = ["flow_corner_slack.rpt", "flow_6_report.json", "flow_5_2_route.json"]
    for (path, text), case in zip(files.items(), cases):
        if text is None:
            shutil.copy(CASES / case, path)
        else:
            path.write_text(text)
    (reports / "5_route_drc.rpt").write_text(drc)  # the router leaves it empty when clean
    return work


def slack_report(values):
    return "# worst slack by corner, ns\n" + "".join(f"{c} {k} {v}\n" for (c, k), v in values.items())


def metrics(setup, hold):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})


# KNOWN ANSWER

def test_known_run(tmp_path):
    found = flow.figures(lay_out(tmp_path))
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(37.0517)
    assert found["hold_slack_ns"] == pytest.approx(0.1070)
    assert found["corners"][("slow", "hold")] == pytest.approx(0.5816)


def test_known_run_prints_the_figures(tmp_path, capsys):
    assert flow.main(["--parse-only", "--work", str(lay_out(tmp_path))]) == 0
    figures = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert figures == ["violations = 0", "setup_slack_ns = 37.0517", "hold_slack_ns = 0.1070"]


def test_violations_counted(tmp_path):
    route = json.dumps({"detailedroute__route__drc_errors": 3})
    drc = (CASES / "flow_route_drc_3.rpt").read_text()
    assert flow.figures(lay_out(tmp_path, route=route, drc=drc))["violations"] == 3


# WORST OVER THE CORNERS

@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("slow_worse", [True, False])
def test_worst_of_two_corners(tmp_path, slow_first, slow_worse):
    worse, better = ("slow", "fast") if slow_worse else ("fast", "slow")
    values = {
        (worse, "setup"): 2.5, (better, "setup"): 7.25,  # setup worse at one corner,
        (worse, "hold"): 0.6, (better, "hold"): 0.04,    # hold at the other
    }
    order = sorted(values, key=lambda key: (key[0] != "slow") == slow_first)
    report = slack_report({key: values[key] for key in order})
    found = flow.figures(lay_out(tmp_path, slack=report, report=metrics(2.5, 0.04)))
    assert found["setup_slack_ns"] == 2.5
    assert found["hold_slack_ns"] == 0.04


def test_negative_slack_is_worst(tmp_path):
    values = {("slow", "setup"): -0.3, ("slow", "hold"): 0.2, ("fast", "setup"): 4.0, ("fast", "hold"): -0.01}
    found = flow.figures(lay_out(tmp_path, slack=slack_report(values), report=metrics(-0.3, -0.01)))
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (-0.3, -0.01)


# MISSING OR GARBLED REPORTS FAIL

@pytest.mark.parametrize("missing", ["reports/{}/6_corner_slack.rpt", "logs/{}/6_report.json",
                                     "logs/{}/5_2_route.json", "reports/{}/5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, capsys, missing):
    work = lay_out(tmp_path)
    (work / missing.format(flow.DESIGN)).unlink()
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(work)
    assert flow.main(["--parse-only", "--work", str(work)]) == 1
    assert "=" not in capsys.readouterr().out


GARBLED_SLACK = {
    "not a number": "slow setup 37.05\nslow hold abc\nfast setup 38.8\nfast hold 0.1\n",
    "a corner lacking": "slow setup 37.05\nslow hold 0.58\nfast setup 38.8\n",
    "given twice": "slow setup 37.05\nslow hold 0.58\nfast setup 38.8\nfast hold 0.1\nfast hold 0.2\n",
    "an unknown corner": "slow setup 37.05\nslow hold 0.58\ntt setup 38.8\nfast hold 0.1\n",
    "no path": "slow setup 1e+30\nslow hold 0.58\nfast setup 38.8\nfast hold 0.1\n",
    "not finite": "slow setup nan\nslow hold 0.58\nfast setup 38.8\nfast hold 0.1\n",
    "cut off": "slow setup 37.05\nslow hold",
    "empty": "",
}


@pytest.mark.parametrize("text", GARBLED_SLACK.values(), ids=GARBLED_SLACK.keys())
def test_garbled_corner_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.figures(lay_out(tmp_path, slack=text))


GARBLED_METRICS = {
    "cut off": ('{"finish__timing__setup__ws": 37.0517, "finish__tim', None),
    "no hold": (json.dumps({"finish__timing__setup__ws": 37.0517}), None),
    "disagrees": (metrics(37.0517, 0.5), None),
    "route cut off": (None, '{"detailedroute__route__drc_'),
    "no count": (None, json.dumps({"detailedroute__route__drc_errors__iter:0": 3})),
    "count a string": (None, json.dumps({"detailedroute__route__drc_errors": "0"})),
}


@pytest.mark.parametrize("report,route", GARBLED_METRICS.values(), ids=GARBLED_METRICS.keys())
def test_garbled_metrics_fail(tmp_path, report, route):
    with pytest.raises(flow.FlowError):
        flow.figures(lay_out(tmp_path, report=report, route=route))


def test_drc_report_against_count_fails(tmp_path):
    drc = (CASES / "flow_route_drc_3.rpt").read_text()
    with pytest.raises(flow.FlowError, match="lists 3 violations"):
        flow.figures(lay_out(tmp_path, drc=drc))
