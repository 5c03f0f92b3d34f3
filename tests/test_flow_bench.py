import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow_bench", Path(__file__).resolve().parent.parent / "scripts/flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

KEYS = ["finish__timing__setup__ws", "finish__timing__hold__ws", "finish__design__die__area"]
METRICS = {
    "finish__timing__setup__ws": 23.3096,
    "finish__timing__hold__ws": 0.143316,
    "finish__design__die__area": 8482.32,
    "finish__flow__warnings__count": 15,
}
CORNER_REPORT = """OpenROAD 26Q2
Found 1 unannotated drivers.
worst slack max 24.1771
worst slack min 0.1469
"""


# METRICS
def test_good_metrics():
    figures = flow_bench.parse_metrics(json.dumps(METRICS), KEYS)
    assert figures == {key: METRICS[key] for key in KEYS}


def test_zero_is_read_as_zero():
    text = json.dumps({"detailedroute__route__drc_errors": 0})
    assert flow_bench.parse_metrics(text, ["detailedroute__route__drc_errors"]) == {"detailedroute__route__drc_errors": 0.0}


def test_missing_metric_fails():
    metrics = dict(METRICS)
    del metrics["finish__timing__hold__ws"]
    with pytest.raises(flow_bench.FlowError, match="hold"):
        flow_bench.parse_metrics(json.dumps(metrics), KEYS)


@pytest.mark.parametrize("value", ["", "n/a", None, True, [1.0], "inf", "nan", "-Infinity"])
def test_garbled_metric_fails(value):
    metrics = dict(METRICS, finish__timing__setup__ws=value)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_metrics(json.dumps(metrics), KEYS)


@pytest.mark.parametrize("text", ["", "{", "[23.3]", '{"finish__timing__setup__ws": 1'])
def test_unreadable_metrics_fail(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_metrics(text, KEYS)


# CORNER REPORT
def test_good_corner_report():
    assert flow_bench.parse_corner_report(CORNER_REPORT) == (24.1771, 0.1469)


def test_negative_slack_is_kept():
    text = CORNER_REPORT.replace("min 0.1469", "min -0.0321")
    assert flow_bench.parse_corner_report(text)[1] == -0.0321


@pytest.mark.parametrize("text", [
    CORNER_REPORT.replace("worst slack min 0.1469\n", ""),
    CORNER_REPORT.replace("worst slack max 24.1771\n", ""),
    CORNER_REPORT.replace("0.1469", "INF"),
    CORNER_REPORT.replace("24.1771", "24.17.71"),
    CORNER_REPORT.replace("worst slack min 0.1469", "worst slack min"),
    CORNER_REPORT + "worst slack min 0.2000\n",
    "",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_corner_report(text)


def test_flow_make_gets_no_job_server_from_an_outer_make(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", " -j5 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "2")
    monkeypatch.setenv("PDK_ROOT", "/somewhere")
    environment = flow_bench.flow_environment()
    assert "MAKEFLAGS" not in environment and "MAKELEVEL" not in environment
    assert environment["PDK_ROOT"] == "/somewhere"
