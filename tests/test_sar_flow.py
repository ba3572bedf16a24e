import json
from pathlib import Path

import pytest

from flow import sar_flow

CASES = Path(__file__).parent / "cases"
NAMES = ["setup_slack_ns", "hold_slack_ns"]


# KNOWN ANSWERS

def test_slack_of_an_openroad_log():
    text = (CASES / "sar_flow_timing.log").read_text()
    figures = sar_flow.read_figures(text, NAMES)
    assert figures["setup_slack_ns"] == pytest.approx(298.311)
    assert figures["hold_slack_ns"] == pytest.approx(0.3977)


def test_negative_slack_keeps_its_sign():
    figures = sar_flow.read_figures("setup_slack_ns = 1.5\nhold_slack_ns = -0.0421\n", NAMES)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0421)


def test_final_count_of_routing_violations():
    assert sar_flow.route_violations(CASES / "sar_flow_route.json") == 2


# MISSING OR GARBLED INPUT

def test_missing_hold_slack_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_figures("setup_slack_ns = 298.3\n", NAMES)


@pytest.mark.parametrize("value", ["nan(ns)", "nan", "inf", "0.39x"])
def test_garbled_slack_fails(value):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_figures(f"setup_slack_ns = 298.3\nhold_slack_ns = {value}\n", NAMES)


def test_empty_log_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_figures("", NAMES)


def test_metrics_without_the_final_count_fail(tmp_path):
    metrics = json.loads((CASES / "sar_flow_route.json").read_text())
    del metrics["detailedroute__route__drc_errors"]
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(sar_flow.FlowError):
        sar_flow.route_violations(path)


def test_truncated_metrics_fail(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(ValueError):
        sar_flow.route_violations(path)
